* Supplies, enable and reference around pa_top
.include ../cells/pa_top.spice

vdd vdd 0 {vdd}
vcore vdd_core 0 {vdd_core}
iref vdd iref 0.5m

* Step the enable at 2 ns through 100 ohm. An op sees the dc value, so it gives the en-high levels.
ven en_drive 0 dc {vdd_core} pulse(0 {vdd_core} 2n 100p 100p 1 1)
ren en_drive en 100

* Hold slide low, so the bias is constant, unless a bench raises slide_on
.param slide_on=0
vslide slide_drive 0 dc {slide_on * vdd_core}
rslide slide_drive slide 100

* Hold every step pin high, the full step, unless a bench lowers one
.param step1_on=1 step2_on=1 step3_on=1
vstep1 step1_drive 0 dc {step1_on * vdd_core}
vstep2 step2_drive 0 dc {step2_on * vdd_core}
vstep3 step3_drive 0 dc {step3_on * vdd_core}
rstep1 step1_drive step1 100
rstep2 step2_drive step2 100
rstep3 step3_drive step3 100

xdut rf_in rf_out en iref slide step1 step2 step3 vdd vdd_core 0 pa_top
