* PA bias mirror and enable
.subckt pa_bias iref en vb_drv g_ps vcas_drv cas_off ref_ps sink_g slide_on vdd vdd_core vss

* Two diodes share iref, one for each stage, so the sliding sink below can take from the power stage's
* share alone. Each is 2.74 um, not half of 5 um, because a 2.5 um finger at 0.25 mA sits 17 to 19 mV above
* a 5 um finger at 0.5 mA, and 2.74 um sits within 2.5 mV over the corners, so the mirror ratios still hold.
* Drawn in one row at one orientation: dummy, Mref_drv, Msink, Mref_ps, dummy. The sink keeps its own 4.9 um
* width rather than a unit finger, because no unit reproduces its ratio to the diodes, and it sits centred
* between them. The end dummies have every terminal on vss and are not listed here.
XMref_drv ref_drv ref_drv vss vss sg13_lv_nmos w=2.74u l=0.13u ng=1
XMref_ps ref_ps ref_ps vss vss sg13_lv_nmos w=2.74u l=0.13u ng=1

* About 1.9 kilohm each: the split holds while the sink lowers ref_ps, so the driver slides by a few percent only
* Drawn side by side in one orientation, their ref ends towards the diodes
XRsplit_drv iref ref_drv vss rppd w=1u l=7.2u b=0
XRsplit_ps iref ref_ps vss rppd w=1u l=7.2u b=0

* About 100 ohm: Cdc and the vb_drv bypass charge through it at turn-on
XRiso_drv ref_drv vb_drv vss rppd w=8u l=2.8u b=0
* About 2 kilohm: isolates the RF node g_ps from the mirror
XRiso_ps ref_ps g_ps vss rppd w=1u l=7.4u b=0

* Steering sink, drawn between the two diodes so that the floor is a ratio of matched devices
* 4.9 um beside the 2.74 um diode: takes about 190 uA at small drive, deep enough for the PAE at 5 dBm at
* ff_hot to hold over mismatch
XMsink ref_ps sink_g sink_s vss sg13_lv_nmos w=4.9u l=0.13u ng=1
* 10 um: opens the sink with slide low, and drops under 10 mV at 0.18 mA with slide high
XMsink_sw sink_s slide_on vss vss sg13_lv_nmos w=10u l=0.13u ng=2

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
XMpd_ref iref enb vss vss sg13_lv_nmos w=20u l=0.13u ng=4
* 4 um: holds vb_drv, and g_drv through Rmatch, near ground
XMpd_drv vb_drv enb vss vss sg13_lv_nmos w=4u l=0.13u ng=1
* 0.5 um: about 1 fF on g_ps, and only the Riso_ps current to sink
XMpd_ps g_ps enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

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
.ends pa_bias
