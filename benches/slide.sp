Whole PA in the sliding bias mode at 2.44 GHz
.include pa_fixture.inc
.include rf_envelope.inc
.include probes.inc

.control
.include step.ctl

* keep the logic rail in the const plot, where every run can read it
setplot const
let core = @vcore[dc]
let gain_constant = 0

* record the constant levels
op
write op_low.raw

* Start every run from the en-high operating point with the drive from 2 ns, so no start-up is simulated.
* The post script checks each run's bias against the operating point and its drift over the window.
.include en_high.ctl

* constant mode: small signal, then two runs around 5 dBm out placed from its gain
let constant_dbm = vector(3) * 0 - 30
let index = 0
set appendwrite
while const.index < 3
  if const.index eq 1
    let const.constant_dbm[1] = 4.8 - const.gain_constant
    let const.constant_dbm[2] = 5.8 - const.gain_constant
  end
  let emf = sqrt(0.4 * 10^(const.constant_dbm[const.index] / 10))
  alter @vlevel[pwl] = [ 0 0 2n 0 3n $&emf ]
  tran 2p 42n 32n $rf_max_step
  meas tran vrms rms v(rf_out) from=37.9016n to=42n > constant.meas
  if const.index eq 0
    let const.gain_constant = 10 * log10(vrms^2 / 50 / 1e-3) + 30
  end
  write constant.raw
  let const.index = const.index + 1
end
unset appendwrite

* raise slide and record the floor
alterparam slide_on = 1
reset
op
write op_high.raw
.include en_high.ctl

* sliding sweep from the detector's knee past its own 3 dB point
.include slide_levels.ctl

* two runs around 5 dBm out, placed from the sweep
setplot const
let curve = -pout
let target = -5
let other = pout
.include level_at.ctl
if found
  let bracket_dbm = vector(2) * 0.5 + cross_pin - 0.25
  let index = 0
  set appendwrite
  while const.index < 2
    let emf = sqrt(0.4 * 10^(const.bracket_dbm[const.index] / 10))
    alter @vlevel[pwl] = [ 0 0 2n 0 3n $&emf ]
    tran 2p 42n 32n $rf_max_step
    write bracket.raw
    let const.index = const.index + 1
  end
  unset appendwrite
else
  echo "slide: the sweep does not reach 5 dBm out"
end
.endc

.end
