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
pa_bias, the drawn core pa_core, the interstage coils and pa_outmatch.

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
       (see "Reference-pin RF").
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
at ss_hot, startup bench of the whole run below, extracted core). Start the
RF drive after that.

Electrical characteristics
--------------------------

Every figure in this table comes from one ``signoff run signoff/pa.toml``, in
which pa_core is simulated from its extracted layout (capacitance only) and
pa_bias, pa_slide, pa_input, pa_outmatch and the coils from their netlists,
with slide low. The model
rows come from the Rapp model that the model bench of the same run fitted at
that corner. The corners are tt (1.8 V, 27 C), ss_hot (1.71 V, 105 C, wcs
passives), ss_cold (1.71 V, -40 C, wcs), ff_cold (1.89 V, -40 C, bcs) and
ff_hot (1.89 V, 105 C, bcs), with vdd_core at 1.2, 1.08 and 1.32 V. Every
row of this table is met. The run ended in SIGNOFF OPEN, because one sliding
row is unmet over mismatch (see "Sliding bias").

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
     - 11.51
     - 11.54
     - 11.02
     - extracted
   * - Available input at 3 dB compression (dBm)
     -
     - -6.94
     - -4.75
     - -7.89
     - -7.71
     - -5.06
     - extracted
   * - Output power at 1 dB compression (dBm)
     -
     - 8.28
     - 8.04
     - 8.82
     - 8.17
     - 7.41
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
     - 23.2
     - 26.7
     - 22.8
     - 19.9
     - extracted
   * - Supply current at 3 dB compression (mA)
     - at most 40 (tt)
     - 32.4
     - 30.9
     - 31.3
     - 33.3
     - 33.4
     - extracted
   * - Peak drain-gate voltage at 3 dB compression (V)
     - at most 1.5
     - 1.262
     - 1.351
     - 1.373
     - 1.333
     - 1.339
     - extracted
   * - AM-PM up to 1 dB compression (deg)
     - at most 10 (tt, stretch)
     - 4.63
     - 3.42
     - 3.84
     - 5.54
     - 5.18
     - extracted
   * - Second harmonic at 3 dB compression (dBc)
     -
     - -25.2
     - -25.1
     - -24.6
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
     - 41.8
     - extracted
   * - Output from a -10 dBm drive after the enable step (dBm)
     - at least 3
     - 9.71
     - 7.78
     - 10.49
     - 10.31
     - 7.91
     - extracted
   * - Model output power at 1 dB compression (dBm)
     -
     - 8.29
     - 8.01
     - 8.83
     - 8.30
     - 7.56
     - model
   * - Model minus transistors at 1 dB compression (dB)
     - within 0.5
     - +0.013
     - -0.035
     - +0.009
     - +0.130
     - +0.149
     - model, extracted

The output power at 1 dB compression is the transistors' own, interpolated
between the model bench's two runs 0.3 dB apart that bracket it. Over 20
mismatch samples at tt (fixed seeds), the lowest small-signal gain is
21.13 dB. PAE at tt misses the specification's stretch aim of 30%.

.. image:: pa_sparam.png
   :alt: S11 and S21 against frequency at every corner

Sliding bias
------------

Set slide high when you transmit below full power. pa_slide then steers part
of the power stage's reference to ground, so the amplifier starts from a bias
floor at small drive, and a detector on g_drv hands part of the reference
back as the drive rises. At 5 dBm of output the supply current falls from
31.6 mA to 19.8 mA and the PAE rises from 5.55% to 8.76% at tt. The gain is
lower by a fixed step, and it stays flat within 0.44 dB up to the mode's own
1 dB point. Keep slide low for the highest output, for the figures of
"Electrical characteristics" and whenever you need the full gain.

The figures below come from the slide, slide_step, slide_function and
sparam_slide benches of the same run, and the mismatch row from its
slide_mismatch bench at ff_hot (extracted core). They judge the sliding rows
of ``signoff/pa.toml``.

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
     - 21.34
     - 18.70
     - 22.41
     - 22.25
     - 19.08
   * - Small-signal gain, sliding bias (dB)
     -
     - 17.81
     - 15.83
     - 19.28
     - 18.23
     - 15.36
   * - Gain step (dB)
     -
     - 3.53
     - 2.87
     - 3.13
     - 4.02
     - 3.72
   * - PAE at 5 dBm output, constant bias (%)
     -
     - 5.55
     - 6.07
     - 6.12
     - 5.13
     - 5.03
   * - PAE at 5 dBm output, sliding bias (%)
     - at least 8
     - 8.76
     - 9.26
     - 9.37
     - 8.32
     - 8.08
   * - PAE at 5 dBm output, sliding bias, mean less three sigma over 10
       mismatch samples (%)
     - at least 8
     -
     -
     -
     -
     - 7.73 (missed)
   * - Supply current at 5 dBm output, constant bias (mA)
     -
     - 31.6
     - 30.2
     - 30.2
     - 32.6
     - 33.0
   * - Supply current at 5 dBm output, sliding bias (mA)
     -
     - 19.8
     - 19.5
     - 19.6
     - 19.9
     - 20.2
   * - Gain above its small-signal value, up to its own 1 dB point (dB)
     - at most 0.5
     - 0.27
     - 0.08
     - 0.37
     - 0.44
     - 0.09
   * - Output at its own 1 dB compression (dBm)
     - at least 10
     - 11.55
     - 10.30
     - 11.75
     - 12.14
     - 10.71
   * - Peak drain-gate voltage up to its own 1 dB input (V)
     - at most 1.5
     - 1.264
     - 1.310
     - 1.357
     - 1.391
     - 1.490
   * - Output at its own 3 dB compression (dBm)
     -
     - 12.60
     - 11.95
     - 12.64
     - 12.83
     - 12.19
   * - Peak drain-gate voltage at its own 3 dB point (V)
     -
     - 1.41
     - 1.34
     - 1.39
     - 1.55
     - 1.69
   * - Bias settling after a 10 dB input step (ns)
     - at most 100
     - 13.3
     - 16.1
     - 18.4
     - 11.5
     - 10.2
   * - Peak drain-gate voltage while slide toggles or en falls (V)
     - at most 1.5
     - 1.277
     - 1.370
     - 1.400
     - 1.355
     - 1.453
   * - S11, 2.402 to 2.48 GHz, worst (dB)
     - at most -7
     - -10.22
     - -10.65
     - -10.64
     - -9.43
     - -9.47
   * - Sink current at small drive (uA)
     -
     - 169
     - 163
     - 160
     - 177
     - 177
   * - Lowest Rollett K, 0.1 to 10 GHz
     - above 1
     - 1849
     - 2157
     - 1906
     - 1810
     - 1927
   * - g_ps at full drive over its slide-low level
     -
     - 0.911
     - 0.915
     - 0.946
     - 0.913
     - 0.866
   * - g_drv at full drive over its slide-low level
     -
     - 0.986
     - 0.985
     - 0.992
     - 0.986
     - 0.975

The power stage's gate falls by 108 to 131 mV at the floor and the driver's
by 15 to 23 mV. The detector never raises either gate above its constant
level, and the highest sliding bias over every run is 0.998 of that level
(ss_cold). Nor does it restore the constant bias at full drive. The
full-drive rows come from slide_step's upper drive, which is placed near the
constant mode's 3 dB input (-6.94 dBm at tt). There g_ps with slide high sits
at 0.866 to 0.946 of its slide-low level and g_drv at 0.975 to 0.992. The
sliding mode therefore runs a lower bias than the constant mode at the same
drive, and its compression, stress and largest safe input are its own (see
"Largest safe input").

The sliding PAE at 5 dBm holds its 8% at every corner, but not over
mismatch. Over 10 fixed-seed mismatch samples at ff_hot it averages 8.09%
with a standard deviation of 0.12%, two samples fall below 8% (the lowest at
7.90%), and the mean less three sigma is 7.73% against the project's bound of
at least 8%. signoff reports the row as open from signoff/pending, so
``signoff run signoff/pa.toml`` ends in SIGNOFF OPEN and the amplifier is not
signed off. Budget for less than 8% at ff_hot if you rely on the sliding
mode's efficiency.

You can toggle slide while the amplifier transmits. The bias follows a 10 dB
step of the drive within 19 ns (18.35 ns at ss_cold), far inside a 1 us
symbol, so the static models of both modes hold for modulated drive
(runs/edr.md). The sliding mode's own 3 dB point lies past its safe input at
ff_cold and ff_hot, so with slide high keep the available input at or below
-3.5 dBm (see "Largest safe input"). With slide low the block draws under
0.04 uA. With slide high it draws 5.6 uA from vdd_core at tt and up to
11.2 uA at ff_hot (slide bench), also while en is low, so set slide low with
en to save it.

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
     - 1.12
     - 0.75
     - 1.46
     - 2.03
   * - RF on iref, slide high, up to its own 1 dB input (mV)
     - at most 10
     - 1.13
     - 0.90
     - 0.79
     - 1.62
     - 1.87
   * - Compress top level, available input (dBm)
     -
     - -4.83
     - -2.66
     - -5.76
     - -5.58
     - -2.96
   * - RF there on ref_ps / ref_drv / sink_g (mV)
     -
     - 9.0 / 76 / 5.8
     - 8.3 / 86 / 7.9
     - 7.6 / 59 / 5.0
     - 9.9 / 80 / 5.5
     - 10.8 / 110 / 10.5
   * - Shift there of g_drv / g_ps / g_cas (%)
     -
     - -0.13 / -0.02 / -0.06
     - -0.12 / -0.03 / -0.09
     - -0.07 / -0.01 / -0.10
     - -0.18 / -0.03 / -0.03
     - -0.28 / -0.07 / -0.02
   * - Slide top level, available input (dBm)
     -
     - -1.27
     - -0.49
     - -2.92
     - -1.73
     - 0.48
   * - RF there on iref / ref_ps / ref_drv / sink_g (mV)
     -
     - 1.78 / 13.1 / 115 / 31.3
     - 1.58 / 10.2 / 111 / 28.8
     - 1.18 / 10.1 / 82 / 22.5
     - 2.29 / 15.2 / 125 / 36.9
     - 3.03 / 15.8 / 164 / 42.0
   * - Shift there of g_drv / g_ps / g_cas (%)
     -
     - +1.88 / +16.7 / -0.50
     - +1.88 / +15.7 / -0.52
     - +1.56 / +14.3 / -0.58
     - +1.93 / +17.8 / -0.45
     - +1.84 / +16.8 / -0.37

ref_drv keeps 59 to 164 mV, because it sits behind 100 ohm from vb_drv and
a capacitor of practical size cannot filter it. Cref keeps that off the pin.
With slide low every gate stays within 0.3% of its operating point at the
top level. With slide high the rise of g_ps is the detector's intended
action. The two filters add about 4.7 pC of start-up charge, which is why
the enable settling reaches 57.5 ns at ss_hot (doc/notes.rst, "RF on the
reference nets").

Off state
---------

With en low, the pulldowns ground g_drv, g_ps and iref, and pa_bias grounds
cas_off, so Rpd pulls the cascode gate to 2/3 vdd. The reference current
still flows into the pulldown, so switch it off with the amplifier if you
need the lowest standby current. The figures come from the startup bench of
the same run (extracted core).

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
     - 2.71 (Mpd_ps)
     - -3.38 (M3)
     - -2.53 (M3)
   * - Slide high
     - 0.34 (M3)
     - above 6 (none)
     - 2.74 (Mpd_ps)
     - -3.18 (M3)
     - -3.47 (M3)

With slide low keep the available input at or below -3.4 dBm, which is about
4.3 dB above the 3 dB input at ff_cold. With slide high keep it at or below
-3.5 dBm, which ff_hot sets. There the sliding bias stays below the constant
one at the same drive, M3 peaks higher (1.469 V against 1.402 V at -4 dBm),
and the limit comes 0.94 dB earlier than with slide low. At the other corners
the two modes lie within 0.2 dB of each other. If you toggle slide while you
transmit, -3.5 dBm covers both modes. Note that at ff_hot the sliding mode's
own 1 dB input (-3.65 dBm, slide bench) lies only 0.18 dB below that limit.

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
     - 11.09
     - 10.96
   * - Adjacent-channel power at 2 MHz, 1 MHz band (dBm)
     - at most -20
     - -25.07
     - -24.00
   * - Adjacent-channel power at 3 MHz, 1 MHz band (dBm)
     - at most -40
     - -42.66
     - -41.28
   * - RMS DEVM (%)
     - at most 20
     - 7.74
     - 8.71

One dB more input misses the 3 MHz limit at both corners, while DEVM stays
under 10%. Because that limit is an absolute power, the 3 MHz adjacent
channel sets how hard you can drive the amplifier with EDR packets.

With slide high the same drive meets every limit up to -6 dBm of average
input at tt (10.83 dBm out, 4.8% RMS DEVM), -2 dBm at ss_hot and -3 dBm at
ff_hot, and the average PAE at the highest passing level is 25.3% against
21.8% with constant bias (tt, model). At 5 dBm of average output it is 8.7%
against 5.5%. The sliding model carries the turn-back term of the
behavioural model below, and both modes' fits were accepted (``make edr`` on
the filtered build, runs/edr.md).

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

With slide high the phase falls by about 8 deg and turns back by about
3 deg past the mode's own 3 dB point, which the monotonic curve above
cannot follow. ``make edr`` therefore fits the sliding model, with the same
code and the same acceptance, to the phase curve

.. math::

   \phi = \frac{\alpha A^2}{1 + \beta A^2 + \gamma A^4}

which is the curve above when gamma is zero. For a positive gamma the phase
turns back at A^2 = 1/sqrt(gamma) and returns toward zero far above the
sweep, so it never exceeds alpha / (beta + 2 sqrt(gamma)). Fitted to the
slide bench's sweep (14 levels, extracted core), the two curves miss the
phase by these amounts:

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Sliding bias, largest error over the sweep
     - tt
     - ff_hot
   * - Power (dB)
     - 0.135
     - 0.077
   * - Phase, two-parameter curve (deg)
     - 2.45
     - 2.05
   * - Phase, with gamma (deg)
     - 0.96
     - 0.73
   * - alpha (rad/V^2) / gamma (1/V^4)
     - -10.9 / 1418
     - -6.46 / 436

In both fits beta went to zero.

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
     - 21.38
     - 18.72
     - 22.45
     - 22.29
     - 19.10
   * - Saturated output v_sat (dBm)
     - 13.46
     - 12.88
     - 13.19
     - 13.69
     - 13.48
   * - Smoothness p
     - 1.197
     - 1.241
     - 1.328
     - 1.166
     - 1.099
   * - alpha (rad/V^2)
     - -32.6
     - -12.8
     - -26.9
     - -44.7
     - -22.4
   * - beta (1/V^2)
     - 216
     - 105
     - 200
     - 228
     - 127
   * - Largest power error over the sweep (dB)
     - 0.070
     - 0.043
     - 0.047
     - 0.081
     - 0.058
   * - Largest phase error over the sweep (deg)
     - 1.35
     - 0.91
     - 1.27
     - 1.56
     - 1.20

Layout
------

.. image:: pa_core_layout.png
   :alt: pa_core layout

pa_core (112 by 62 um) contains the driver, M3 and M4 side by side, Rb, Cb,
Rbleed, Rpd, Cis, Cblk and Rdamp. The stage's drain, M3's source and the
ground strap run on TopMetal1 and TopMetal2. ``signoff run
signoff/pa_core.toml`` checks it with DRC, LVS and extraction. The plots in
this document are made by ``make plots`` (doc/plots.py) from the whole run,
runs/edr.md and the drawn GDS.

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
  compression. The sliding model follows its turn-back of about 3 deg
  through gamma, and outside the sweep either curve is an extrapolation.
- pa_top contains no pads or ESD devices.
- With slide high the PAE at 5 dBm misses the project's 8% over mismatch
  at ff_hot (7.73%, mean less three sigma of 10 samples). The nominal PAE at
  5 dBm (8.08% at ff_hot), the drain-gate peak up to the own 1 dB input
  (1.490 V at ff_hot), the gain expansion (0.44 dB at ff_cold) and the own
  1 dB output (10.30 dBm at ss_hot) meet their rows with little margin.
- With slide high the bias stays below the constant level at full drive, and
  the largest safe input at ff_hot is 0.94 dB lower than with slide low.
- The iref pin sits at up to 1.37 V (ss_cold), because the reference is split
  through two 1.9 kilohm arms for the sliding bias.
