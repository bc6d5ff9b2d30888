* Driver and power stage core
.include pa_driver.spice
.include pa_stage.spice

.subckt pa_core g_drv d_drv is_mid g_ps g_ps1 g_ps2 g_ps3 vcas_drv d_ps cas_off cas_low vdd vss
xdriver g_drv vcas_drv d_drv d1 vss pa_driver

* 1.35 pF: tunes d_drv to the band with Lload
xcis d_drv vss cap_cmim w=30u l=30u
* 115 ohm: sets the driver gain by resistance rather than tank Q, so it holds over corners
xrdamp vdd d_drv vss rppd w=4u l=1.5u b=0

* DC blocks into the slices' gates, 0.97 pF in all, each in proportion to its fingers so that every gate
* sees the same share of the swing. With Lis they are the series arm that steps the swing up.
xcblk is_mid g_ps cap_cmim w=10.33u l=10.33u
xcblk1 is_mid g_ps1 cap_cmim w=10.33u l=10.33u
xcblk2 is_mid g_ps2 cap_cmim w=10.33u l=10.33u
xcblk3 is_mid g_ps3 cap_cmim w=17.89u l=17.89u

xstage g_ps g_ps1 g_ps2 g_ps3 d_ps cas_off cas_low d3 g_cas vss pa_stage

.ends pa_core
