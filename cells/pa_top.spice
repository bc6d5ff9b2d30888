* Power amplifier top
.include coil.spice
.include pa_bias.spice
.include pa_input.spice
.include pa_core.spice
.include pa_outmatch.spice

.subckt pa_top rf_in rf_out en iref vdd vdd_core vss
xinput rf_in g_drv vb_drv vss pa_input
xbias iref en vb_drv g_ps vcas_drv cas_off vdd vdd_core vss pa_bias
xcore g_drv d_drv is_mid g_ps vcas_drv d_ps cas_off vdd vss pa_core

* 2.25 nH: driver DC feed, resonates d_drv with Cis
xlload vdd d_drv coil l=2.25n
* 2.7 nH: series arm of the interstage with Cblk
xlis d_drv is_mid coil l=2.7n

xoutmatch d_ps rf_out vdd vss pa_outmatch
.ends pa_top
