moiety-stack 2.4 GHz power amplifier
====================================

moiety-stack is the transmit power amplifier of a Bluetooth SoC in IHP
SG13G2. It delivers at least 9 dBm at 3 dB compression into 50 ohm across the
2.402 to 2.48 GHz band, from the 1.8 V rail, on thin-oxide sg13_lv
transistors only. A plain cascode driver with a resistive input match drives,
through a tuned interstage, a self-biased cascode power stage. The stage's
cascode gate takes its DC level from its own drain through Rb and is held to
ground by Cb, so it follows an in-phase share of the drain swing and the two
stacked devices split the drain-gate stress ("A 2.4-GHz 0.18-um CMOS
Self-Biased Cascode Power Amplifier", Section II). An L-match with a
second-harmonic trap presents about 72 ohm to the stage. A current mirror from
a 0.5 mA reference biases both common-source gates, and the enable input
grounds them. A second bias mode, the sliding bias, lowers the
power stage's bias at small drive and raises it part of the way back as the
drive rises, for a higher PAE below full power (see "Sliding bias").

.. image:: pa_sweep.png
   :alt: Output power, gain and PAE against available input power at every corner

Ports
-----

You instantiate ``pa_top`` (cells/pa_top.spice), which contains pa_input,
pa_bias, pa_slide, the drawn core pa_core, the interstage coils and
pa_outmatch.

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Type
     - Function
   * - rf_in
     - RF input
     - 2.44 GHz drive from a 50 ohm source, AC-coupled inside pa_input.
   * - rf_out
     - RF output
     - Into a 50 ohm load, AC-coupled inside pa_outmatch.
   * - en
     - digital input
     - Enable on the vdd_core domain. High (vdd_core) turns the amplifier
       on, low (vss) grounds both common-source gates and the cascode-gate
       pull.
   * - iref
     - current input
     - 0.5 mA into the pin, from a source on vdd. The pin sits at about
       1.26 V (1.37 V at ss_cold), so the source needs about 0.3 V of
       headroom from a 1.71 V rail. pa_bias holds 2 pF to vss on the pin
       (see "Reference-pin RF"). With slide high, pa_slide also draws about
       5 uA of the reference from the pin into its replica, and none with
       slide low.
   * - slide
     - digital input
     - Sliding bias on the vdd_core domain. High (vdd_core) selects the
       sliding bias, low (vss) the constant bias of every figure in
       "Electrical characteristics".
   * - vdd
     - supply
     - 1.8 V rail of both stages and the output match.
   * - vdd_core
     - supply
     - Logic rail of the enable inverter and of pa_slide.
   * - vss
     - ground
     - Common ground and substrate.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Minimum
     - Typical
     - Maximum
   * - vdd
     - 1.71 V
     - 1.8 V
     - 1.89 V
   * - vdd_core
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - iref
     -
     - 0.5 mA
     -
   * - Junction temperature
     - -40 C
     -
     - 105 C
   * - Carrier frequency
     - 2.402 GHz
     - 2.44 GHz
     - 2.48 GHz
   * - Source and load impedance
     -
     - 50 ohm
     -

iref and vdd_core must come from the same power domain. The enable
pulldowns take their gate drive from the inverter on vdd_core, so with
vdd_core absent they release, and the amplifier biases on as soon as iref
flows.

The coils (Lload 2.25 nH, Lis 2.7 nH, Lfeed 3 nH and Ltrap 5 nH) are not in
the drawn core. Every figure below was simulated with lumped coils of Q = 10
at 2.44 GHz, and your coils must reach that Q. Rlis (about 1 kilohm across
Lis) must stay with them, because K falls below 1 near 6 GHz without it when
the coil's loss is in series.

After en rises, every bias gate settles within 1% in at most 58 ns (57.5 ns
at ss_hot, startup bench of the whole run of commit 4d68e59, extracted
core). Start the RF drive after that.

Electrical characteristics
--------------------------

Every figure in this table comes from the whole run of commit 4d68e59
(``signoff run signoff/pa.toml``), in which pa_core is simulated from its
extracted layout (capacitance only) and pa_bias, pa_slide, pa_input,
pa_outmatch and the coils from their netlists, with slide low. signoff labels
its rows "met on the schematic" because those cells are simulated from their
netlists. The model rows come from the Rapp model that the model bench of the
same run fitted at that corner. The corners are tt (1.8 V, 27 C), ss_hot
(1.71 V, 105 C, wcs passives), ss_cold (1.71 V, -40 C, wcs), ff_cold (1.89 V,
-40 C, bcs) and ff_hot (1.89 V, 105 C, bcs), with vdd_core at 1.2, 1.08 and
1.32 V.

The constant-mode RF benches (compress, model, stress and overdrive) start
from the en-high operating point, ramp the drive in from 2 ns and measure the
last 10 cycles of a window that ends 40 ns after the drive starts. The
function bench alone steps en at 2 ns and drives from 60 ns, because its row
reads the output after the enable step. The RF transients integrate
trapezoidally with a largest step of 4 ps (doc/notes.rst, "Largest step of the
RF transients").

The run met all 30 rows of its spec check, which include every limit in this
table, and caught all 4 planted faults. It ended in SIGNOFF FAIL only because
signoff/pending still listed the sliding mismatch row, which the run met at
8.13% (see "Sliding bias"). The next commit took that row off the list.

.. list-table::
   :header-rows: 1
   :widths: 31 12 9 9 9 9 9 12

   * - Parameter
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
     - Source
   * - Output power at 3 dB compression (dBm)
     - at least 9
     - 11.40
     - 10.94
     - 11.52
     - 11.55
     - 11.02
     - extracted
   * - Available input at 3 dB compression (dBm)
     -
     - -6.95
     - -4.77
     - -7.91
     - -7.71
     - -5.06
     - extracted
   * - Output power at 1 dB compression (dBm)
     -
     - 8.29
     - 8.05
     - 8.83
     - 8.18
     - 7.42
     - extracted
   * - Small-signal gain at 2.44 GHz (dB)
     - at least 16
     - 21.36
     - 18.72
     - 22.43
     - 22.26
     - 19.08
     - extracted
   * - S11, 2.402 to 2.48 GHz, worst (dB)
     - at most -7
     - -10.23
     - -10.66
     - -10.64
     - -9.45
     - -9.49
     - extracted
   * - S22 at 2.44 GHz (dB)
     -
     - -7.32
     - -6.67
     - -6.68
     - -8.70
     - -8.82
     - extracted
   * - PAE at 3 dB compression (%)
     - at least 15
     - 23.8
     - 23.3
     - 26.7
     - 22.9
     - 19.9
     - extracted
   * - Supply current at 3 dB compression (mA)
     - at most 40 (tt)
     - 32.3
     - 30.9
     - 31.3
     - 33.3
     - 33.4
     - extracted
   * - Peak drain-gate voltage at 3 dB compression (V)
     - at most 1.5
     - 1.261
     - 1.351
     - 1.373
     - 1.334
     - 1.339
     - extracted
   * - AM-PM up to 1 dB compression (deg)
     - at most 10 (tt, stretch)
     - 4.66
     - 3.45
     - 3.87
     - 5.57
     - 5.20
     - extracted
   * - Second harmonic at 3 dB compression (dBc)
     -
     - -25.4
     - -25.4
     - -24.9
     - -24.0
     - -24.6
     - extracted
   * - Lowest Rollett K, 0.1 to 10 GHz
     - above 1
     - 1419
     - 1742
     - 1471
     - 1342
     - 1488
     - extracted
   * - Enable to every bias gate within 1% (ns)
     - at most 100
     - 47.2
     - 57.5
     - 53.8
     - 39.6
     - 41.9
     - extracted
   * - Output from a -10 dBm drive after the enable step (dBm)
     - at least 3
     - 9.72
     - 7.80
     - 10.50
     - 10.31
     - 7.91
     - extracted
   * - Model output power at 1 dB compression (dBm)
     -
     - 8.30
     - 8.02
     - 8.84
     - 8.31
     - 7.57
     - model
   * - Model minus transistors at 1 dB compression (dB)
     - within 0.5
     - +0.016
     - -0.032
     - +0.011
     - +0.135
     - +0.151
     - model, extracted

The output power at 1 dB compression is the transistors' own, interpolated
between the model bench's two runs 0.3 dB apart that bracket it. Over 20
mismatch samples at tt (fixed seeds), the lowest small-signal gain is
21.09 dB. PAE at tt misses the specification's stretch aim of 30%.

.. image:: pa_sparam.png
   :alt: S11 and S21 against frequency at every corner

Sliding bias
------------

Set slide high when you transmit below full power. pa_slide then steers part
of the power stage's reference to ground, so the amplifier starts from a bias
floor at small drive, and a detector on g_drv hands part of the reference
back as the drive rises. At 5 dBm of output the supply current falls from
31.6 mA to 18.8 mA and the PAE rises from 5.56% to 9.20% at tt. The gain is
lower by a fixed step, and it stays flat within 0.36 dB up to the mode's own
1 dB point. Keep slide low for the highest output, for the figures of
"Electrical characteristics" and whenever you need the full gain.

The steering sink Msink (4.65 um) sits at ref_ps beside the power stage's
2.74 um reference diode, in series with the switch Msink_sw, and takes its gate
from ref_ps through Rth (107 kilohm). With no detector current its gate sits
at ref_ps, and it steers part of the reference to ground (the sink current in
the table below). The detector Mdet (1 um by 1 um, in weak inversion) sees
g_drv through the 30 fF Cs and draws its current from sink_g through Rth. Its
mean current rises with the drive, pulls sink_g down and hands the current
back to the diode. Mdet_ref, a copy of Mdet without drive made of four fingers
of its geometry, draws four times its quiet current, and the 4:1 mirror Mq_in
and Mq_out returns a quarter of that into sink_g. Only the rectified excess
therefore pulls on the sink. Mdet and Mdet_ref are biased from the replica
Mrep, whose current is drawn from the iref pin through Rrep (192 kilohm,
rhigh) and the 1 um switch Mrep_sw, whose gate is slide_on. With slide high
the replica takes about 5 uA of the 0.5 mA reference. With slide low the
switch is open, and with en low the pin is grounded, so it then takes none
(cells/pa_slide.spice).

The figures below come from the slide, slide_step, slide_function and
sparam_slide benches of the same run, and the mismatch row from its
slide_mismatch bench at ff_hot (extracted core). The slide bench sweeps 15
levels. The figures judge the sliding rows of ``signoff/pa.toml``.

.. list-table::
   :header-rows: 1
   :widths: 34 12 9 9 9 9 9

   * - Parameter
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Small-signal gain, constant bias (dB)
     -
     - 21.35
     - 18.71
     - 22.42
     - 22.25
     - 19.08
   * - Small-signal gain, sliding bias (dB)
     -
     - 17.42
     - 15.47
     - 18.90
     - 17.92
     - 15.05
   * - Gain step (dB)
     -
     - 3.93
     - 3.24
     - 3.52
     - 4.33
     - 4.03
   * - PAE at 5 dBm output, constant bias (%)
     -
     - 5.56
     - 6.07
     - 6.12
     - 5.13
     - 5.03
   * - PAE at 5 dBm output, sliding bias (%)
     - at least 8
     - 9.20
     - 9.71
     - 9.84
     - 8.70
     - 8.40
   * - PAE at 5 dBm output, sliding bias, mean less three sigma over 10
       mismatch samples (%)
     - at least 8
     -
     -
     -
     -
     - 8.13
   * - Supply current at 5 dBm output, constant bias (mA)
     -
     - 31.6
     - 30.2
     - 30.2
     - 32.6
     - 33.0
   * - Supply current at 5 dBm output, sliding bias (mA)
     -
     - 18.8
     - 18.6
     - 18.6
     - 19.0
     - 19.4
   * - Gain above its small-signal value, up to its own 1 dB point (dB)
     - at most 0.5
     - 0.22
     - 0.06
     - 0.36
     - 0.32
     - 0.06
   * - Output at its own 1 dB compression (dBm)
     - at least 10
     - 11.41
     - 10.16
     - 11.75
     - 11.97
     - 10.30
   * - Peak drain-gate voltage up to its own 1 dB input (V)
     - at most 1.5
     - 1.252
     - 1.294
     - 1.346
     - 1.411
     - 1.493
   * - Output at its own 3 dB compression (dBm)
     -
     - 12.54
     - 11.89
     - 12.66
     - 12.77
     - 12.06
   * - Peak drain-gate voltage at its own 3 dB point (V)
     -
     - 1.39
     - 1.32
     - 1.39
     - 1.57
     - 1.71
   * - Bias settling after a 10 dB input step (ns)
     - at most 100
     - 11.0
     - 13.5
     - 14.7
     - 9.5
     - 8.5
   * - Peak drain-gate voltage while slide toggles or en falls (V)
     - at most 1.5
     - 1.291
     - 1.390
     - 1.427
     - 1.374
     - 1.466
   * - S11, 2.402 to 2.48 GHz, worst (dB)
     - at most -7
     - -10.22
     - -10.65
     - -10.64
     - -9.43
     - -9.47
   * - Sink current at small drive (uA)
     -
     - 176
     - 171
     - 169
     - 182
     - 181
   * - Lowest Rollett K, 0.1 to 10 GHz
     - above 1
     - 1907
     - 2219
     - 1968
     - 1856
     - 1973
   * - Rise of g_ps from small signal to the drive for 10 dBm at the
       small-signal gain (%)
     - at least 3
     - 5.27
     - 5.70
     - 6.17
     - 5.95
     - 4.54
   * - Highest g_drv or g_ps over every run, over its slide-low level
     - at most 1.01
     - 0.991
     - 0.989
     - 0.996
     - 0.991
     - 0.976
   * - g_ps at full drive over its slide-low level
     -
     - 0.886
     - 0.891
     - 0.926
     - 0.888
     - 0.841
   * - g_drv at full drive over its slide-low level
     -
     - 0.980
     - 0.980
     - 0.988
     - 0.980
     - 0.968

The power stage's gate falls by 117 to 139 mV at the floor and the driver's
by 17 to 26 mV. The detector never raises either gate above its constant
level, and it does not restore the constant bias at full drive either. The
full-drive rows come from slide_step's upper drive, which is placed near the
constant mode's 3 dB input (-6.95 dBm at tt). There g_ps with slide high sits
at 0.841 to 0.926 of its slide-low level and g_drv at 0.968 to 0.988. The
sliding mode therefore runs a lower bias than the constant mode at the same
drive, and its compression, stress and largest safe input are its own (see
"Largest safe input").

The sliding PAE at 5 dBm holds its 8% at every corner and over mismatch.
Over 10 fixed-seed mismatch samples at ff_hot it runs from 8.27 to 8.59%,
with a mean of 8.45% and a standard deviation of 0.105%. The mean less three
sigma is 8.13% against the project's bound of at least 8%, a margin of only
0.13 points. Over the same samples the g_ps floor spreads over 554 to 562 mV
and the sink current over 176 to 188 uA.

You can toggle slide while the amplifier transmits. The bias follows a 10 dB
step of the drive within 15 ns (14.67 ns at ss_cold), far inside a 1 us
symbol, so the static models of both modes hold for modulated drive
(runs/edr.md). The sliding mode's own 3 dB point lies past its safe input at
ff_cold and ff_hot, so with slide high keep the available input at or below
-3.7 dBm (see "Largest safe input"). With slide low the sink and the detector
draw under 0.04 uA, and the vdd_core rail carries 1.5 nA at tt and at most
0.14 uA (ff_hot). With slide high the vdd_core rail carries 2.9 uA at tt and
up to 5.7 uA at ff_hot (slide bench operating points), and the replica takes
about 5 uA from the iref pin.

.. image:: slide_modes.png
   :alt: Gain and PAE against output power in both modes at tt and ff_hot

Reference-pin RF
----------------

pa_bias filters its reference nodes with two 2 pF cmim capacitors to vss.
Cps sits at ref_ps, where it meets the 2 kilohm Riso_ps with 33 ohm at
2.44 GHz and keeps the swing of g_ps off the power stage's diode and the
sliding sink. Cref sits at the iref pin, against each 1.9 kilohm split arm,
and keeps the residue of both stages off the reference line of the SoC. Two
project rows bound the peak-to-peak RF on the iref pin at 10 mV. One covers
every compression level and the 3 dB run of the compress bench with slide
low, the other every level of the slide bench with slide high up to the
sliding mode's own 1 dB input. The figures come from the compress and slide
benches of the whole run (extracted core). The top level is the highest
level of each bench's sweep, and the gate shifts are taken from the
operating point of the mode.

.. list-table::
   :header-rows: 1
   :widths: 34 10 11 11 11 11 12

   * - Parameter
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - RF on iref, every compression level and the 3 dB run (mV)
     - at most 10
     - 1.13
     - 1.08
     - 0.73
     - 1.46
     - 2.03
   * - RF on iref, slide high, up to its own 1 dB input (mV)
     - at most 10
     - 1.13
     - 0.92
     - 0.72
     - 1.60
     - 1.85
   * - Compress top level, available input (dBm)
     -
     - -4.84
     - -2.67
     - -5.78
     - -5.58
     - -2.96
   * - RF there on ref_ps / ref_drv / sink_g (mV)
     -
     - 9.0 / 76 / 5.9
     - 8.3 / 86 / 8.0
     - 7.6 / 59 / 5.0
     - 9.9 / 80 / 5.5
     - 10.8 / 110 / 10.6
   * - Shift there of g_drv / g_ps / g_cas (%)
     -
     - -0.13 / -0.02 / -0.05
     - -0.11 / -0.02 / -0.07
     - -0.07 / -0.01 / -0.09
     - -0.18 / -0.03 / -0.02
     - -0.28 / -0.06 / -0.02
   * - Slide top level, available input (dBm)
     -
     - -0.81
     - -0.09
     - -2.19
     - -1.49
     - 0.88
   * - RF there on iref / ref_ps / ref_drv / sink_g (mV)
     -
     - 1.83 / 13.7 / 121 / 33.4
     - 1.58 / 10.6 / 116 / 31.8
     - 1.26 / 10.8 / 89 / 28.1
     - 2.34 / 15.8 / 129 / 36.5
     - 3.18 / 16.4 / 172 / 42.0
   * - Shift there of g_drv / g_ps / g_cas (%)
     -
     - +1.81 / +16.5 / -0.49
     - +1.80 / +15.3 / -0.51
     - +1.66 / +15.5 / -0.60
     - +1.81 / +17.1 / -0.44
     - +1.40 / +14.4 / -0.34

ref_drv keeps 59 to 172 mV, because it sits behind 100 ohm from vb_drv and
a capacitor of practical size cannot filter it. Cref keeps that off the pin.
With slide low every gate stays within 0.3% of its operating point at the
top level. With slide high the rise of g_ps is the detector's intended
action. The two filters add about 4.7 pC of start-up charge, which is why
the enable settling reaches 57.5 ns at ss_hot (doc/notes.rst, "RF on the
reference nets").

Off state
---------

With en low, the pulldowns ground g_drv, g_ps and iref, and pa_bias grounds
cas_off, so Rpd pulls the cascode gate to 2/3 vdd. The grounded pin also
leaves pa_slide's replica without current. The reference current still flows
into the pulldown, so switch it off with the amplifier if you need the lowest
standby current. The figures come from the startup bench of the same run
(extracted core), with slide low.

.. list-table::
   :header-rows: 1
   :widths: 40 12 9 9 9 9 12

   * - With en low
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Largest of g_drv and g_ps (mV)
     - at most 50
     - 4.3
     - 7.6
     - 5.5
     - 3.0
     - 4.9
   * - Largest device voltage (V)
     - at most 1.5
     - 1.29
     - 1.19
     - 1.20
     - 1.37
     - 1.35
   * - Supply current, less iref (uA)
     -
     - 210
     - 179
     - 161
     - 250
     - 289

Largest safe input
------------------

Past its 3 dB point the stage keeps raising its drain-gate peaks. ``make
overdrive`` (runs/overdrive.md) drove the amplifier of this build from -8 to
+6 dBm of available input in 2 dB steps at every corner, once with slide low
(overdrive bench) and once with slide high (overdrive_slide bench), with
pa_core extracted and the other cells from their netlists. It found the level
at which any sg13_lv device first reaches 1.5 V drain-gate, interpolated
between the two levels that bracket it. Each cell gives that input in dBm and,
in parentheses, the device that reaches 1.5 V first.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Mode
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Slide low
     - 0.35 (M3)
     - above 6 (none)
     - 2.63 (Mpd_ps)
     - -3.37 (M3)
     - -2.53 (M3)
   * - Slide high
     - 0.30 (M3)
     - above 6 (none)
     - 2.81 (Mpd_ps)
     - -3.36 (M3)
     - -3.63 (M3)

With slide low keep the available input at or below -3.4 dBm, which is about
4.3 dB above the 3 dB input at ff_cold. With slide high keep it at or below
-3.7 dBm, because ff_hot reaches the limit at -3.63 dBm. There the sliding
bias stays below the constant one at the same drive, M3 peaks higher
(1.477 V against 1.402 V at -4 dBm), and the limit comes 1.10 dB earlier than
with slide low. At the other corners the two modes lie within 0.2 dB of each
other. If you toggle slide while you transmit, -3.7 dBm covers both modes.
Note that at ff_hot the sliding mode's own 1 dB input (-3.74 dBm, slide bench
of the whole run) lies only 0.11 dB below the safe input.

With slide low, past the safe input, the mirror diode rectifies the RF that
reaches iref, and g_drv sits 1.0 to 2.7% from its en-high level from +2 dBm
at ff_cold, +4 dBm at ff_hot and +6 dBm at tt and ss_cold. Those levels fail
the bias check and are not used. With slide high the gates follow the drive
by design, so the overdrive_slide bench checks only their drift.

Drain-source voltage
--------------------

d_ps peaks near vdd plus the drain swing, so the two stacked devices cannot
both stay within the kit's 1.5 V drain-source rating at 3 dB compression. The
specification binds drain-gate voltage and a two-device stack, so this is a
stated limitation. The peaks come from the compress bench of the same run
(extracted core).

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - At 3 dB compression
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - M3 peak drain-source (V)
     - 1.60
     - 1.46
     - 1.40
     - 1.75
     - 1.81
   * - M4 peak drain-source (V)
     - 1.78
     - 1.68
     - 1.83
     - 1.86
     - 1.70
   * - Largest excess over 1.5 V (V)
     - 0.28
     - 0.18
     - 0.33
     - 0.36
     - 0.31

Modulated drive
---------------

``make edr`` (runs/edr.md) drives the fitted model with pi/4-DQPSK at
1 Msymbol/s, root-raised-cosine roll-off 0.4 and a 15-bit PRBS, and sweeps
the average available input in 1 dB steps. The table gives the highest level
at which the adjacent-channel power and the RMS DEVM meet their limits, at tt
and at ss_hot, the corner with the lowest output power. These figures come
from the model, fitted to the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - Limit
     - tt
     - ss_hot
   * - Average available input (dBm)
     -
     - -7
     - -4
   * - Average output power (dBm)
     -
     - 11.10
     - 10.97
   * - Adjacent-channel power at 2 MHz, 1 MHz band (dBm)
     - at most -20
     - -25.04
     - -23.96
   * - Adjacent-channel power at 3 MHz, 1 MHz band (dBm)
     - at most -40
     - -42.61
     - -41.21
   * - RMS DEVM (%)
     - at most 20
     - 7.76
     - 8.75

One dB more input misses the 3 MHz limit at both corners, while DEVM stays
under 10%. Because that limit is an absolute power, the 3 MHz adjacent
channel sets how hard you can drive the amplifier with EDR packets.

With slide high the same drive meets every limit up to -5 dBm of average
input at tt (11.09 dBm out, 5.7% RMS DEVM) and -2 dBm at ss_hot and at
ff_hot, and the average PAE at the highest passing level is 27.5% against
21.9% with constant bias (tt, model). At 5 dBm of average output it is 9.2%
against 5.5%. The sliding model carries the turn-back term of the
behavioural model below, and both modes' fits were accepted (``make edr`` on
this build, runs/edr.md).

.. image:: edr_spectrum.png
   :alt: EDR output spectrum at tt with the adjacent-channel limits

Behavioural model
-----------------

moiety/rapp.py holds the model. Its output amplitude and phase shift against
the input amplitude A (the incident wave's peak voltage in 50 ohm) are

.. math::

   A_{out} = \frac{g A}{\left(1 + (g A / v_{sat})^{2p}\right)^{1/(2p)}},
   \qquad \phi = \frac{\alpha A^2}{1 + \beta A^2}

The model bench of ``signoff/pa.toml`` fits it at each corner to its own
eight-level sweep of the whole PA and refuses a fit that misses any level by
more than 0.25 dB or 2 deg. The fitted parameters of the same run are below
(model, fitted to the extracted core, constant bias).

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Parameter
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Gain 20 log10(g) (dB)
     - 21.39
     - 18.74
     - 22.47
     - 22.29
     - 19.10
   * - Saturated output v_sat (dBm)
     - 13.45
     - 12.87
     - 13.18
     - 13.68
     - 13.47
   * - Smoothness p
     - 1.200
     - 1.244
     - 1.331
     - 1.169
     - 1.101
   * - alpha (rad/V^2)
     - -32.6
     - -12.9
     - -27.0
     - -44.7
     - -22.4
   * - beta (1/V^2)
     - 213
     - 104
     - 198
     - 225
     - 126
   * - Largest power error over the sweep (dB)
     - 0.069
     - 0.042
     - 0.046
     - 0.080
     - 0.057
   * - Largest phase error over the sweep (deg)
     - 1.34
     - 0.92
     - 1.27
     - 1.55
     - 1.19

With slide high the phase falls by 5.7 to 9.5 deg and then, from near the
mode's own 1 dB point, turns back by up to 4.0 deg within the sweep (slide
bench of the same run). The monotonic curve above cannot follow that.
``make edr`` therefore fits the sliding model, with the same code and the
same acceptance, to the phase curve

.. math::

   \phi = \frac{\alpha A^2}{1 + \beta A^2 + \gamma A^4}

which is the curve above when gamma is zero. For a positive gamma the phase
turns back at A^2 = 1/sqrt(gamma) and returns toward zero far above the
sweep, so it never exceeds alpha / (beta + 2 sqrt(gamma)). Fitted to the
slide bench's sweep (15 levels, extracted core), the two curves miss the
phase by these amounts:

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Sliding bias, largest error over the sweep
     - tt
     - ff_hot
   * - Power (dB)
     - 0.128
     - 0.083
   * - Phase, two-parameter curve (deg)
     - 2.68
     - 2.02
   * - Phase, with gamma (deg)
     - 1.00
     - 0.75
   * - alpha (rad/V^2) / gamma (1/V^4)
     - -9.62 / 1162
     - -5.68 / 358

In both fits beta went to zero (runs/edr.md, model, fitted to the extracted
core).

Layout
------

.. image:: pa_core_layout.png
   :alt: pa_core layout

pa_core (112 by 62 um) contains the driver, M3 and M4 side by side, Rb, Cb,
Rbleed, Rpd, Cis, Cblk and Rdamp. The stage's drain, M3's source and the
ground strap run on TopMetal1 and TopMetal2. ``signoff run
signoff/pa_core.toml`` checks it with DRC, LVS and extraction. The plots in
this document are made by ``make plots`` (doc/plots.py) from the whole run of
commit 4d68e59, runs/edr.md and the drawn GDS.

Limitations
-----------

- M3 and M4 exceed the kit's 1.5 V drain-source rating at 3 dB compression
  by up to 0.36 V (M4, ff_cold).
- The coils are lumped models of Q = 10 at 2.44 GHz, outside the drawn core.
  With their loss in series the lowest K is 61 (ss_cold, runs/crossings.md).
- The second-harmonic trap gives only -24 to -25 dBc, because the 5 nH coil
  has a Q near 6 at 4.88 GHz.
- The model has no memory. Its constant-bias AM-PM curve is monotonic,
  while the amplifier's phase turns back by up to 1.7 deg (tt) past 2 dB of
  compression. The sliding model follows its turn-back of up to 4 deg
  through gamma, and outside the sweep either curve is an extrapolation.
- pa_top contains no pads or ESD devices.
- With slide high four rows are met with little margin: the PAE at 5 dBm
  over mismatch at ff_hot (8.13% against 8%, mean less three sigma of 10
  samples), the drain-gate peak up to the own 1 dB input (1.493 V at
  ff_hot), the own 1 dB output (10.16 dBm at ss_hot) and the gain expansion
  (0.36 dB at ss_cold).
- With slide high the bias stays below the constant level at full drive, and
  the largest safe input at ff_hot is 1.10 dB lower than with slide low.
- The iref pin sits at up to 1.37 V (ss_cold), because the reference is split
  through two 1.9 kilohm arms for the sliding bias.
