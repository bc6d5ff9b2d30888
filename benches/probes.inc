* Nodes the RF post scripts read
.save v(src) v(rf_in) v(rf_out) i(vdd) i(vcore) v(en) v(iref) v(vdd_core)
.save v(xdut.g_drv) v(xdut.vb_drv) v(xdut.vcas_drv) v(xdut.d_drv) v(xdut.g_ps) v(xdut.d_ps)
.save v(xdut.xcore.d1) v(xdut.xcore.d3) v(xdut.xcore.g_cas) v(xdut.xbias.enb) v(xdut.cas_off) v(xdut.xbias.cas_mid)
.save v(slide) v(xdut.ref_ps) v(xdut.xbias.ref_drv) v(xdut.xslide.slideb) v(xdut.slide_on) v(xdut.sink_g)
.save v(xdut.xbias.sink_s) v(xdut.xslide.rep) v(xdut.xslide.det_g) v(xdut.xslide.quiet) v(xdut.xslide.rep_top)
.save v(step1) v(step2) v(step3) v(xdut.g_ps1) v(xdut.g_ps2) v(xdut.g_ps3) v(xdut.cas_low)
.save v(xdut.xbias.stepb1) v(xdut.xbias.stepb2) v(xdut.xbias.stepb3) v(xdut.xbias.sel1) v(xdut.xbias.sel2)
.save v(xdut.xbias.sel3) v(xdut.xbias.gnd1) v(xdut.xbias.gnd2) v(xdut.xbias.gnd3) v(xdut.xbias.half_d)
.save v(xdut.xbias.low_en) v(xdut.xbias.low_mid)
