* Driver cascode
* d1 is a port so that the benches probe it by one name on the schematic and after extraction
.subckt pa_driver g_drv vcas_drv d_drv d1 vss
* 10 fingers of the mirror's 5 um finger: 5 mA from the 0.5 mA reference
xm1 d1 g_drv vss vss sg13_lv_nmos w=50u l=0.13u ng=10
* same width as M1, so d1 sits near vcas_drv minus one Vgs, in 10 um fingers, as it mirrors nothing
xm2 d_drv vcas_drv d1 vss sg13_lv_nmos w=50u l=0.13u ng=5
.ends pa_driver
