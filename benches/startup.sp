Whole PA start-up from the enable step, no drive
.include pa_fixture.inc

* no drive, 50-ohm source and load
rsrc rf_in 0 50
rload rf_out 0 50

.save i(vdd) v(en) v(iref) v(vdd_core) v(xdut.g_drv) v(xdut.vb_drv) v(xdut.vcas_drv) v(xdut.d_drv) v(xdut.g_ps) v(xdut.d_ps)
.save v(slide) v(xdut.ref_ps) v(xdut.xbias.ref_drv) v(xdut.xslide.slideb) v(xdut.slide_on) v(xdut.sink_g)
.save v(xdut.xbias.sink_s) v(xdut.xslide.rep) v(xdut.xslide.det_g) v(xdut.xslide.quiet) v(xdut.xslide.rep_top)
.save v(xdut.xcore.d1) v(xdut.xcore.d3) v(xdut.xcore.g_cas) v(xdut.xbias.enb) v(xdut.cas_off) v(xdut.xbias.cas_mid)
.save v(step1) v(step2) v(step3) v(xdut.g_ps1) v(xdut.g_ps2) v(xdut.g_ps3) v(xdut.cas_low)
.save v(xdut.xbias.stepb1) v(xdut.xbias.stepb2) v(xdut.xbias.stepb3) v(xdut.xbias.sel1) v(xdut.xbias.sel2)
.save v(xdut.xbias.sel3) v(xdut.xbias.gnd1) v(xdut.xbias.gnd2) v(xdut.xbias.gnd3) v(xdut.xbias.half_d)
.save v(xdut.xbias.low_en) v(xdut.xbias.low_mid)

.control
* record the en-high levels
op
write op.raw

* en low until 2 ns, then 300 ns
tran 20p 300n 0 50p
write startup.raw
.endc

.end
