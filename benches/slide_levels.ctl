* Sliding sweep levels
* The slide bench includes this inside .control with slide high, after step.ctl. It writes levels.raw and
* leaves pin_dbm, gain and pout in the const plot.
setplot const
let pin_dbm = vector(15) * 0 - 30
let gain = pin_dbm * 0
let pout = pin_dbm * 0
let index = 0

* Place the levels through the shared placement. The probe sits 8 dB below the input that would give 5 dBm at
* the small-signal gain, near the detector's knee, then the levels rise 2 dB a step and 1 dB a step from 2 dB
* below the predicted 1 dB point, past the mode's own 3 dB point.
compose place_points values 1 3
compose place_lead values 2 0.5
let place_from = -3
let place_fine = 1
let place_coarse = 2
let place_beyond = 0.5
set appendwrite
while const.index < length(const.pin_dbm)
  if const.index gt 0
    .include place_levels.ctl
  end
  let emf = sqrt(0.4 * 10^(const.pin_dbm[const.index] / 10))
  alter @vlevel[pwl] = [ 0 0 2n 0 3n $&emf ]
  tran 2p 42n 32n $rf_max_step
  meas tran vrms rms v(rf_out) from=37.9016n to=42n > levels.meas
  let const.pout[const.index] = 10 * log10(vrms^2 / 50 / 1e-3)
  let const.gain[const.index] = const.pout[const.index] - const.pin_dbm[const.index]
  write levels.raw
  let const.index = const.index + 1
end
unset appendwrite
setplot const
print pin_dbm gain
