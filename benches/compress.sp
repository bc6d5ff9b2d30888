Whole PA compression sweep at 2.44 GHz
.include pa_fixture.inc
.include rf_drive.inc
.include probes.inc

.control
.include step.ctl

.include sweep_levels.ctl

* interpolate the 3 dB input between the bracketing levels
setplot const
print pin_dbm gain
let curve = gain
let target = gain[0] - 3
let other = pout
.include level_at.ctl

* ninth run at the interpolated 3 dB input
if found
  let pin3 = cross_pin
  echo "compress: ninth run at $&pin3 dBm"
  let emf = sqrt(0.4 * 10^(pin3 / 10))
  alter vlevel dc = $&emf
  tran 2p 42n 32n $rf_max_step
  write ninth.raw
else
  echo "compress: the levels do not bracket the 3 dB point"
end
.endc

.end
