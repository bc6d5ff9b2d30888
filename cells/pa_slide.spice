* Sliding bias detector
.subckt pa_slide iref ref_ps g_drv slide sink_g slide_on vdd_core vss

* Slide buffer
* 1 um and 0.5 um: a light load on the slide pin
XMbuf1_p slideb slide vdd_core vdd_core sg13_lv_pmos w=1u l=0.13u ng=1
XMbuf1_n slideb slide vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* 2 um and 1 um: drive the sink switch and feed the replica
XMbuf2_p slide_on slideb vdd_core vdd_core sg13_lv_pmos w=2u l=0.13u ng=1
XMbuf2_n slide_on slideb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* Sink gate drive
* 107 kilohm: turns the detector's excess current into the sink's gate drive. It is rhigh, as Rrep is,
* so the drive per unit of rectified current holds over the resistor corners. A larger value carries the
* detector's mismatch into the floor and raises the own 1 dB input at ff_hot, where M3 nears 1.5 V.
* Drawn as one rhigh with a bend, 17.7 um a leg, which gives the value of a 36 um straight bar.
XRth ref_ps sink_g vss rhigh w=0.5u l=17.7u b=1
* 24 fF: filters the detector's RF current at sink_g, about 3 ns with Rth
XCth sink_g vss cap_cmim w=4u l=4u

* Detector and its replica
* 192 kilohm from the iref pin, about 5 uA into the replica with slide high. The pin sits low where vdd_core is
* high (ff) and high where it is low (ss), so the detector weakens at the fast corners instead of strengthening.
* Drawn as one rhigh with a bend, 32.2 um a leg.
XRrep iref rep_top vss rhigh w=0.5u l=32.2u b=1
* 1 um: opens the replica with slide low, so the pin carries none of its current
XMrep_sw rep_top slide_on rep vss sg13_lv_nmos w=1u l=0.13u ng=1
* 2.5 um: sets the detector's quiet current, in weak inversion, from what the subtraction below leaves
XMrep rep rep vss vss sg13_lv_nmos w=2.5u l=1u ng=1

* Replica subtraction
* 192 kilohm from slide_on, rhigh and bent as Rrep is. The mirror below takes from the replica a current that rises
* with vdd_core, most at the fast corners (1.32 V), where the detector must be weakest for the drain-gate peak, and
* least at the slow ones (1.08 V), where the sliding 1 dB output needs it strongest. With slide low it carries nothing.
XRsub slide_on sub_top vss rhigh w=0.5u l=32.2u b=1
* 4 um and 3 um, 1 um long: a 4:3 mirror, its output on the replica's diode
XMsub_d sub_top sub_top vss vss sg13_lv_nmos w=4u l=1u ng=1
XMsub_o rep sub_top vss vss sg13_lv_nmos w=3u l=1u ng=1
* 100 kilohm: biases det_g at the replica's level, 3 ns with Cs
* Drawn as one rhigh with a bend, 16.7 um a leg.
XRdb rep det_g vss rhigh w=0.5u l=16.7u b=1
* About 34 fF, 1.9 kilohm at 2.44 GHz beside Rmatch. It is 4.8 um rather than 4.5 um, because det_g's
* extracted wiring divides the coupled drive, and the sliding 1 dB output at ss_hot needs it back.
* det_g takes the top plate, so that the bottom plate's load falls on g_drv and does not divide the drive
XCs det_g g_drv cap_cmim w=4.8u l=4.8u
* 1 um, 1 um long: weak inversion, so its mean current rises with the drive's amplitude at g_drv
XMdet sink_g det_g vss vss sg13_lv_nmos w=1u l=1u ng=1
* Mdet's copy without drive. Its current is mirrored into sink_g, so only the rectified excess pulls on the sink.
* Four fingers of Mdet's size: the copy adds half the mismatch that a single one would, and Mdet itself
* cannot grow, because its gate capacitance would divide the drive coupled through Cs.
* Matched in common centroid: one row of seven 1u/1u fingers in one orientation, a dummy at each end,
* Mdet in the middle and two Mdet_ref fingers on each side of it. The dummies have every terminal on vss.
XMdet_ref quiet rep vss vss sg13_lv_nmos w=4u l=1u ng=4
* 2 um fingers, 1 um long: a 4:1 mirror that returns a quarter of the copy's current. The sources sit on
* vdd_core, not slide_on, so that a slide edge does not kick quiet.
* Matched in common centroid like the detector, in a row of seven 2u/1u fingers right above it: Mq_out in the
* middle, two Mq_in fingers on each side and a dummy at each end, in one n-well tied to vdd_core. The dummies
* have every terminal on vdd_core.
XMq_in quiet quiet vdd_core vdd_core sg13_lv_pmos w=8u l=1u ng=4
XMq_out sink_g quiet vdd_core vdd_core sg13_lv_pmos w=2u l=1u ng=1
* 0.5 um: grounds rep with slide low, so that an en edge coupled in from g_drv cannot pull Mdet_ref's gate below vss
XMrep_off rep slideb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends pa_slide
