* Self-biased cascode power stage
* d3 and g_cas are ports so that the benches probe them by one name on the schematic and after extraction
.subckt pa_stage g_ps g_ps1 g_ps2 g_ps3 d_ps cas_off cas_low d3 g_cas vss

* M3 in four slices of 5 um fingers on one d3, 48 in all for 24 mA from the 0.5 mA reference
* 8 fingers: the base slice, on whenever en is high, small enough for the lowest step's current
xm3 d3 g_ps vss vss sg13_lv_nmos w=40u l=0.13u ng=8
* 8, 8 and 24 fingers: 16, 24 and 48 in all, steps 4 to 6.5 dB apart at P_drive with the driver halved below 24
xm3_1 d3 g_ps1 vss vss sg13_lv_nmos w=40u l=0.13u ng=8
xm3_2 d3 g_ps2 vss vss sg13_lv_nmos w=40u l=0.13u ng=8
xm3_3 d3 g_ps3 vss vss sg13_lv_nmos w=120u l=0.13u ng=24

* 720 um: low knee, and d3 high enough to share the drain-gate stress. 40 um fingers, because every drawn finger
* is simulated as a device once the core is extracted, and M4 is matched to nothing.
xm4 d_ps g_cas d3 vss sg13_lv_nmos w=720u l=0.13u ng=18

* 4 kilohm: costs under 0.1 dB at d_ps, and recovers g_cas from the RF onset in about 8 ns
xrb d_ps g_cas vss rppd w=1u l=15.21u b=0

* 1.7 pF: k just under 0.25 at ff_cold, so M3 and M4 peak below 1.4 V at both fast corners
xcb g_cas vss cap_cmim w=33.67u l=33.67u

* 20 kilohm: with en low, keeps M4 conducting so d3 sits a threshold below g_cas
xrbleed d3 vss vss rhigh w=1u l=13.40u b=0

* 8 kilohm, twice Rb in the same rppd: with en low, pa_bias grounds cas_off and g_cas sits at 2/3 vdd
xrpd g_cas cas_off vss rppd w=1u l=30.42u b=0

* 23 kilohm, in the same rppd: below the full step pa_bias grounds cas_low and g_cas sits near 0.85 vdd,
* so d3 falls and the off slices hold less of it
* Drawn in three legs of 28.32 um beside Rpd, which gives the value of an 87.5 um straight bar.
xrlow g_cas cas_low vss rppd w=1u l=28.32u b=2
.ends pa_stage
