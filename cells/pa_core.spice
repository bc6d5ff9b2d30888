* Driver and power stage core
.include pa_driver.spice
.include pa_stage.spice

.subckt pa_core g_drv d_drv is_mid g_ps vcas_drv d_ps cas_off vdd vss
xdriver g_drv vcas_drv d_drv d1 vss pa_driver

* 1.35 pF: tunes d_drv to the band with Lload
xcis d_drv vss cap_cmim w=30u l=30u
* 115 ohm: sets the driver gain by resistance rather than tank Q, so it holds over corners
xrdamp vdd d_drv vss rppd w=4u l=1.5u b=0
* 0.97 pF: DC block into g_ps, and with Lis the series arm that steps the swing up
xcblk is_mid g_ps cap_cmim w=25.3u l=25.3u

xstage g_ps d_ps cas_off d3 g_cas vss pa_stage

.ends pa_core
