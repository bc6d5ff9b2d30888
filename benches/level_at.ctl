* First falling crossing of a swept curve
* Set curve (one value a level), target and other in the const plot, then .include this file inside .control.
* It sets found to 1, and cross_pin and cross_other to pin_dbm and other interpolated at the first level where
* curve falls to the target, or found to 0 (and both to 0) when the levels do not reach it. const stays the
* current plot.
setplot const
let found = 0
let cross_pin = 0
let cross_other = 0
let level = 1
while level < length(pin_dbm)
  if curve[level] le target
    let share = (curve[level - 1] - target) / (curve[level - 1] - curve[level])
    let cross_pin = pin_dbm[level - 1] + share * (pin_dbm[level] - pin_dbm[level - 1])
    let cross_other = other[level - 1] + share * (other[level] - other[level - 1])
    let found = 1
    break
  end
  let level = level + 1
end
