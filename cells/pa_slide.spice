* Sliding bias detector and sink
.subckt pa_slide ref_ps g_drv slide vdd_core vss

* Slide buffer
XMbuf1_p slideb slide vdd_core vdd_core sg13_lv_pmos w=1u l=0.13u ng=1
XMbuf1_n slideb slide vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMbuf2_p slide_on slideb vdd_core vdd_core sg13_lv_pmos w=2u l=0.13u ng=1
XMbuf2_n slide_on slideb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* Steering sink
XMsink ref_ps sink_g sink_s vss sg13_lv_nmos w=4u l=0.13u ng=1
XMsink_sw sink_s slide_on vss vss sg13_lv_nmos w=10u l=0.13u ng=2
XRth ref_ps sink_g vss rhigh w=0.5u l=50u b=0
XCth sink_g vss cap_cmim w=4u l=4u

* Detector and its replica
XRrep slide_on rep vss rhigh w=0.5u l=65u b=0
XMrep rep rep vss vss sg13_lv_nmos w=7u l=1u ng=1
XRdb rep det_g vss rhigh w=0.5u l=34u b=0
XCs g_drv det_g cap_cmim w=4.5u l=4.5u
XMdet sink_g det_g vss vss sg13_lv_nmos w=1u l=1u ng=1
XMdet_ref quiet rep vss vss sg13_lv_nmos w=1u l=1u ng=1
XMq_in quiet quiet slide_on vdd_core sg13_lv_pmos w=2u l=1u ng=1
XMq_out sink_g quiet slide_on vdd_core sg13_lv_pmos w=2u l=1u ng=1
XMq_off quiet slide_on vdd_core vdd_core sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends pa_slide
