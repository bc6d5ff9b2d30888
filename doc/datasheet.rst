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
grounds them.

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
     - 0.5 mA into the pin, from a source on vdd. The mirror diode sits on
       this pin at about 0.78 V.
   * - vdd
     - supply
     - 1.8 V rail of both stages and the output match.
   * - vdd_core
     - supply
     - Logic rail of the enable inverter.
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

After en rises, every bias gate settles within 1% in at most 40 ns (startup
bench of the whole run below, extracted core). Start
the RF drive after that.

Electrical characteristics
--------------------------

Every figure in this table comes from one ``signoff run signoff/pa.toml``, in
which pa_core is simulated from its extracted layout (capacitance only) and
pa_bias, pa_input, pa_outmatch and the coils from their netlists. The model
rows come from the Rapp model that the model bench of the same run fitted at
that corner. The corners are tt (1.8 V, 27 C), ss_hot (1.71 V, 105 C, wcs
passives), ss_cold (1.71 V, -40 C, wcs), ff_cold (1.89 V, -40 C, bcs) and
ff_hot (1.89 V, 105 C, bcs), with vdd_core at 1.2, 1.08 and 1.32 V.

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
     - 11.41
     - 10.95
     - 11.52
     - 11.54
     - 11.03
     - extracted
   * - Available input at 3 dB compression (dBm)
     -
     - -6.97
     - -4.82
     - -7.87
     - -7.74
     - -5.18
     - extracted
   * - Output power at 1 dB compression (dBm)
     -
     - 8.28
     - 8.05
     - 8.81
     - 8.17
     - 7.41
     - extracted
   * - Small-signal gain at 2.44 GHz (dB)
     - at least 16
     - 21.40
     - 18.80
     - 22.42
     - 22.28
     - 19.21
     - extracted
   * - S11, 2.402 to 2.48 GHz, worst (dB)
     - at most -7
     - -10.38
     - -10.77
     - -10.77
     - -9.62
     - -9.64
     - extracted
   * - S22 at 2.44 GHz (dB)
     -
     - -7.30
     - -6.66
     - -6.66
     - -8.66
     - -8.81
     - extracted
   * - PAE at 3 dB compression (%)
     - at least 15
     - 23.8
     - 23.2
     - 26.8
     - 22.9
     - 19.8
     - extracted
   * - Supply current at 3 dB compression (mA)
     - at most 40 (tt)
     - 32.4
     - 31.1
     - 31.1
     - 33.2
     - 33.6
     - extracted
   * - Peak drain-gate voltage at 3 dB compression (V)
     - at most 1.5
     - 1.263
     - 1.173
     - 1.243
     - 1.332
     - 1.336
     - extracted
   * - AM-PM up to 1 dB compression (deg)
     - at most 10 (tt, stretch)
     - 4.65
     - 3.42
     - 3.85
     - 5.54
     - 5.18
     - extracted
   * - Second harmonic at 3 dB compression (dBc)
     -
     - -25.2
     - -25.0
     - -24.8
     - -24.0
     - -24.5
     - extracted
   * - Lowest Rollett K, 0.1 to 10 GHz
     - above 1
     - 370
     - 600
     - 409
     - 263
     - 356
     - extracted
   * - Enable to every bias gate within 1% (ns)
     - at most 100
     - 33.7
     - 39.5
     - 39.0
     - 28.4
     - 28.6
     - extracted
   * - Output from a -10 dBm drive after the enable step (dBm)
     - at least 3
     - 9.73
     - 7.85
     - 10.48
     - 10.32
     - 8.00
     - extracted
   * - Model output power at 1 dB compression (dBm)
     -
     - 8.28
     - 8.02
     - 8.79
     - 8.21
     - 7.44
     - model
   * - Model minus transistors at 1 dB compression (dB)
     - within 0.5
     - +0.005
     - -0.029
     - -0.028
     - +0.045
     - +0.028
     - model, extracted

The output power at 1 dB compression is the transistors' own, interpolated
between the model bench's two runs 0.3 dB apart that bracket it. Over 20
mismatch samples at tt (fixed seeds), the lowest small-signal gain is
21.11 dB. PAE at tt misses the specification's stretch aim of 30%.

.. image:: pa_sparam.png
   :alt: S11 and S21 against frequency at every corner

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
     - 8.5
     - 13.5
     - 10.1
     - 6.6
     - 9.5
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
overdrive`` (runs/overdrive.md, extracted core) drove the amplifier from -8 to
+6 dBm of available input and found the level at which any sg13_lv device
first reaches 1.5 V drain-gate.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Corner
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Largest safe available input (dBm)
     - 0.27
     - above 6
     - 2.60
     - -3.39
     - -2.60
   * - Device that reaches 1.5 V first
     - M3
     - none
     - Mpd_ps
     - M3
     - M3

Keep the available input at or below -3.4 dBm, which is about 4.3 dB above
the 3 dB input at ff_cold. Above about +4 dBm the mirror diode rectifies the
RF that reaches iref and the bias gates sit 1 to 2% low.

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
     - 1.69
     - 1.83
     - 1.86
     - 1.71
   * - Largest excess over 1.5 V (V)
     - 0.28
     - 0.19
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
     - 10.99
   * - Adjacent-channel power at 2 MHz, 1 MHz band (dBm)
     - at most -20
     - -25.04
     - -23.83
   * - Adjacent-channel power at 3 MHz, 1 MHz band (dBm)
     - at most -40
     - -42.53
     - -40.95
   * - RMS DEVM (%)
     - at most 20
     - 7.74
     - 8.83

One dB more input misses the 3 MHz limit at both corners, while DEVM stays
under 10%. Because that limit is an absolute power, the 3 MHz adjacent
channel sets how hard you can drive the amplifier with EDR packets.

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
(model, fitted to the extracted core).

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
     - 21.40
     - 18.80
     - 22.42
     - 22.29
     - 19.22
   * - Saturated output v_sat (dBm)
     - 13.48
     - 12.87
     - 13.22
     - 13.79
     - 13.62
   * - Smoothness p
     - 1.193
     - 1.245
     - 1.316
     - 1.141
     - 1.070
   * - alpha (rad/V^2)
     - -34.6
     - -12.4
     - -31.1
     - -52.3
     - -27.4
   * - beta (1/V^2)
     - 222
     - 95
     - 237
     - 272
     - 155
   * - Largest power error over the sweep (dB)
     - 0.053
     - 0.044
     - 0.062
     - 0.045
     - 0.033
   * - Largest phase error over the sweep (deg)
     - 1.37
     - 0.88
     - 1.32
     - 1.46
     - 1.09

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
  With their loss in series the lowest K is 29 (runs/crossings.md).
- The second-harmonic trap gives only -24 to -25 dBc, because the 5 nH coil
  has a Q near 6 at 4.88 GHz.
- The model has no memory, and its AM-PM curve is monotonic, while the
  amplifier's phase turns back by about 1.5 deg past 2 dB of compression.
- pa_top contains no pads or ESD devices.
- At three corner crossings outside CI (ff with wcs passives, hot and cold,
  and ff at 105 C and 1.71 V) the compression sweep leaves less than one
  1.5 dB step below the 1 dB point. Both points stay bracketed there and
  every row of the specification is met (runs/crossings.md).
