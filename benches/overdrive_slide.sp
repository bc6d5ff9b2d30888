Whole PA overdrive with slide high at 2.44 GHz
.include pa_fixture.inc
.include rf_envelope.inc
.include probes.inc

.control
.include step.ctl

* keep the logic rail in the const plot, where every run can read it
setplot const
let core = @vcore[dc]

* raise slide and record the slide-high levels
alterparam slide_on = 1
reset
op
write op_high.raw

* Start every run from the slide-high operating point with the drive from 2 ns, so no start-up is simulated.
* The gates follow the drive in this mode, so the post script checks each run's drift only.
.include en_high.ctl

* fixed levels from -8 to 6 dBm
let pin_dbm = vector(8) * 2 - 8
let index = 0

* run each level
set appendwrite
while const.index < length(const.pin_dbm)
  let emf = sqrt(0.4 * 10^(const.pin_dbm[const.index] / 10))
  alter @vlevel[pwl] = [ 0 0 2n 0 3n $&emf ]
  tran 2p 42n 32n $rf_max_step
  write levels.raw
  let const.index = const.index + 1
end
unset appendwrite
.endc

.end
