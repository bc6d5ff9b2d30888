* Power amplifier top
.include coil.spice
.include pa_bias.spice
.include pa_slide.spice
.include pa_input.spice
.include pa_core.spice
.include pa_outmatch.spice

.subckt pa_top rf_in rf_out en iref slide step1 step2 step3 vdd vdd_core vss
xinput rf_in g_drv vb_drv vss pa_input
xbias iref en step1 step2 step3 vb_drv g_ps g_ps1 g_ps2 g_ps3 vcas_drv cas_off cas_low ref_ps sink_g slide_on vdd
+ vdd_core vss pa_bias
xslide iref ref_ps g_drv slide sink_g slide_on vdd_core vss pa_slide
xcore g_drv d_drv is_mid g_ps g_ps1 g_ps2 g_ps3 vcas_drv d_ps cas_off cas_low vdd vss pa_core

* 2.25 nH: driver DC feed, resonates d_drv with Cis
xlload vdd d_drv coil l=2.25n
* 2.7 nH: series arm of the interstage with Cblk
xlis d_drv is_mid coil l=2.7n
* About 1 kilohm across Lis: damps the interstage's series resonance near 6 GHz, where a coil whose loss
* is in series keeps its Q high and K falls below 1. It costs under 0.1 dB of gain at 2.44 GHz.
xrlis d_drv is_mid vss rppd w=1u l=3.6u b=0

xoutmatch d_ps rf_out vdd vss pa_outmatch
.ends pa_top
