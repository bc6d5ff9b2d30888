* Output L-match with second-harmonic trap
.subckt pa_outmatch d_ps rf_out vdd vss

* 3 nH: DC feed, and shunt arm that also tunes out about 0.47 pF at d_ps
xlfeed d_ps vdd coil l=3n

* 1.33 pF: series arm, 50 ohms up to about 72 ohms at d_ps with the stage, and DC block
xcout d_ps rf_out cap_cmim w=29.78u l=29.78u

* 5 nH: keeps the trap capacitor small, so it loads the fundamental little
xltrap d_ps trap coil l=5n

* 0.22 pF: lowest trap impedance, about 27 ohms, at 4.88 GHz
xctrap trap vss cap_cmim w=12.11u l=12.11u
.ends pa_outmatch
