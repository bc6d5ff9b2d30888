* PA bias mirror and enable
.subckt pa_bias iref en step1 step2 step3 vb_drv g_ps g_ps1 g_ps2 g_ps3 vcas_drv cas_off cas_low ref_ps sink_g
+ slide_on vdd vdd_core vss

* Two diodes share iref, one for each stage, so the sliding sink below can take from the power stage's
* share alone. Each is 2.74 um, not half of 5 um, because a 2.5 um finger at 0.25 mA sits 17 to 19 mV above
* a 5 um finger at 0.5 mA, and 2.74 um sits within 2.5 mV over the corners, so the mirror ratios still hold.
* Drawn in one row at one orientation: dummy, Mhalf, Mref_drv, Msink, Mref_ps, dummy. The sink keeps its own
* 4.9 um width rather than a unit finger, because no unit reproduces its ratio to the diodes, and it sits
* centred between them. The end dummies have every terminal on vss and are not listed here.
XMref_drv ref_drv ref_drv vss vss sg13_lv_nmos w=2.74u l=0.13u ng=1
XMref_ps ref_ps ref_ps vss vss sg13_lv_nmos w=2.74u l=0.13u ng=1

* About 1.9 kilohm each: the split holds while the sink lowers ref_ps, so the driver slides by a few percent only
* Drawn side by side in one orientation, their ref ends towards the diodes
XRsplit_drv iref ref_drv vss rppd w=1u l=7.2u b=0
XRsplit_ps iref ref_ps vss rppd w=1u l=7.2u b=0

* About 100 ohm: Cdc and the vb_drv bypass charge through it at turn-on
XRiso_drv ref_drv vb_drv vss rppd w=8u l=2.8u b=0
* One isolating resistor a slice, 2 kilohm in parallel, each inversely in proportion to its slice's fingers,
* so that every slice's gate keeps the time constant of the whole stage's
* 12 kilohm: the base slice, straight from ref_ps
* The 12 kilohm ones are drawn in three legs of 14.36 um, which gives the value of a 45.6 um straight bar.
XRiso_ps ref_ps g_ps vss rppd w=1u l=14.36u b=2
* 12, 12 and 4 kilohm: slices 1 to 3, each behind its selector
XRiso_ps1 sel1 g_ps1 vss rppd w=1u l=14.36u b=2
XRiso_ps2 sel2 g_ps2 vss rppd w=1u l=14.36u b=2
XRiso_ps3 sel3 g_ps3 vss rppd w=1u l=15.2u b=0

* Steering sink, drawn between the two diodes so that the floor is a ratio of matched devices
* 4.9 um beside the 2.74 um diode: takes about 190 uA at small drive, deep enough for the PAE at 5 dBm at
* ff_hot to hold over mismatch
XMsink ref_ps sink_g sink_s vss sg13_lv_nmos w=4.9u l=0.13u ng=1
* 10 um: opens the sink with slide low, and drops under 10 mV at 0.18 mA with slide high
XMsink_sw sink_s slide_on vss vss sg13_lv_nmos w=10u l=0.13u ng=1

* RF filters, drawn as cmim squares either side of the reference row
* 2 pF: 33 ohm at 2.44 GHz against Riso_ps, so ref_ps keeps under 2% of g_ps's swing and the diode and sink
* rectify none of it
XCps ref_ps vss cap_cmim w=36.5u l=36.5u
* 2 pF at the pin: each split arm meets 33 ohm, so neither stage's residue reaches iref or the other diode
XCref iref vss cap_cmim w=36.5u l=36.5u

* 2 um: pulls enb up through the pulldown gates in well under 1 ns
XMinv_p enb en vdd_core vdd_core sg13_lv_pmos w=2u l=0.13u ng=1
* 1 um: releases the pulldowns within 100 ps of the en edge
XMinv_n enb en vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* 20 um: sinks the whole 0.5 mA reference at about 20 mV when disabled
XMpd_ref iref enb vss vss sg13_lv_nmos w=20u l=0.13u ng=2
* 4 um: holds vb_drv, and g_drv through Rmatch, near ground
XMpd_drv vb_drv enb vss vss sg13_lv_nmos w=4u l=0.13u ng=1
* Each slice's gate falls no faster than the whole M3's did under one 0.5 um pulldown, so that M3 still
* conducts while Cb holds g_cas high after en falls: d3 would otherwise follow g_cas up with the gates at vss.
* 0.15 um, 0.25 um long: the base and the two 8-finger slices, a sixth of M3's gate each
XMpd_ps g_ps enb vss vss sg13_lv_nmos w=0.15u l=0.25u ng=1
XMpd_ps1 g_ps1 enb vss vss sg13_lv_nmos w=0.15u l=0.25u ng=1
XMpd_ps2 g_ps2 enb vss vss sg13_lv_nmos w=0.15u l=0.25u ng=1
* 0.25 um: the 24-finger slice, half of M3's gate
XMpd_ps3 g_ps3 enb vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1

* Off-state pull for the cascode gate, two in series because cas_off rides on g_cas near vdd with en high
* 1 um: gate on vcas_drv, so cas_mid stays near 1.1 V with en high and neither device holds over 1.2 V
XMcas_up cas_off vcas_drv cas_mid vss sg13_lv_nmos w=1u l=0.13u ng=1
* 1 um: grounds cas_off with en low, a few hundred ohms against Rpd's 8 kilohm
XMcas_dn cas_mid enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* Cascode-gate divider, 65 kilohm and 28 uA in all, from nine equal 4.8 um rhigh units, so vcas_drv is 7/9 of
* vdd (1.4 V at 1.8 V) whatever the sheet and end resistance. The units are drawn in one column order,
* B T B B B B B T B, so that Rtop's two and Rbot's seven share one centroid.
XRtop1 vdd rtop_1 vss rhigh w=1u l=4.8u b=0
XRtop2 rtop_1 vcas_drv vss rhigh w=1u l=4.8u b=0
XRbot1 vcas_drv rbot_1 vss rhigh w=1u l=4.8u b=0
XRbot2 rbot_1 rbot_2 vss rhigh w=1u l=4.8u b=0
XRbot3 rbot_2 rbot_3 vss rhigh w=1u l=4.8u b=0
XRbot4 rbot_3 rbot_4 vss rhigh w=1u l=4.8u b=0
XRbot5 rbot_4 rbot_5 vss rhigh w=1u l=4.8u b=0
XRbot6 rbot_5 rbot_6 vss rhigh w=1u l=4.8u b=0
XRbot7 rbot_6 vss vss rhigh w=1u l=4.8u b=0
* 2 pF: RF ground for the cascode gate, drawn over the divider
XCcas vcas_drv vss cap_cmim w=36.5u l=36.5u

* Slice selectors, one a slice, on vdd_core levels
* A transmission gate passes ref_ps to the slice's Riso: ref_ps sits 0.23 V under vdd_core at ss_cold, where
* an NMOS alone never conducts, and 0.7 V under it at ff_hot, where a PMOS alone is weak.
* 1 um and 0.5 um: the inverters drive only the gates' PMOS
XMselb_p1 stepb1 step1 vdd_core vdd_core sg13_lv_pmos w=1u l=0.13u ng=1
XMselb_n1 stepb1 step1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* 2 um each: a few kilohm at the worst corner, well under the slice's Riso
XMsel_n1 ref_ps step1 sel1 vss sg13_lv_nmos w=2u l=0.13u ng=1
XMsel_p1 ref_ps stepb1 sel1 vdd_core sg13_lv_pmos w=2u l=0.13u ng=1
XMselb_p2 stepb2 step2 vdd_core vdd_core sg13_lv_pmos w=1u l=0.13u ng=1
XMselb_n2 stepb2 step2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMsel_n2 ref_ps step2 sel2 vss sg13_lv_nmos w=2u l=0.13u ng=1
XMsel_p2 ref_ps stepb2 sel2 vdd_core sg13_lv_pmos w=2u l=0.13u ng=1
XMselb_p3 stepb3 step3 vdd_core vdd_core sg13_lv_pmos w=1u l=0.13u ng=1
XMselb_n3 stepb3 step3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMsel_n3 ref_ps step3 sel3 vss sg13_lv_nmos w=2u l=0.13u ng=1
XMsel_p3 ref_ps stepb3 sel3 vdd_core sg13_lv_pmos w=2u l=0.13u ng=1
* RF ground at each selector's Riso end, a tenth of Riso at 2.44 GHz: without it the slice's gate swing falls
* across the switch, which rectifies it and pulls the gate's mean down by 1 to 2% under drive
XCsel1 sel1 vss cap_cmim w=6u l=6u
XCsel2 sel2 vss cap_cmim w=6u l=6u
XCsel3 sel3 vss cap_cmim w=10.4u l=10.4u

* RF ground of an off slice's gate, so that Cblk cannot swing it below vss at d3's peak
* Each inverter's weak pull-up turns its switch on over several ns, so that a removed slice's current falls
* over 3 ns or more and does not ring d_ps through Lfeed.
* 0.15/8 um: a third of slice 3's pull-up for a third of its switch, so the current falls over 3.3 ns or more
* at ff_cold. A larger gate couples enough charge into gnd1 as step1 rises to lift it above vdd_core.
XMgnd_p1 gnd1 step1 vdd_core vdd_core sg13_lv_pmos w=0.15u l=8u ng=1
* 4 um: releases the switch within the step edge, which is safe at the low steps, where d3 stays low
XMgnd_n1 gnd1 step1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
* 20 um: about 20 ohm against Cblk1's 400 ohm at 2.44 GHz. One finger, because every drawn finger is simulated
* as a device once the block is extracted.
XMgnd1 g_ps1 gnd1 vss vss sg13_lv_nmos w=20u l=0.13u ng=1
* 0.15/8 um and 4 um: as for slice 1
XMgnd_p2 gnd2 step2 vdd_core vdd_core sg13_lv_pmos w=0.15u l=8u ng=1
XMgnd_n2 gnd2 step2 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
* 20 um in one finger: as for slice 1
XMgnd2 g_ps2 gnd2 vss vss sg13_lv_nmos w=20u l=0.13u ng=1
* 0.3/5 um: the current falls over 4 ns at ff_cold. The cascode hold lowers g_cas from the step3 edge, so a
* slower fall raises M4's drain-gate while the slice still conducts, and a faster one leaves d3 high over the
* off gate's swing. At this size the two peaks are equal at ff_cold.
XMgnd_p3 gnd3 step3 vdd_core vdd_core sg13_lv_pmos w=0.3u l=5u ng=1
* 0.3/2 um: releases the switch over a few ns, so that the switch still clamps the gate's negative swing
* while Riso_ps3 recharges it. Released at once, the gate swings 0.4 V below vss as the full step returns.
* With step3 high, gnd3 carries about 85 mV of RF from Mgnd3's gate. That leaves the switch off, and raises
* this device's drain-gate at the full step from 1.33 to 1.39 V at ff_hot.
XMgnd_n3 gnd3 step3 vss vss sg13_lv_nmos w=0.3u l=2u ng=1
* 60 um in two fingers: as for slice 1, against Cblk3's 130 ohm
XMgnd3 g_ps3 gnd3 vss vss sg13_lv_nmos w=60u l=0.13u ng=2

* Driver halved below the second step
* A second finger beside Mref_drv, sharing its gate and source, takes half of the driver's reference while
* step2 is low, so the driver's current falls with the two smallest slices.
XMhalf half_d ref_drv vss vss sg13_lv_nmos w=2.74u l=0.13u ng=1
* PMOS in the drain, gate on step2 itself: the switch's drop leaves the finger's gate and source as
* Mref_drv's, so the split is a finger ratio. 10 um keeps the finger saturated at ss_cold, where the switch
* has 0.2 V of overdrive against its n-well on vdd_core.
XMhalf_sw half_d step2 ref_drv vdd_core sg13_lv_pmos w=10u l=0.13u ng=1

* Cascode gate held lower below the full step
* Three in series, the top one as for cas_off, because cas_low rides on g_cas near vdd at the full step. The
* bottom one takes en, so that the hold adds no current with en low.
XMlow_up cas_low vcas_drv low_mid vss sg13_lv_nmos w=2u l=0.13u ng=1
XMlow_dn low_mid stepb3 low_en vss sg13_lv_nmos w=2u l=0.13u ng=1
XMlow_en low_en en vss vss sg13_lv_nmos w=2u l=0.13u ng=1
.ends pa_bias
