* PA input match
.subckt pa_input rf_in g_drv vb_drv vss

* 4.5 pF: 14 ohm at 2.44 GHz, and with XCbyp the 9 pF that S11 needs
XCdc g_drv rf_in cap_cmim w=54.8u l=54.8u
* About 59 ohm: sets the real part of the input match
XRmatch g_drv vb_drv vss rppd w=10u l=2u b=0
* 4.5 pF: RF ground at the foot of Rmatch
XCbyp vb_drv vss cap_cmim w=54.8u l=54.8u
.ends pa_input
