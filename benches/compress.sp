Whole PA compression sweep at 2.44 GHz
.include pa_fixture.inc
.include rf_drive.inc
.include probes.inc

.control
* record the en-high levels
op
write op.raw

* available input levels: one small-signal, then seven 1.5 dB apart around every corner's 3 dB point
setplot const
let pin_dbm = vector(8)
let pin_dbm[0] = -30
let pin_dbm[1] = -14
let pin_dbm[2] = -12.5
let pin_dbm[3] = -11
let pin_dbm[4] = -9.5
let pin_dbm[5] = -8
let pin_dbm[6] = -6.5
let pin_dbm[7] = -5
let npts = length(pin_dbm)
let gain = pin_dbm * 0

* run each level; the RMS output over the last 10 cycles locates the 3 dB point
set appendwrite
let index = 0
while index < npts
  let emf = sqrt(0.4 * 10^(const.pin_dbm[index] / 10))
  alter vlevel dc = $&emf
  tran 2p 100n 90n 4p
  meas tran vrms rms v(rf_out) from=95.9016n to=100n
  let const.gain[index] = 10 * log10(vrms^2 / 50 / 1e-3) - const.pin_dbm[index]
  write levels.raw
  let index = index + 1
end
unset appendwrite

* interpolate the 3 dB input between the bracketing levels
setplot const
print pin_dbm gain
let target = gain[0] - 3
let found = 0
let pin3 = 0
let index = 1
while index < npts
  if gain[index] le target
    let share = (gain[index - 1] - target) / (gain[index - 1] - gain[index])
    let pin3 = pin_dbm[index - 1] + share * (pin_dbm[index] - pin_dbm[index - 1])
    let found = 1
    break
  end
  let index = index + 1
end

* ninth run at the interpolated 3 dB input
if found
  echo "compress: ninth run at $&pin3 dBm"
  let emf = sqrt(0.4 * 10^(pin3 / 10))
  alter vlevel dc = $&emf
  tran 2p 100n 90n 4p
  write ninth.raw
else
  echo "compress: the levels do not bracket the 3 dB point"
end
.endc

.end
