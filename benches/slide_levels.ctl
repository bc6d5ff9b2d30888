* Sliding sweep levels
* The slide bench includes this inside .control with slide high. The first level is small signal. The next
* starts 8 dB below the input that would give 5 dBm at that gain, near the detector's knee, and the levels rise
* 2 dB a step until the gain has fallen 0.25 dB below its highest, then 1 dB a step until it has fallen 3 dB
* below the first level's. It writes levels.raw and leaves pin_dbm, gain and pout in the const plot.
setplot const
let most = 16
let pin_dbm = vector(most) * 0 - 30
let gain = pin_dbm * 0
let pout = pin_dbm * 0
let index = 0
let step = 2
let highest = -100
let done = 0
set appendwrite
while const.index < const.most
  let emf = sqrt(0.4 * 10^(const.pin_dbm[const.index] / 10))
  alter @vlevel[pwl] = [ 0 0 2n 0 3n $&emf ]
  tran 2p 42n 32n 4p
  meas tran vrms rms v(rf_out) from=37.9016n to=42n > levels.meas
  let const.pout[const.index] = 10 * log10(vrms^2 / 50 / 1e-3)
  let const.gain[const.index] = const.pout[const.index] - const.pin_dbm[const.index]
  write levels.raw
  setplot const

  * place the next level from this one
  if gain[index] gt highest
    let highest = gain[index]
  end
  if highest - gain[index] ge 0.25
    let step = 1
  end
  if gain[index] le gain[0] - 3
    let done = 1
  end
  if index eq 0
    let next = 5 - gain[0] - 8
  else
    let next = pin_dbm[index] + step
  end
  let index = index + 1
  if done
    break
  end
  if index lt most
    let pin_dbm[index] = next
  end
end
unset appendwrite

* keep the levels that ran
let pin_dbm = pin_dbm[0, index - 1]
let gain = gain[0, index - 1]
let pout = pout[0, index - 1]
echo "slide: $&index levels"
print pin_dbm gain
