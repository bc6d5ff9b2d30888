* Ramped 2.44 GHz drive from 50 ohm, 50 ohm load
* The envelope starts at 2 ns and ramps over 1 ns. The decks start each tran from the en-high operating
* point (en_high.ctl), so the bias has no start-up to settle before the drive.
.param f0=2.44e9 t_rf=2n t_ramp=1n
vlevel level 0 dc 0
bsrc src 0 v = v(level) * min(max((time - {t_rf}) / {t_ramp}, 0), 1) * sin({2 * 3.141592653589793 * f0} * time)
rsrc src rf_in 50
rload rf_out 0 50
