* Compression sweep: the en-high levels, one small-signal level and seven placed from the measured curve
* compress and the model bench include this inside .control, after step.ctl. It writes op.raw and levels.raw,
* and leaves pin_dbm, gain and pout in the const plot, with the probe as level 1, which levels.raw leaves out.
* record the en-high levels
op
write op.raw
.include en_high.ctl

* small-signal level first
setplot const
let pin_dbm = vector(9) * 0 - 30
let gain = pin_dbm * 0
let pout = pin_dbm * 0
let index = 0

* Place the bracketing pairs 1.5 dB apart and the highest level 2 dB past the 3 dB point. The probe gives
* 3 dBm if linear, where every corner's gain has begun to fall by about 0.1 dB. The 1 dB point is predicted
* from the probe and the level after it, which compress little, and falls up to 0.6 dB late at the slow
* corners, so its pair starts 1 dB below it. The 3 dB point is predicted from that pair, where the curve
* bends harder than beyond, and falls 0.2 to 1 dB early, so its pair starts 0.25 dB below it.
compose place_points values 1 3
compose place_lead values 1 0.25
let place_from = 3
let place_fine = 1.5
let place_coarse = 4.5
let place_beyond = 2
set appendwrite
while const.index < length(const.pin_dbm)
  if const.index gt 0
    .include place_levels.ctl
  end
  let emf = sqrt(0.4 * 10^(const.pin_dbm[const.index] / 10))
  alter vlevel dc = $&emf
  tran 2p 42n 32n $rf_max_step
  meas tran vrms rms v(rf_out) from=37.9016n to=42n
  let const.pout[const.index] = 10 * log10(vrms^2 / 50 / 1e-3)
  let const.gain[const.index] = const.pout[const.index] - const.pin_dbm[const.index]

  * keep the probe out of levels.raw
  if const.index ne 1
    write levels.raw
  end
  let const.index = const.index + 1
end
unset appendwrite
