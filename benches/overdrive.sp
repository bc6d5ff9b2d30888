Whole PA overdrive at 2.44 GHz
.include pa_fixture.inc
.include rf_drive.inc
.include probes.inc

.control
.include step.ctl

* record the en-high levels
op
write op.raw
.include en_high.ctl

* fixed levels from -8 to 6 dBm
setplot const
let pin_dbm = vector(8) * 2 - 8
let index = 0

* run each level
set appendwrite
while const.index < length(const.pin_dbm)
  let emf = sqrt(0.4 * 10^(const.pin_dbm[const.index] / 10))
  alter vlevel dc = $&emf
  tran 2p 42n 32n $rf_max_step
  write levels.raw
  let const.index = const.index + 1
end
unset appendwrite
.endc

.end
