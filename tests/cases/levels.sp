Sweep level placement and crossing search on known curves
r1 a 0 1k
v1 a 0 1

.control
op

* place the levels for a 20 dB gain and a 10 dBm middle
setplot const
let pin_dbm = vector(8) * 0 - 30
let gain0 = 20
let mid_out_dbm = 10
.include ../../benches/place_levels.ctl
echo "placed = $&pin_dbm"

* a gain that falls 0.5 dB a level, and an output that rises 1 dB a level
let curve = 20 - 0.5 * vector(8)
let other = 5 + vector(8)
let target = 18.9
.include ../../benches/level_at.ctl
echo "falling = $&found $&cross_pin $&cross_other"

* a rising curve, searched by its negative
let curve = -other
let target = -9.2
.include ../../benches/level_at.ctl
echo "rising = $&found $&cross_pin $&cross_other"

* a target below every level
let curve = 20 - 0.5 * vector(8)
let target = 10
.include ../../benches/level_at.ctl
echo "beyond = $&found"
.endc
.end
