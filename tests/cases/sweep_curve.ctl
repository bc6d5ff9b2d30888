* Known curve swept through the level placement
* Set pin_dbm (level 0 filled) and the place_ settings in the const plot, and rapp to 1 for a Rapp curve of
* smoothness 1 (20 dB of gain, 1 dB point at -15.868 dBm, 3 dB point at -10.021 dBm) or to 0 for a flat gain.
setplot const
let gain = pin_dbm * 0
let index = 0
while index lt length(pin_dbm)
  if index gt 0
    .include ../../benches/place_levels.ctl
  end
  let gain[index] = 20 - rapp * 10 * log10(1 + 10^((pin_dbm[index] + 10) / 10))
  let index = index + 1
end
