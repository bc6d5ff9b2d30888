* 2.44 GHz drive from 50 ohm with a PWL envelope on vlevel, 50 ohm load
* A deck sets the envelope with alter @vlevel[pwl] inside .control.
.param f0=2.44e9
vlevel level 0 dc 0
bsrc src 0 v = v(level) * sin({2 * 3.141592653589793 * f0} * time)
rsrc src rf_in 50
rload rf_out 0 50
