* Conventional cascode power stage
.subckt pa_stage_conv g_ps d_ps d3 vdd vss

* 48 fingers of 5 um: 24 mA from the 0.5 mA reference
xm3 d3 g_ps vss vss sg13_lv_nmos w=240u l=0.13u ng=48

* Same cascode device as pa_stage, gate held at the supply
xm4 d_ps vdd d3 vss sg13_lv_nmos w=720u l=0.13u ng=18

* 4 pF: RF ground at the cascode gate, 16 ohm at 2.44 GHz
xcbyp vdd vss cap_cmim w=51.64u l=51.64u

* 20 kilohm: holds M3 under 1.5 V when off at ff_cold, where d3 would float near 1.6 V
xrbleed d3 vss vss rhigh w=1u l=13.40u b=0
.ends pa_stage_conv
