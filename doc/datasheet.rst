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
power stage's bias at small drive and raises it again as the drive rises, for
a higher PAE below full power (see "Sliding bias").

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
       1.25 V (1.39 V at ss_cold), so the source needs about 0.3 V of
       headroom from a 1.71 V rail.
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

After en rises, every bias gate settles within 1% in at most 49 ns (startup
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
     - 11.37
     - 10.92
     - 11.49
     - 11.51
     - 10.99
     - extracted
   * - Available input at 3 dB compression (dBm)
     -
     - -7.02
     - -4.83
     - -7.96
     - -7.78
     - -5.14
     - extracted
   * - Output power at 1 dB compression (dBm)
     -
     - 8.24
     - 8.02
     - 8.79
     - 8.13
     - 7.37
     - extracted
   * - Small-signal gain at 2.44 GHz (dB)
     - at least 16
     - 21.41
     - 18.77
     - 22.48
     - 22.30
     - 19.13
     - extracted
   * - S11, 2.402 to 2.48 GHz, worst (dB)
     - at most -7
     - -10.24
     - -10.67
     - -10.65
     - -9.46
     - -9.50
     - extracted
   * - S22 at 2.44 GHz (dB)
     -
     - -7.33
     - -6.68
     - -6.70
     - -8.71
     - -8.83
     - extracted
   * - PAE at 3 dB compression (%)
     - at least 15
     - 23.7
     - 23.2
     - 26.6
     - 22.8
     - 19.9
     - extracted
   * - Supply current at 3 dB compression (mA)
     - at most 40 (tt)
     - 32.2
     - 30.8
     - 31.1
     - 33.1
     - 33.2
     - extracted
   * - Peak drain-gate voltage at 3 dB compression (V)
     - at most 1.5
     - 1.276
     - 1.372
     - 1.389
     - 1.328
     - 1.339
     - extracted
   * - AM-PM up to 1 dB compression (deg)
     - at most 10 (tt, stretch)
     - 4.59
     - 3.40
     - 3.81
     - 5.48
     - 5.13
     - extracted
   * - Second harmonic at 3 dB compression (dBc)
     -
     - -25.3
     - -25.2
     - -24.7
     - -24.0
     - -24.6
     - extracted
   * - Lowest Rollett K, 0.1 to 10 GHz
     - above 1
     - 2395
     - 2638
     - 2294
     - 2445
     - 2725
     - extracted
   * - Enable to every bias gate within 1% (ns)
     - at most 100
     - 39.4
     - 48.3
     - 44.8
     - 33.0
     - 35.1
     - extracted
   * - Output from a -10 dBm drive after the enable step (dBm)
     - at least 3
     - 9.73
     - 7.82
     - 10.50
     - 10.32
     - 7.94
     - extracted
   * - Model output power at 1 dB compression (dBm)
     -
     - 8.25
     - 7.98
     - 8.80
     - 8.25
     - 7.51
     - model
   * - Model minus transistors at 1 dB compression (dB)
     - within 0.5
     - +0.009
     - -0.036
     - +0.008
     - +0.121
     - +0.142
     - model, extracted

The output power at 1 dB compression is the transistors' own, interpolated
between the model bench's two runs 0.3 dB apart that bracket it. Over 20
mismatch samples at tt (fixed seeds), the lowest small-signal gain is
21.10 dB. PAE at tt misses the specification's stretch aim of 30%.

.. image:: pa_sparam.png
   :alt: S11 and S21 against frequency at every corner

Sliding bias
------------

Set slide high when you transmit below full power. pa_slide then steers part
of the power stage's reference to ground, so the amplifier starts from a bias
floor at small drive, and a detector on g_drv hands the reference back as the
drive rises. At 5 dBm of output the supply current falls from about 31 mA to
about 20 mA and the PAE rises from about 5.5% to about 8.8% at tt. The gain
is lower by a fixed step, and it stays flat within 0.4 dB up to the mode's
own 1 dB point. Keep slide low for the highest output, for the figures of
"Electrical characteristics" and whenever you need the full gain.

The figures below come from the slide, slide_step, slide_function and
sparam_slide benches of the same run (extracted core), which judge the
sliding rows of ``signoff/pa.toml`` at every corner.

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
     - 21.39
     - 18.75
     - 22.45
     - 22.30
     - 19.13
   * - Small-signal gain, sliding bias (dB)
     -
     - 17.88
     - 15.90
     - 19.34
     - 18.30
     - 15.43
   * - Gain step (dB)
     -
     - 3.51
     - 2.85
     - 3.11
     - 4.00
     - 3.70
   * - PAE at 5 dBm output, constant bias (%)
     -
     - 5.56
     - 6.08
     - 6.12
     - 5.14
     - 5.03
   * - PAE at 5 dBm output, sliding bias (%)
     - at least 8
     - 8.79
     - 9.29
     - 9.40
     - 8.35
     - 8.11
   * - Supply current at 5 dBm output, constant bias (mA)
     -
     - 31.5
     - 30.2
     - 30.2
     - 32.5
     - 33.0
   * - Supply current at 5 dBm output, sliding bias (mA)
     -
     - 19.7
     - 19.5
     - 19.5
     - 19.8
     - 20.1
   * - Gain above its small-signal value, up to its own 1 dB point (dB)
     - at most 0.5
     - 0.24
     - 0.06
     - 0.35
     - 0.40
     - 0.07
   * - Output at its own 1 dB compression (dBm)
     - at least 10
     - 11.46
     - 10.20
     - 11.68
     - 12.08
     - 10.53
   * - Peak drain-gate voltage up to its own 1 dB input (V)
     - at most 1.5
     - 1.260
     - 1.333
     - 1.375
     - 1.390
     - 1.481
   * - Output at its own 3 dB compression (dBm)
     -
     - 12.55
     - 11.91
     - 12.61
     - 12.79
     - 12.14
   * - Peak drain-gate voltage at its own 3 dB point (V)
     -
     - 1.40
     - 1.37
     - 1.40
     - 1.55
     - 1.69
   * - Bias settling after a 10 dB input step (ns)
     - at most 100
     - 11.9
     - 14.4
     - 16.9
     - 10.3
     - 8.9
   * - Peak drain-gate voltage while slide toggles or en falls (V)
     - at most 1.5
     - 1.276
     - 1.373
     - 1.389
     - 1.355
     - 1.476
   * - S11, 2.402 to 2.48 GHz, worst (dB)
     - at most -7
     - -10.23
     - -10.66
     - -10.65
     - -9.45
     - -9.49
   * - Sink current at small drive (uA)
     -
     - 169
     - 163
     - 160
     - 177
     - 177

The power stage's gate falls by 110 to 130 mV at the floor and the driver's
by 15 to 23 mV. The detector never raises either gate above its constant
level: the highest sliding bias over every run is 0.998 of the constant
level or lower. Full drive therefore gives the constant bias, and both modes
share the figures above full bias, such as the overdrive behaviour.

You can toggle slide while the amplifier transmits. The bias follows a 10 dB
step of the drive within 17 ns, far inside a 1 us symbol, so the static
models of both modes hold for modulated drive (runs/edr.md). The sliding
mode's own 3 dB point lies past the safe input at the fast corners, so with
slide high keep the available input at or below -3.6 dBm, where M3 reaches
1.5 V drain-gate at ff_hot (slide bench, extracted core). With slide low the
block draws under 0.04 uA, and with slide high its replica draws about 5 uA
from vdd_core, also while en is low, so set slide low with en to save it.

.. image:: slide_modes.png
   :alt: Gain and PAE against output power in both modes at tt and ff_hot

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

The table was recorded with slide low. ``make overdrive`` now runs the same
levels with slide high as well (overdrive_slide bench), starting each level
from the slide-high operating point and checking only the drift of the bias
gates, which follow the drive in that mode. At tt, on the split reference,
the safe input came out at 0.17 dBm with slide high and 0.18 dBm with slide
low, both limited by M3. The other corners have not been run with slide
high yet.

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
     - 1.77
     - 1.68
     - 1.83
     - 1.85
     - 1.70
   * - Largest excess over 1.5 V (V)
     - 0.27
     - 0.18
     - 0.33
     - 0.35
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

With slide high the same drive meets every limit up to -4 dBm of average
input at tt (11.72 dBm out, 8.1% RMS DEVM) and -1 dBm at ss_hot and ff_hot,
and the average PAE at the highest passing level is 29.0% against 22.0% with
constant bias (tt, model). At 5 dBm of average output it is 8.8% against
5.5%. These sliding figures come from a two-parameter fit that moiety/rapp.py
refused, because it missed the phase of the sweep by more than 2 deg
(runs/edr.md). The sliding model now carries the turn-back term of the
behavioural model below, and ``make edr`` has not been rerun with it. With
that curve a single -4 dBm drive at tt gives -37.3 dBm at 3 MHz, against
-40.6 dBm from the refused fit, so expect the highest passing level to fall
when the record is remade.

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
     - 21.43
     - 18.77
     - 22.50
     - 22.34
     - 19.15
   * - Saturated output v_sat (dBm)
     - 13.44
     - 12.87
     - 13.17
     - 13.68
     - 13.47
   * - Smoothness p
     - 1.194
     - 1.239
     - 1.325
     - 1.161
     - 1.095
   * - alpha (rad/V^2)
     - -32.5
     - -12.8
     - -26.9
     - -44.8
     - -22.5
   * - beta (1/V^2)
     - 214
     - 104
     - 198
     - 227
     - 127
   * - Largest power error over the sweep (dB)
     - 0.070
     - 0.043
     - 0.047
     - 0.081
     - 0.058
   * - Largest phase error over the sweep (deg)
     - 1.34
     - 0.90
     - 1.26
     - 1.54
     - 1.19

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
  by up to 0.35 V (M4, ff_cold).
- The coils are lumped models of Q = 10 at 2.44 GHz, outside the drawn core.
  With their loss in series the lowest K is 29 (runs/crossings.md).
- The second-harmonic trap gives only -24 to -25 dBc, because the 5 nH coil
  has a Q near 6 at 4.88 GHz.
- The model has no memory. Its constant-bias AM-PM curve is monotonic,
  while the amplifier's phase turns back by about 1.5 deg past 2 dB of
  compression. The sliding model follows its turn-back of about 3 deg
  through gamma, and outside the sweep either curve is an extrapolation.
- pa_top contains no pads or ESD devices.
- With slide high the PAE at 5 dBm (8.11% at ff_hot), the drain-gate peak at
  the own 1 dB point (1.481 V at ff_hot) and the own 1 dB output (10.20 dBm
  at ss_hot) meet their rows with little margin.
- The iref pin sits at up to 1.39 V (ss_cold), because the reference is split
  through two 1.9 kilohm arms for the sliding bias.
