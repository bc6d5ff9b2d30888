* Compression sweep levels
* Set gain0 (dB, from the first level) and mid_out_dbm (the output that the middle level would give if the
* amplifier did not compress) in the const plot, then .include this file inside .control. It fills
* pin_dbm[1] to [7], 1.5 dB apart around the middle level, and leaves const as the current plot.
setplot const
let pin_mid = mid_out_dbm - gain0
let level = 1
while level < 8
  let pin_dbm[level] = pin_mid + 1.5 * (level - 4)
  let level = level + 1
end
