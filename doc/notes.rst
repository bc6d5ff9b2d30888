Design notes
============

Each entry is a failure met while designing, with its cause and the fix.
Every figure is from the schematic. Those named with a bench (sparam,
compress, startup) come from that bench of ``signoff/pa.toml``, and the rest
come from the sizing runs of a single block driven from 10 ohm, made outside
the project while the block was designed.

Interstage gain too high and too sharp
--------------------------------------

The first interstage (Lload and Cis at d_drv, Lis and Cblk into g_ps, no
resistor) gave 25 to 31 dB of small-signal gain with its peak anywhere from
2.2 to 3.2 GHz as the capacitors moved. The cascode driver is a current source
into a high-Q tank, so the gain followed the tank Q and the tuning. Rdamp
(rppd, 115 ohm) from d_drv to vdd now sets the driver gain by resistance, and
the network was retuned with the peak held at 2.44 GHz. The gain is flat to
0.05 dB across the band and spans 19.3 to 23.0 dB over the corners (sparam,
schematic).

Equal stage sizes left M3 idle
------------------------------

With M4 the size of M3 (240 um), M4's 0.9 V gate-source drop held d3 near
0.85 V. M3 peaked at 0.70 V drain-gate while M4 took 1.35 V and 1.99 V
drain-source. M4 is now 720 um in 20 um fingers, which raises d3 to about
1.1 V and brings the two drain-source peaks together.

Cascode gate recovering from the RF onset
-----------------------------------------

M4's nonlinear capacitance pumps charge into g_cas when the drive starts, and
g_cas recovers through Rb and Cb. With Rb at 8 kilohm the recovery took about
17 ns and the bias check failed on a 0.12% drift. Rb is now 4 kilohm (0.07 dB
of output), and the RF benches measure from 95.9 to 100 ns, 35 ns after the
envelope starts, because a run ending at 80 ns still drifted 0.106% at
-6.5 dBm (compress, tt).

Equal drain-gate peaks need a gate share outside its range
----------------------------------------------------------

M3 and M4 reach the same peak at ff_cold only with k near 0.29 (Cb about
1.3 pF), and that setting takes M3 to 1.45 V at ff, 105 C, 1.89 V. M4's body
effect keeps d3 about 0.5 V below g_cas at M3's gate trough, and the gate swing
at 3 dB compression is only 0.21 to 0.25 V. Cb is 1.7 pF, which evens the
worst peak out over the two fast corners instead.

Start-up slower than aimed
--------------------------

The bias gates settle in 27 to 39 ns over the corners against an aim of 25 ns
at typical. About 8.8 pC (Cdc and the vb_drv bypass, Cblk and the gates) must
come through the 0.5 mA reference, which takes about 18 ns, and g_ps then
follows through Riso_ps and its load (about 4.7 ns). S11 needs the 9 pF of
input capacitance, so it stays. The 100 ns limit holds with margin.

Off-state stress at the hot fast crossing
-----------------------------------------

With en low, Rbleed (20 kilohm) holds d3 at 1.41 V at tt and 1.49 V at
ff_cold, but at ff, 105 C, 1.89 V it reaches about 1.58 V, because the wide M4
needs only 0.3 to 0.4 V gate-source at 100 uA. A smaller Rbleed barely helps
(5 kilohm gives 1.53 V). This stays open, since it needs g_cas held lower when
the amplifier is disabled.

Weak second-harmonic trap
-------------------------

The trap reaches only about 27 ohm at 4.88 GHz because the 5 nH coil has a Q
near 6 there, so H2 is -23 to -25.5 dBc. It is reported, not bound.

ngspice traps met
-----------------

Vectors made with ``let`` after an ``op`` land in the op plot and vanish after
the next analysis, so the sweep decks make theirs after ``setplot const``.
``meas sp ... when`` crashed ngspice 45 after an ``.sp`` run, so the
S-parameter figures are computed in the post script.
