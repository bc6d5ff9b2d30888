* Model sweep
* The model bench includes this inside .control, after the whole PA, its drive and its probes.
set num_threads=1

* record the en-high levels
op
write op.raw

* small-signal level first, then seven placed as compress places them
setplot const
let pin_dbm = vector(8) * 0 - 30
let gain = pin_dbm * 0
let pout = pin_dbm * 0
let gain0 = 0
let mid_out_dbm = 0
let index = 0
set appendwrite
while const.index < length(const.pin_dbm)
  if const.index eq 1
    let const.gain0 = const.gain[0]
    let const.mid_out_dbm = 11.77 + 0.21 * (const.gain0 - 21.5)
    .include place_levels.ctl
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
