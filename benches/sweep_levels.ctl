* Compression sweep: the en-high levels, one small-signal level and seven placed from its gain
* compress and the model bench include this inside .control. It writes op.raw and levels.raw, and leaves
* pin_dbm, gain and pout in the const plot.
* record the en-high levels
op
write op.raw

* small-signal level first
setplot const
let pin_dbm = vector(8) * 0 - 30
let gain = pin_dbm * 0
let pout = pin_dbm * 0
let gain0 = 0
let index = 0

* Place the upper levels from the measured gain. The corners with more gain also compress at a higher output,
* so the middle level is set 0.21 dB higher for each dB of gain above 21.5 dB. Both figures were fitted to the
* extracted core at the five corners, where ff_hot, whose 1 dB and 3 dB inputs lie 5.6 dB apart, leaves the
* least room.
let mid_out_dbm = 0
set appendwrite
while const.index < length(const.pin_dbm)
  if const.index eq 1
    let const.gain0 = const.gain[0]
    let const.mid_out_dbm = 11.77 + 0.21 * (const.gain0 - 21.5)
    .include place_levels.ctl
    print pin_dbm
  end
  let emf = sqrt(0.4 * 10^(const.pin_dbm[const.index] / 10))
  alter vlevel dc = $&emf
  tran 2p 100n 90n 4p
  meas tran vrms rms v(rf_out) from=95.9016n to=100n
  let const.pout[const.index] = 10 * log10(vrms^2 / 50 / 1e-3)
  let const.gain[const.index] = const.pout[const.index] - const.pin_dbm[const.index]
  write levels.raw
  let const.index = const.index + 1
end
unset appendwrite
