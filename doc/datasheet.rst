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

You instantiate ``pa_top`` (cells/pa_top.spice), which contains the four
drawn blocks pa_input, pa_bias, pa_slide and pa_core, the interstage coils and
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
   * - step1, step2, step3
     - digital inputs
     - Power step, thermometer-coded on the vdd_core domain. Each high pin
       adds one slice of the power stage (see "Power steps"). All three high
       is the full step, the default of every other figure.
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

Every figure assumes an ideal vss that is also the return of the rf_in drive
and of the load, and vdd decoupled to vss at the amplifier. Return the drive
to this vss, as an on-chip driver does. A drive returned to board ground
through a bond-wire ground was seen oscillating with no input.

iref and vdd_core must come from the same power domain. The enable
pulldowns take their gate drive from the inverter on vdd_core, so with
vdd_core absent they release, and the amplifier biases on as soon as iref
flows.

The coils (Lload 2.25 nH, Lis 2.7 nH, Lfeed 3 nH and Ltrap 5 nH) are not among
the drawn blocks. Every figure below was simulated with lumped coils of Q = 10
at 2.44 GHz, and your coils must reach that Q. Rlis (about 1 kilohm across
Lis) must stay with them, because K falls below 1 near 6 GHz without it when
the coil's loss is in series.

After en rises, every bias gate settles within 1% in at most 58 ns (57.9 ns
at ss_hot, startup bench of the whole run of commit 611c9ef, every drawn
block extracted). Start the RF drive after that.

Electrical characteristics
--------------------------

Every figure in this table comes from the whole run of commit 611c9ef
(``signoff run signoff/pa.toml``), in which every drawn block (pa_core,
pa_bias, pa_slide and pa_input) is simulated from its extracted layout
(capacitance only) and pa_outmatch and the coils from their netlists, with
slide low. signoff still labels its rows "met on the schematic", because
pa_outmatch, the coils and the stress bench's conventional stage are simulated
from their netlists. The model's 1 dB output and its agreement with the
transistors are given for this build in "Behavioural model". The corners
are tt (1.8 V, 27 C),
ss_hot (1.71 V, 105 C, wcs passives), ss_cold (1.71 V, -40 C, wcs), ff_cold
(1.89 V, -40 C, bcs) and ff_hot (1.89 V, 105 C, bcs), with vdd_core at 1.2,
1.08 and 1.32 V.

The constant-mode RF benches (compress, model, stress and overdrive) start
from the en-high operating point, ramp the drive in from 2 ns and measure the
last 10 cycles of a window that ends 40 ns after the drive starts. The
function bench alone steps en at 2 ns and drives from 60 ns, because its row
reads the output after the enable step. The RF transients integrate
trapezoidally with a largest step of 4 ps (doc/notes.rst, "Largest step of the
RF transients").

The run met all 30 rows of its spec check, which include every limit in this
table, caught all 4 planted faults and ended in SIGNOFF PASS. How each row
moved when the three blocks beside the core were drawn is given in "What
changed with extraction".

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
     - 11.55
     - 11.02
     - extracted
   * - Available input at 3 dB compression (dBm)
     -
     - -6.90
     - -4.72
     - -7.86
     - -7.66
     - -5.00
     - extracted
   * - Output power at 1 dB compression (dBm)
     -
     - 8.29
     - 8.05
     - 8.82
     - 8.18
     - 7.42
     - extracted
   * - Small-signal gain at 2.44 GHz (dB)
     - at least 16
     - 21.31
     - 18.67
     - 22.39
     - 22.21
     - 19.03
     - extracted
   * - S11, 2.402 to 2.48 GHz, worst (dB)
     - at most -7
     - -9.79
     - -10.20
     - -10.19
     - -9.05
     - -9.09
     - extracted
   * - S22 at 2.44 GHz (dB)
     -
     - -7.32
     - -6.67
     - -6.69
     - -8.70
     - -8.82
     - extracted
   * - PAE at 3 dB compression (%)
     - at least 15
     - 23.8
     - 23.2
     - 26.7
     - 22.9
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
     - 1.261
     - 1.351
     - 1.373
     - 1.334
     - 1.340
     - extracted
   * - AM-PM up to 1 dB compression (deg)
     - at most 10 (tt, stretch)
     - 4.66
     - 3.44
     - 3.87
     - 5.56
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
     - 1423
     - 1747
     - 1476
     - 1346
     - 1492
     - extracted
   * - Enable to every bias gate within 1% (ns)
     - at most 100
     - 47.5
     - 57.9
     - 54.1
     - 39.9
     - 42.1
     - extracted
   * - Output from a -10 dBm drive after the enable step (dBm)
     - at least 3
     - 9.69
     - 7.76
     - 10.47
     - 10.28
     - 7.88
     - extracted

The output power at 1 dB compression is the transistors' own, interpolated
between the model bench's two runs 0.3 dB apart that bracket it. Over 20
mismatch samples at tt (fixed seeds), the lowest small-signal gain is
20.98 dB. PAE at tt misses the specification's stretch aim of 30%.

.. image:: pa_sparam.png
   :alt: S11 and S21 against frequency at every corner

Sliding bias
------------

Set slide high when you transmit below full power. A sink in pa_bias then
steers part of the power stage's reference to ground, so the amplifier starts
from a bias floor at small drive, and a detector in pa_slide, driven from
g_drv, hands part of the reference back as the drive rises. At 5 dBm of output
the supply current falls from 31.6 mA to 18.8 mA and the PAE rises from 5.56%
to 9.22% at tt. The gain is lower by a fixed step, and it stays flat within
0.34 dB up to the mode's own 1 dB point. Keep slide low for the highest
output, for the figures of "Electrical characteristics" and whenever you need
the full gain.

The steering sink Msink (4.9 um) and its switch Msink_sw are placed in
pa_bias, in the reference row between the two 2.74 um diodes, with Msink's
drain on ref_ps (cells/pa_bias.spice). pa_slide drives the sink's gate sink_g
and the switch's gate slide_on into pa_bias (cells/pa_slide.spice). sink_g is
taken from ref_ps through Rth (107 kilohm) in pa_slide. With no detector
current the sink's gate sits at ref_ps, and the sink steers part of the
reference to ground, which sets the floor.

The detector Mdet (1 um by 1 um, in weak inversion) sees g_drv through Cs and
draws its current from sink_g through Rth. Its mean current rises with the
drive, pulls sink_g down and hands the current back to the diode. Cs is a
4.8 um cmim of about 34 fF with det_g on its top plate, so the bottom plate's
load falls on g_drv rather than on det_g. It was 4.5 um (30 fF) in the netlist
run, and grew because det_g's extracted wiring divides the coupled drive,
which cost the sliding mode's own 1 dB output at ss_hot.

Mdet_ref, a copy of Mdet without drive made of four fingers of its geometry,
draws four times its quiet current, and the 4:1 mirror Mq_in and Mq_out
returns a quarter of that into sink_g. Only the rectified excess therefore
pulls on the sink. Mdet and Mdet_ref are biased from the replica Mrep, whose
current is drawn from the iref pin through Rrep (192 kilohm) and the 1 um
switch Mrep_sw, whose gate is slide_on. Rsub (192 kilohm from slide_on) and
the 4:3 mirror Msub_d and Msub_o take from the replica a current that rises
with vdd_core, so the detector is weakest at the fast corners, where M3's
drain-gate peak binds, and strongest at the slow ones, where the sliding 1 dB
output binds. Rth, Rrep, Rsub and Rdb are each one rhigh PCell with one
bend. With slide high the replica takes about 5 uA of the
0.5 mA reference. With slide low the switch is open, and with en low the pin
is grounded, so it then takes none (cells/pa_slide.spice).

The figures below come from the slide, slide_step, slide_function and
sparam_slide benches of the whole run of commit 611c9ef, and the mismatch row
from its slide_mismatch bench at ff_hot, with every drawn block extracted. The
slide bench sweeps 15 levels. The figures judge the sliding rows of
``signoff/pa.toml``.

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
     - 21.30
     - 18.66
     - 22.38
     - 22.20
     - 19.03
   * - Small-signal gain, sliding bias (dB)
     -
     - 17.37
     - 15.43
     - 18.86
     - 17.87
     - 14.99
   * - Gain step (dB)
     -
     - 3.93
     - 3.24
     - 3.52
     - 4.34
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
     - 9.22
     - 9.73
     - 9.87
     - 8.73
     - 8.41
   * - PAE at 5 dBm output, sliding bias, mean less three sigma over 10
       mismatch samples (%)
     - at least 8
     -
     -
     -
     -
     - 8.03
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
     - 18.5
     - 18.6
     - 18.9
     - 19.4
   * - Gain above its small-signal value, up to its own 1 dB point (dB)
     - at most 0.5
     - 0.20
     - 0.04
     - 0.34
     - 0.30
     - 0.06
   * - Output at its own 1 dB compression (dBm)
     - at least 10
     - 11.35
     - 10.07
     - 11.69
     - 11.91
     - 10.22
   * - Peak drain-gate voltage up to its own 1 dB input (V)
     - at most 1.5
     - 1.259
     - 1.292
     - 1.344
     - 1.409
     - 1.489
   * - Output at its own 3 dB compression (dBm)
     -
     - 12.52
     - 11.86
     - 12.65
     - 12.75
     - 12.04
   * - Peak drain-gate voltage at its own 3 dB point (V)
     -
     - 1.39
     - 1.32
     - 1.39
     - 1.57
     - 1.71
   * - Bias settling after a 10 dB input step (ns)
     - at most 100
     - 11.2
     - 13.9
     - 15.2
     - 9.7
     - 8.6
   * - Peak drain-gate voltage while slide toggles or en falls (V)
     - at most 1.5
     - 1.287
     - 1.385
     - 1.420
     - 1.371
     - 1.470
   * - S11, 2.402 to 2.48 GHz, worst (dB)
     - at most -7
     - -9.78
     - -10.19
     - -10.18
     - -9.04
     - -9.07
   * - Sink gate sink_g at the slide-high operating point (V)
     -
     - 0.655
     - 0.679
     - 0.730
     - 0.633
     - 0.573
   * - Drop across Rth there, ref_ps less sink_g (mV)
     -
     - -5.6
     - 0.0
     - +3.4
     - -11.8
     - -14.1
   * - Lowest Rollett K, 0.1 to 10 GHz
     - above 1
     - 1912
     - 2225
     - 1974
     - 1862
     - 1979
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
     - 0.988
     - 0.996
     - 0.990
     - 0.975
   * - g_ps at full drive over its slide-low level
     -
     - 0.884
     - 0.888
     - 0.924
     - 0.886
     - 0.840
   * - g_drv at full drive over its slide-low level
     -
     - 0.980
     - 0.979
     - 0.988
     - 0.980
     - 0.967

The power stage's gate falls by 117 to 139 mV at the floor and the driver's
by 17 to 26 mV. The detector never raises either gate above its constant
level, and it does not restore the constant bias at full drive either. The
full-drive rows come from slide_step's upper drive, which is placed near the
constant mode's 3 dB input (-6.90 dBm at tt). There g_ps with slide high sits
at 0.840 to 0.924 of its slide-low level and g_drv at 0.967 to 0.988. The
sliding mode therefore runs a lower bias than the constant mode at the same
drive, and its compression, stress and largest safe input are its own (see
"Largest safe input").

The sink's gate rows are taken at the slide-high operating point, before any
drive. The drop across Rth there is what is left of the quiet-current
cancellation, so sink_g sits within 15 mV of ref_ps at every corner. A
negative drop means that Mq_out returns slightly more than Mdet's quiet
current.

The sliding PAE at 5 dBm holds its 8% at every corner and over mismatch, but
the mismatch margin is thin. Over 10 fixed-seed mismatch samples at ff_hot
it runs from 8.12 to 8.58%, with a mean of 8.40% and a standard deviation of
0.123%. The mean less three sigma is 8.03% against the project's bound of at
least 8%, a margin of only 0.03 points. Over the same samples the g_ps floor
spreads over 555 to 567 mV, sink_g over 567 to 583 mV and the drop across
Rth over -23.2 to -8.9 mV. Ten samples estimate sigma
loosely. Thirty fixed-seed samples of the same bench on the same cells
(``signoff sim signoff/pa.toml slide_mismatch --corner ff_hot --samples
30``) give 8.06 to 8.70%, a sigma of 0.148% and a mean less three sigma of
7.92%, so expect a yield near, not above, the three-sigma point of the row.

You can toggle slide while the amplifier transmits. The bias follows a 10 dB
step of the drive within 16 ns (15.2 ns at ss_cold), far inside a 1 us symbol,
so the static models of both modes hold for modulated drive. The sliding
mode's own 3 dB point is printed, not judged, and no largest safe input is
given for this build in either mode (see "Largest safe input"). With slide
low Msink_sw is open, sink_g sits at ref_ps (the drop across Rth stays under
0.4 mV), and the vdd_core rail carries 1.5 nA at tt and
at most 0.14 uA (ff_hot). With slide high the vdd_core rail carries 2.9 uA at
tt and up to 5.7 uA at ff_hot (slide bench operating points), and the replica
takes about 5 uA from the iref pin.

.. image:: slide_modes.png
   :alt: Gain and PAE against output power in both modes at tt and ff_hot

Power steps
-----------

At 11 dBm the amplifier is a power class 1 transmitter for BR/EDR, for which
the Bluetooth Core Specification (Vol 2, Part A, Section 3, "Transmitter
characteristics") requires power control in monotonic steps of 2 to 8 dB down
to below +4 dBm. The power stage's M3 is split into a base slice and three
slices that share d3, M4, Rb, Cb, Rbleed and Rpd, and the step pins select
the slices, so that every step draws the current of its own output.

.. list-table::
   :header-rows: 1
   :widths: 10 10 10 10 12 48

   * - Step
     - step3
     - step2
     - step1
     - M3 fingers
     - Also
   * - 3 (full)
     - high
     - high
     - high
     - 48
     - The default. Every other section describes this step.
   * - 2
     - low
     - high
     - high
     - 24
     - g_cas held near 0.85 vdd through Rlow
   * - 1
     - low
     - low
     - high
     - 16
     - g_cas held, driver halved
   * - 0
     - low
     - low
     - low
     - 8
     - g_cas held, driver halved

Drive the pins as a thermometer code on the vdd_core domain. Other codes are
not characterized. In pa_bias each slice has its own Riso and a selector.
A transmission gate passes ref_ps to the slice's Riso when its pin is high,
with Csel at the junction as an RF ground. When the pin is low, a switch
grounds the slice's gate, and its weak inverter slews the switch over about
4 ns so that the slice's current does not stop at once. Below the full step
pa_bias grounds cas_low, so Rlow holds the cascode gate lower and d3 falls,
which lowers the off slices' drain-gate voltage. At the two lowest steps a
switched diode finger (Mhalf) beside Mref_drv halves the driver's current.

The figures below come from the steps bench of the whole run named in the
README, every drawn block extracted, slide low, at a drive P_drive of -7 dBm
available input. P_drive was chosen at tt near the full step's 3 dB input.
No largest safe input is given for this build (see "Largest safe input"),
so P_drive's margin is what the steps bench binds: the drain-gate voltage of
every device at every step, at P_drive and at every corner. Each cell gives
the output (dBm), the supply current (mA) and the PAE (%).

.. list-table::
   :header-rows: 1
   :widths: 10 18 18 18 18 18

   * - Step
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - step 3
     - 11.21 / 32.6 / 22.2
     - 9.51 / 31.0 / 16.5
     - 11.70 / 31.5 / 27.1
     - 11.74 / 33.5 / 23.3
     - 9.75 / 33.3 / 14.7
   * - step 2
     - 7.00 / 19.9 / 13.5
     - 3.13 / 18.0 / 6.1
     - 6.67 / 19.1 / 13.7
     - 8.93 / 21.4 / 18.9
     - 6.10 / 20.2 / 10.2
   * - step 1
     - 0.90 / 12.5 / 4.7
     - -2.98 / 11.4 / 1.6
     - 0.40 / 11.9 / 4.5
     - 3.38 / 13.4 / 7.9
     - 0.42 / 12.9 / 3.8
   * - step 0
     - -5.32 / 8.2 / 0.8
     - -9.40 / 7.6 / -0.5
     - -6.01 / 7.8 / 0.5
     - -2.51 / 8.9 / 2.3
     - -5.47 / 8.6 / 0.7

.. image:: pa_steps.png
   :alt: Output, supply current and PAE of each power step at P_drive at every corner

The whole run of commit 6fa69a5 gave these figures. The steps lie 2.80
(ff_cold, top) to 6.42 dB (ss_hot) apart, the lowest lies at -9.40 to
-2.51 dBm and draws 7.6 to 8.9 mA, and the PAE at the second step is 13.5% at
tt, 6.1% at ss_hot and 10.2% at ff_hot, where P_drive lies under that
corner's full-step 3 dB input. The small-signal gain at tt is 21.1, 14.7, 8.3
and 2.1 dB from the full step down (sparam_steps). No device exceeds 1.43 V
drain-gate at any step, at rest or at P_drive (ff_cold), the off gates sit
within 0.08 mV of vss, and S11 and K hold at every step as at the full step.
The steps bench also prints each stage's current, H2, d3's level and peak and
each off slice's drain-gate and gate swing at every step and corner.

With slide high every step draws less again, as the floor lowers the
slices' bias, and gives less output at the same drive. At tt, with slide high
and P_drive, the steps bench gave 9.72, 4.51, -1.94 and -8.36 dBm from the
full step down, for 23.1, 14.4, 8.9 and 6.3 mA and a PAE of 22.1, 10.2, 2.9
and -0.3% (signoff sim of steps at tt with slide_on=1, every drawn block
extracted, commit 84a888b). The spacings then reach 6.4 dB, and the lowest
step's gain is about -1.4 dB, so the PAE there is below zero.

Change the step between packets or while driven. The step_change bench
changes the step every 105 ns at P_drive at ff_cold and ff_hot, down from the
full step to step 0 and back. Every on gate reaches 1% of its level and every
off gate 8 mV of vss within 30.1 ns, but slice 3's M3 reaches
1.614 V (ff_cold) and 1.623 V (ff_hot) drain-gate as the slice leaves and rejoins, over the 1.5 V
rating. That row is open (doc/notes.rst, "Off slices stressed while the
steps change"), so prefer to change the step while the drive is off.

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
benches of the whole run of commit 611c9ef, with every drawn block extracted.
The top level is the highest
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
     - 1.07
     - 0.73
     - 1.45
     - 2.01
   * - RF on iref, slide high, up to its own 1 dB input (mV)
     - at most 10
     - 1.13
     - 0.91
     - 0.74
     - 1.60
     - 1.82
   * - Compress top level, available input (dBm)
     -
     - -4.79
     - -2.63
     - -5.74
     - -5.53
     - -2.90
   * - RF there on ref_ps / ref_drv / sink_g (mV)
     -
     - 8.9 / 75 / 8.7
     - 8.2 / 85 / 11.5
     - 7.5 / 59 / 7.6
     - 9.8 / 80 / 8.1
     - 10.7 / 110 / 13.2
   * - Shift there of g_drv / g_ps / g_cas (%)
     -
     - -0.13 / -0.02 / -0.05
     - -0.11 / -0.02 / -0.07
     - -0.07 / -0.01 / -0.09
     - -0.17 / -0.03 / -0.02
     - -0.28 / -0.06 / -0.01
   * - Slide top level, available input (dBm)
     -
     - -0.73
     - -0.06
     - -2.10
     - -1.45
     - 0.95
   * - RF there on iref / ref_ps / ref_drv / sink_g (mV)
     -
     - 1.82 / 13.8 / 121 / 32.1
     - 1.59 / 10.6 / 115 / 31.8
     - 1.28 / 10.8 / 89 / 26.7
     - 2.33 / 15.7 / 128 / 33.4
     - 3.15 / 16.4 / 172 / 40.2
   * - Shift there of g_drv / g_ps / g_cas (%)
     -
     - +1.76 / +16.2 / -0.49
     - +1.73 / +14.9 / -0.51
     - +1.65 / +15.4 / -0.60
     - +1.77 / +16.8 / -0.44
     - +1.34 / +13.9 / -0.34

ref_drv keeps 59 to 172 mV, because it sits behind 100 ohm from vb_drv and
a capacitor of practical size cannot filter it. Cref keeps that off the pin.
With slide low every gate stays within 0.3% of its operating point at the
top level. With slide high the rise of g_ps is the detector's intended
action. The two filters add about 4.7 pC of start-up charge, which is why
the enable settling reaches 57.9 ns at ss_hot (doc/notes.rst, "RF on the
reference nets").

Off state
---------

With en low, the pulldowns ground g_drv, g_ps and iref, and pa_bias grounds
cas_off, so Rpd pulls the cascode gate to 2/3 vdd. The grounded pin also
leaves pa_slide's replica without current. The reference current still flows
into the pulldown, so switch it off with the amplifier if you need the lowest
standby current. The figures come from the startup bench of the whole run of
commit 611c9ef (every drawn block extracted), with slide low.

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
     - 1.38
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
overdrive`` (runs/overdrive.md) drove the amplifier from -8 to +6 dBm of
available input in 2 dB steps at every corner, once with slide low
(overdrive bench) and once with slide high (overdrive_slide bench). It ran on
the build of commit 4d68e59, with pa_core extracted and the other cells from
their netlists, before M3 was split into slices, and was not rerun on this
build. It found the level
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

These levels hold only for that build, at those five corners and in 2 dB
steps, and this datasheet gives no largest safe input for this build. On this
build -3.4 dBm of available input with slide low and -3.7 dBm with slide high
were seen taking a device past 1.5 V drain-gate at ff_cold and ff_hot and,
with slide low, at 1.89 V and -40 C with tt and with ss transistors, both
within the operating conditions. The specification binds the drain-gate
voltage at 3 dB compression, which this build holds at 1.412 V or less at the
five corners (worst at ff_hot, in the run that the README names). Past that
point no level is known to be safe.

In the record, with slide high at ff_hot the bias stayed below the constant
one at the same drive, M3 peaked higher (1.477 V against 1.402 V at -4 dBm)
and the limit came 1.10 dB earlier than with slide low. With slide low, from
+2 dBm at ff_cold, +4 dBm at ff_hot and +6 dBm at tt and ss_cold, the mirror
diode rectified the RF that reaches iref, and g_drv sat 1.0 to 2.7% from its
en-high level. Those levels failed the bias check and were not used. With
slide high the gates follow the drive by design, so the overdrive_slide bench
checks only their drift.

Drain-source voltage
--------------------

d_ps peaks near vdd plus the drain swing, so the two stacked devices cannot
both stay within the kit's 1.5 V drain-source rating at 3 dB compression. The
specification binds drain-gate voltage and a two-device stack, so this is a
stated limitation. The peaks come from the compress bench of the whole run of
commit 611c9ef (every drawn block extracted).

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
from the model, fitted in the build of commit 4d68e59 with pa_core extracted
and the other cells from their netlists. ``make edr`` was not rerun with
every block drawn.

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
the build of commit 4d68e59, runs/edr.md). The spectrum below comes from the
same record.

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
more than 0.25 dB or 2 deg. The parameters below are those that it fitted
at each corner in the fresh-clone run of ``.ci/run`` on commit 8717458, whose
circuits and benches are those of the run that the README names (model,
fitted with every drawn block extracted, constant bias). The transistors'
own 1 dB output comes from the extracted layout, interpolated between the
bench's two runs 0.3 dB apart that bracket it.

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
     - 21.13
     - 18.39
     - 22.09
     - 22.12
     - 18.91
   * - Saturated output v_sat (dBm)
     - 13.61
     - 12.98
     - 13.30
     - 13.97
     - 13.73
   * - Smoothness p
     - 1.135
     - 1.188
     - 1.262
     - 1.074
     - 1.019
   * - alpha (rad/V^2)
     - -29.5
     - -11.4
     - -24.3
     - -45.8
     - -24.1
   * - beta (1/V^2)
     - 181
     - 88
     - 173
     - 223
     - 129
   * - Largest power error over the sweep (dB)
     - 0.083
     - 0.056
     - 0.055
     - 0.101
     - 0.072
   * - Largest phase error over the sweep (deg)
     - 1.33
     - 0.84
     - 1.24
     - 1.37
     - 1.00
   * - Model output at 1 dB compression (dBm)
     - 7.98
     - 7.75
     - 8.56
     - 7.82
     - 7.06
   * - Transistors' output at 1 dB compression (dBm)
     - 7.98
     - 7.79
     - 8.58
     - 7.85
     - 7.05
   * - Model minus transistors at 1 dB compression (dB, within 0.5)
     - +0.007
     - -0.044
     - -0.011
     - -0.029
     - +0.011

With slide high the phase falls by 5.7 to 9.4 deg and then, from near the
mode's own 1 dB point, turns back by up to 4.0 deg within the sweep (slide
bench of the whole run of commit 611c9ef). The monotonic curve above cannot
follow that. ``make edr`` therefore fits the sliding model, with the same
code and the same acceptance, to the phase curve

.. math::

   \phi = \frac{\alpha A^2}{1 + \beta A^2 + \gamma A^4}

which is the curve above when gamma is zero. For a positive gamma the phase
turns back at A^2 = 1/sqrt(gamma) and returns toward zero far above the
sweep, so it never exceeds alpha / (beta + 2 sqrt(gamma)). Fitted by ``make
edr`` to the slide bench's sweep of the build of commit 4d68e59 (15 levels,
pa_core extracted), the two curves miss the phase by these amounts:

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

In both fits beta went to zero (runs/edr.md, model, build of commit
4d68e59).

Layout
------

Four blocks are drawn, each by its own klayout.db script in layout/
(pa_core.py, pa_bias.py, pa_slide.py and pa_input.py) with the kit's PCells.
The coils and pa_outmatch are not drawn.

.. list-table::
   :header-rows: 1
   :widths: 12 15 11 62

   * - Block
     - Size (um)
     - Area (um^2)
     - Contents
   * - pa_core
     - 139.3 x 62.1
     - 8649
     - Driver (M1 and M2), M3's four slices beside M4, Rb, Cb, Rbleed, Rpd,
       Rlow, Cis, one Cblk a slice and Rdamp
   * - pa_bias
     - 115.5 x 60.7
     - 7011
     - Reference row with Mhalf, Msink and Msink_sw, Mhalf_sw, the split arms,
       Riso_drv and one Riso a slice, the three selectors with Csel1 to Csel3,
       the pulldowns, the enable inverter, the cascode pulls, the
       cascode-gate divider, Ccas, Cref and Cps
   * - pa_slide
     - 45.4 x 24.0
     - 1091
     - Detector and quiet-mirror rows, Mrep, Mrep_sw and Mrep_off, the
       subtraction mirror, Rth, Rrep, Rsub and Rdb, Cs and Cth, slide buffer
   * - pa_input
     - 129.2 x 62.4
     - 8062
     - Cdc and Cbyp (4.5 pF each) with Rmatch between them

.. image:: pa_core_layout.png
   :alt: pa_core layout, with the driver at the left, M3's slices and M4 side
         by side on the ground strap, and Cis, the four Cblk and Cb above and
         beside them

.. image:: pa_bias_layout.png
   :alt: pa_bias layout, with the divider and the cascode pulls at the left,
         the selectors' capacitors, the reference row and the slices' gate
         networks at the right, and the three 2 pF capacitors along the top

.. image:: pa_slide_layout.png
   :alt: pa_slide layout, with the detector row under the quiet-mirror row,
         Cs between them, Cth at the left and the three bent resistors below

.. image:: pa_input_layout.png
   :alt: pa_input layout, with Cdc and Cbyp either side of Rmatch

In pa_core the stage's drain, M3's source and the ground strap run on
TopMetal1 and TopMetal2, sized for 33 mA at 105 C (SG13G2 Process
Specification, section 2.15).

In pa_core M3's slices lie in one row, each slice's fingers together, with
the base slice in the middle and each slice's gate strap and Cblk beside it.

Every group that is drawn matched lies within one block. In pa_bias the
reference row holds a dummy, Mhalf, Mref_drv, Msink, Mref_ps and a dummy at
one orientation. The sink keeps its own 4.9 um width and is centred between
the two 2.74 um diodes, because no unit finger reproduces its ratio to them. The
end dummies have every terminal on vss. The two split arms lie side by side in
one orientation, their ref ends towards the diodes. Rtop and Rbot are nine
equal 4.8 um rhigh units in one column, interleaved as B T B B B B B T B (T
for Rtop's two, B for Rbot's seven), so both halves share one centroid and
vcas_drv stays at 7/9 of vdd whatever the sheet and end resistance.

In pa_slide the detector row holds seven 1 by 1 um fingers in one
orientation, in common centroid: a dummy, two Mdet_ref fingers, Mdet, two
Mdet_ref fingers and a dummy. The quiet mirror is placed right above it in
the same order, seven 2 by 1 um pmos fingers with Mq_out in the middle, in
one n-well tied to vdd_core. The detector row's dummies have every terminal
on vss and the mirror row's on vdd_core. Cs is placed between the rows, over
Mdet's gate, with det_g on its top plate and g_drv on the bottom plate.

The stage mirrors span pa_bias and pa_core by design. M1 and M3 copy the
diodes in pa_bias by finger geometry and a current ratio, so they cannot
share a centroid with them.

Each block signs off alone in its own configuration (signoff/pa_core.toml,
signoff/pa_bias.toml, signoff/pa_slide.toml and signoff/pa_input.toml), with
no DRC error, an LVS match and one row of its own. That row is the output
after the enable step for pa_core, the enable settling for pa_bias, the rise
of g_ps with slide high for pa_slide and S11 for pa_input. The whole PA is
simulated with all four extracted (capacitance only).

``make plots`` (doc/plots.py) draws the layout images from the drawn GDS, and
the sweep, S-parameter and two-mode plots from the whole run of commit
611c9ef. The EDR spectrum comes from runs/edr.md, which was made on the build
of commit 4d68e59.

What changed with extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table compares the worst figure of every row of the specification and of
every project row that moved, in the whole run of commit 4d68e59 (pa_core
extracted, the other blocks from their netlists) and in the whole run of
commit 611c9ef (every drawn block extracted). The corner or sample of the
worst figure is given in parentheses.

.. list-table::
   :header-rows: 1
   :widths: 36 12 14 14 24

   * - Row
     - Limit
     - 4d68e59, netlists
     - 611c9ef, drawn
     - Reason
   * - Output power at 3 dB compression (dBm)
     - at least 9
     - 10.94 (ss_hot)
     - 10.94 (ss_hot)
     -
   * - Peak drain-gate voltage at 3 dB compression (V)
     - at most 1.5
     - 1.373 (ss_cold)
     - 1.373 (ss_cold)
     -
   * - Small-signal gain at 2.44 GHz (dB)
     - at least 16
     - 18.72 (ss_hot)
     - 18.67 (ss_hot)
     -
   * - PAE at 3 dB compression (%)
     - at least 15
     - 19.93 (ff_hot)
     - 19.93 (ff_hot)
     -
   * - S11, 2.402 to 2.48 GHz (dB)
     - at most -7
     - -9.45 (ff_cold)
     - -9.05 (ff_cold)
     - Cdc's and Cbyp's plates add capacitance at g_drv and vb_drv
   * - Supply current at 3 dB compression (mA)
     - at most 40 (tt)
     - 32.35 (tt)
     - 32.35 (tt)
     -
   * - Model minus transistors at 1 dB compression (dB)
     - within 0.5
     - +0.151 (ff_hot)
     - +0.151 (ff_hot)
     -
   * - Lowest Rollett K, 0.1 to 10 GHz
     - above 1
     - 1342 (ff_cold)
     - 1346 (ff_cold)
     -
   * - Enable to every bias gate within 1% (ns)
     - at most 100
     - 57.5 (ss_hot)
     - 57.9 (ss_hot)
     -
   * - Output from a -10 dBm drive after the enable step, tt (dBm)
     - at least 3
     - 9.72 (tt)
     - 9.69 (tt)
     -
   * - Output from a -10 dBm drive after the enable step (dBm)
     - at least 3
     - 7.80 (ss_hot)
     - 7.76 (ss_hot)
     -
   * - Small-signal gain, 20 mismatch samples at tt (dB)
     - at least 16
     - 21.09 (sample 9)
     - 20.98 (sample 11)
     -
   * - PAE at 3 dB compression at tt, stretch (%)
     - at least 30
     - 23.77 (tt)
     - 23.77 (tt)
     -
   * - AM-PM up to 1 dB compression at tt, stretch (deg)
     - at most 10
     - 4.66 (tt)
     - 4.66 (tt)
     -
   * - Sliding PAE at 5 dBm output (%)
     - at least 8
     - 8.40 (ff_hot)
     - 8.41 (ff_hot)
     - det_g's wiring, then Cs's growth
   * - Sliding PAE at 5 dBm, mean less three sigma of 10 samples (%)
     - at least 8
     - 8.13 (ff_hot)
     - 8.03 (ff_hot)
     - det_g's wiring, then Cs's growth
   * - Sliding output at its own 1 dB compression (dBm)
     - at least 10
     - 10.16 (ss_hot)
     - 10.07 (ss_hot)
     - det_g's wiring, then Cs's growth
   * - Sliding drain-gate peak up to its own 1 dB input (V)
     - at most 1.5
     - 1.493 (ff_hot)
     - 1.489 (ff_hot)
     - det_g's wiring, then Cs's growth
   * - Sliding gain expansion (dB)
     - at most 0.5
     - 0.36 (ss_cold)
     - 0.34 (ss_cold)
     - det_g's wiring, then Cs's growth
   * - Rise of g_ps with slide high (%)
     - at least 3
     - 4.54 (ff_hot)
     - 4.34 (ff_hot)
     - det_g's wiring, then Cs's growth
   * - Bias settling after a 10 dB input step (ns)
     - at most 100
     - 14.7 (ss_cold)
     - 15.2 (ss_cold)
     - det_g's wiring, then Cs's growth
   * - Drain-gate peak while slide toggles or en falls (V)
     - at most 1.5
     - 1.466 (ff_hot)
     - 1.470 (ff_hot)
     - det_g's wiring, then Cs's growth
   * - Highest g_drv or g_ps with slide high, over its slide-low level
     - at most 1.01
     - 0.996 (ss_cold)
     - 0.996 (ss_cold)
     -
   * - Sliding S11, 2.402 to 2.48 GHz (dB)
     - at most -7
     - -9.43 (ff_cold)
     - -9.04 (ff_cold)
     - Cdc's and Cbyp's plates add capacitance at g_drv and vb_drv
   * - Sliding lowest Rollett K, 0.1 to 10 GHz
     - above 1
     - 1856 (ff_cold)
     - 1862 (ff_cold)
     -
   * - RF on iref, every compression level (mV)
     - at most 10
     - 2.03 (ff_hot)
     - 2.01 (ff_hot)
     -
   * - RF on iref, slide high, up to its own 1 dB input (mV)
     - at most 10
     - 1.85 (ff_hot)
     - 1.82 (ff_hot)
     -
   * - Largest device voltage with en low (V)
     - at most 1.5
     - 1.374 (ff_cold)
     - 1.375 (ff_cold)
     -

Four project rows did not move: the gate level with en low (7.59 mV at
ss_hot), the lowest bias gate with en high (0.697 V at ff_hot), the
conventional stage's drain-gate relief (0.236 V at ss_hot) and the compress
bench's level-placement margin (2.094 dB at ss_hot). Start-up rose by about
0.3 ns at ss_hot. The sliding rows moved as det_g's extracted wiring divided
the drive that Cs couples from g_drv, and then as Cs grew from 4.5 to 4.8 um
to win it back (doc/notes.rst, "Sliding 1 dB output lost to det_g's wiring").
The sliding 1 dB output at ss_hot recovered to 10.07 dBm, still 0.08 dB short
of the netlist run.

Limitations
-----------

- M3 and M4 exceed the kit's 1.5 V drain-source rating at 3 dB compression
  by up to 0.36 V (M4, ff_cold).
- The coils are lumped models of Q = 10 at 2.44 GHz and, like pa_outmatch,
  are not drawn. With their loss in series the lowest K is 63 (ss_cold,
  runs/crossings.md, every drawn block extracted).
- The second-harmonic trap gives only -24 to -25 dBc, because the 5 nH coil
  has a Q near 6 at 4.88 GHz.
- The model has no memory. Its constant-bias AM-PM curve is monotonic,
  while the amplifier's phase turns back by up to 1.7 deg (tt) past 2 dB of
  compression. The sliding model follows its turn-back of up to 4 deg
  through gamma, and outside the sweep either curve is an extrapolation.
- pa_top contains no pads or ESD devices.
- With slide high four rows are met with little margin: the PAE at 5 dBm
  over mismatch at ff_hot (8.03% against 8%, mean less three sigma of 10
  samples, a thin margin), the drain-gate peak up to the own 1 dB input
  (1.489 V at ff_hot), the own 1 dB output (10.07 dBm at ss_hot) and the gain
  expansion (0.34 dB at ss_cold).
- With slide high the bias stays below the constant level at full drive.
- No largest safe input is given for this build in either mode (see "Largest
  safe input").
- The iref pin sits at up to 1.37 V (ss_cold), because the reference is split
  through two 1.9 kilohm arms for the sliding bias.
