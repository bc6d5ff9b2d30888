Sweep level placement and crossing search on known curves
r1 a 0 1k
v1 a 0 1

.control
op

* compress's settings on the Rapp curve
setplot const
let pin_dbm = vector(9) * 0 - 60
compose place_points values 1 3
compose place_lead values 1 0.25
let place_from = 0
let place_fine = 1.5
let place_coarse = 4.5
let place_beyond = 2
let rapp = 1
.include sweep_curve.ctl
echo "placed = $&pin_dbm"
let crossing = place_cross
echo "crossing = $&crossing"

* the same with one level fewer
setplot const
let pin_dbm = vector(8) * 0 - 60
.include sweep_curve.ctl
echo "short = $&pin_dbm"

* stress's settings, one point with fine steps from 2.5 dB below it
setplot const
let pin_dbm = vector(8) * 0 - 60
let place_points = 3
let place_lead = 2.5
let place_beyond = 0.5
.include sweep_curve.ctl
echo "single = $&pin_dbm"

* compress's settings on a gain that never falls
setplot const
let pin_dbm = vector(9) * 0 - 60
compose place_points values 1 3
compose place_lead values 1 0.25
let place_beyond = 2
let rapp = 0
.include sweep_curve.ctl
echo "flat = $&pin_dbm"
let curve = gain
let target = gain[0] - 1
let other = gain
.include ../../benches/level_at.ctl
echo "flat_found = $&found"

* a gain that falls 0.5 dB a level, and an output that rises 1 dB a level
setplot const
let pin_dbm = vector(8) * 1.5 - 16
let pin_dbm[0] = -30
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
