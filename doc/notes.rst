Design notes
============

Each entry is a failure met while designing, with its cause and the fix.
Figures named with a bench (sparam, compress, startup) come from that bench of
``signoff/pa.toml``, which simulates the extracted core since it was drawn and
the schematic before. Each entry says which. Figures with no bench named come
from sizing runs of a single block driven from 10 ohm, made outside the
project while the block was designed, on the schematic.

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

Off-state stress at the hot fast corner
---------------------------------------

With en low, g_cas sat at vdd through Rb, and Rbleed (20 kilohm) alone held
d3 at 1.41 V at tt but let it reach about 1.58 V at ff, 105 C, 1.89 V, because
the wide M4 needs only 0.3 to 0.4 V gate-source at 100 uA. A smaller Rbleed
barely helped (5 kilohm gave 1.53 V). Rpd (rppd, 8 kilohm, twice Rb) now runs
from g_cas to cas_off, which two series nmos in pa_bias ground with en low, so
g_cas sits at 2/3 vdd and d3 a threshold below it. The upper device's gate is
on vcas_drv so that neither device holds more than about 1.2 V while cas_off
rides on g_cas with en high. The largest device voltage with en low is now
1.37 V (ff_cold) and 1.35 V (ff_hot), at a cost of 160 to 290 uA from vdd
while disabled (startup on the extracted core, in a whole run of
``signoff/pa.toml``).

Sweep levels placed from a fixed output estimate
------------------------------------------------

The seven upper compression levels are placed around a middle level set from
the first level's gain. With the middle level at a fixed 11.9 dBm less that
gain, the 1 dB input at ff_hot fell only 1.45 dB above the lowest upper level,
less than one step, because the hot corners compress at a lower output than
their gain suggests (compress, schematic). The middle level now rises with the
gain, by 0.21 dB per dB. After extraction the hot fast corner moved again, and
the offset and slope were refitted on the extracted core, where ff_hot's 1 dB
and 3 dB inputs lie 5.6 dB apart and leave the least room. The row
sweep_inside fails a run in which either point comes closer than one step to
the end of the sweep.

Rollett K with a series-loss coil
---------------------------------

The coil model puts most of its loss in a parallel resistor, which damps more
as the frequency rises. With the same Q = 10 at 2.44 GHz taken by one series
resistor, K fell to -46 to -160 near 6 GHz at every corner (``make
crossings``, schematic without wire loads). Lis, Cblk and M3's gate form a
series resonance there, and the series-loss coil keeps its Q near 25 at
6 GHz, where the parallel-loss coil has about 4.7. About 1 kilohm of rppd
across Lis now damps it. With the series-loss coil K is 49 or more at every
corner on the schematic (sparam) and 29 or more on the extracted core (``make
crossings``), and the gain cost at 2.44 GHz is under 0.1 dB.

Core layout DRC
---------------

Two rules failed on the first drawn core. Cnt.g (8 hits): the gate contact bars
ran only to the outer edges of the end fingers, so the end contacts stood 15 nm
past the poly. The bars now run 85 nm past the end fingers. TV1.b (126 hits):
the TopVia1 arrays of the Cb and Cis ground tabs overlapped the ground strap's
array, on another grid, and came closer than 0.42 um. The tab arrays now start
above the strap.

Weak second-harmonic trap
-------------------------

The trap reaches only about 27 ohm at 4.88 GHz because the 5 nH coil has a Q
near 6 there, so H2 is -23 to -25.5 dBc. It is reported, not bound.

ngspice traps met
-----------------

Vectors made with ``let`` after an ``op`` land in the op plot and vanish after
the next analysis, so the sweep decks make theirs after ``setplot const``.
``meas sp ... when`` crashed ngspice 45 after an ``.sp`` run, so the
S-parameter figures are computed in the post script. ``let const.name = ...``
assigns to an existing vector in the const plot but creates none, so the sweep
decks create every vector after ``setplot const`` first. A plain name read after
an analysis can resolve to a stale copy, so the sweep loops count with
``const.index`` and the shared control files use a counter of their own.

Model phase refused at 1 deg
----------------------------

The first model run at tt refused its own fit, because the phase missed the
sweep by 1.37 deg against an acceptance of 1 deg. The whole PA's output phase
falls by 7.5 deg up to about 2 dB of compression and then turns back by
1.5 deg, which the monotonic two-parameter AM-PM curve cannot follow. The
power fit missed by 0.053 dB at most. Phase is now accepted within 2 deg, and
the tests still refuse an AM-PM curve of the wrong sign (model, tt, extracted
core).

Sliding phase turns back
------------------------

With slide high the phase falls by about 8 deg and turns back by about
3 deg past the mode's own 3 dB point. The two-parameter AM-PM curve missed
the slide bench's sweep by 2.56 deg at tt and 2.05 deg at ff_hot in the EDR
record, so its fit was refused. The sliding model adds gamma A^4 to the
curve's denominator, which keeps the phase bounded above the sweep and gives
the two-parameter curve back when gamma is zero. The fit starts gamma from
the two-parameter result at several scales, because a large start can end
in another minimum with the wrong sign of alpha. On fresh sweeps it misses by
0.96 deg at tt and 0.73 deg at ff_hot (slide, extracted core). The constant
bias keeps the specification's curve. With the detector of the fourth
mismatch attempt the phase falls by 5.7 to 9.5 deg and turns back by up to
4 deg from near the own 1 dB input, and on the whole run of commit 4d68e59
the two-parameter curve misses by 2.68 deg at tt and 2.02 deg at ff_hot, the
turn-back curve by 1.00 and 0.75 deg (moiety/rapp.py on the slide bench's
sweeps).

Bracket runs placed from the sweep's straight line
--------------------------------------------------

The first model bench placed its two bracket runs 0.15 dB either side of the
1 dB input that ngspice interpolated from its own requested levels. At tt the
lower run already compressed 0.976 dB, so the point was bracketed by only
0.07 dB of input. The runs are now centred on the fitted model's 1 dB input,
and when a pair misses, the bench steps one run 0.3 dB outwards, at most four
times, before it fails (model, tt, extracted core).

Bias pulled down in deep overdrive
----------------------------------

The first overdrive record failed at tt, ff_cold and ff_hot, because at +4
and +6 dBm of available input the bias gates sat 1.1 to 2.2% below their
en-high levels (overdrive, extracted core). RF reaches iref from g_drv
through Rmatch and Riso_drv (111 mV at +6 dBm, tt), and the diode-connected
Mref, held at 0.5 mA on average, rectifies it, so the shared bias drops. The
bench takes the safe input from levels that pass the bias check and lists
the levels above them with their offsets. After the reference was split the
shift reached the levels around the safe input, and g_ps sat 1.05% and 1.54%
low at 0 and +2 dBm (overdrive at tt), so the record could not be made. The
filters at ref_ps and iref (see "RF on the reference nets") fixed it: at tt
g_ps now sits at most 0.25% low up to +4 dBm, and only g_drv at +6 dBm, past
the safe input, is 1.6% off (``signoff sim signoff/pa.toml overdrive
--corner tt``).

Half-width reference diodes sat high
------------------------------------

The sliding sink needs the power stage's share of iref on a node of its own,
so the single 5 um reference diode was split into two, each fed through about
1.9 kilohm from iref. Two 2.5 um fingers at 0.25 mA each sat 17 to 19 mV
above the 5 um finger at 0.5 mA over the corners, 2.3% of the gate bias,
because the narrow finger's threshold is higher. Each diode is now 2.74 um,
and with slide low every bias gate's operating point stays within 0.35% of
the single diode's (op of the whole PA at each corner, extracted core, before
and after the split: g_ps 0.7757 and 0.7755 V at tt, 0.6995 and 0.6971 V at
ff_hot).

Detector leaking into the sink gate with slide low
--------------------------------------------------

In the first pa_slide the mirror that returns the detector's quiet current to
sink_g had its sources and n-well on slide_on. With slide low that is 0 V, so
the drain junction of the output device was forward biased from sink_g, and
2.6 uA flowed out of ref_ps through Rth (slide, tt, schematic). The mirror now
sits on vdd_core with its well, and the replica is switched off instead, so
pa_slide draws under 1 nA from ref_ps with slide low.

Quiet current of the detector shifted the floor
-----------------------------------------------

A detector that pulls sink_g down through Rth also pulls it down at no drive,
by its quiet current times Rth (37 mV at tt). That offset moves the floor
with the detector's bias, which changes by a factor of three over the
corners. Mdet_ref, a copy of Mdet at the replica's level, now returns the
quiet current to sink_g through a 1:1 PMOS mirror, so only the rectified
excess pulls on the sink. The detector devices are 1 um long, because at
0.13 um the drain-voltage difference between Mdet and Mdet_ref left sink_g
up to 23 mV above ref_ps at ff_hot, which deepened the floor there.

Floor settling too slowly at ss_cold
------------------------------------

With 96 fF on sink_g the floor had not settled at 100 ns at ss_cold, and
g_ps drifted 0.17% across the measurement window, past the 0.1% the bias
check allows (slide, ss_cold, schematic). Cth is now 24 fF, about 4 ns with
Rth, which still filters the detector's RF current.

Driver sliding through the reference split
------------------------------------------

With 1 kilohm in each arm of the split, lowering ref_ps drew 60 uA more into
the power stage's arm and left the driver's diode 24% short, so the driver
lost about 1 dB of gain for 1 mA of current. The arms are now about 1.9 kilohm
each, and the driver's gate falls 17 to 22 mV at the floor instead of 32 to
40 mV. iref now sits about 1.25 V above vss at tt (1.03 V with 1 kilohm).

Replica gate pulled below vss by the enable edge
------------------------------------------------

With slide low the replica node rep floated, and when en fell the step on
g_drv reached it through Cs and Rdb and pulled it to -0.18 V, so Mdet_ref
held 1.501 V drain-gate at ff_hot (slide_step, ff_hot, schematic). A slide
edge also kicked quiet to 1.47 V, because the mirror's sources then rose with
slide_on. Mrep_off now grounds rep with slide low, and the mirror's sources
stay on vdd_core.

Placement from a fitted constant
--------------------------------

Seven upper levels placed from the small-signal gain alone left 1.17 to
1.43 dB of room at three crossing cases, and a sliding sweep bends where no
gain-based rule predicts. The levels are now placed from the curve being
swept (benches/place_levels.ctl). Six levels are needed by structure (one
below the 1 dB pair, two pairs and one past the 3 dB point) and a seventh to
measure the slope, so with seven upper levels nothing absorbed a prediction
error, and a model of the rule in Python ran out of room at most cases. An
unrecorded probe level now measures where compression begins.

The first prediction of the 1 dB point from the probe and the next level
fell 0.5 to 0.6 dB late at ss_hot and 1.2 dB late at ss_cold, because the
compression steepens between 0.1 and 1 dB there, so the 1 dB pair starts
1 dB below the prediction and an approach of more than 4.5 dB is split. The
3 dB prediction falls 0.2 to 1 dB early, because the curve bends less past
1 dB, so that pair starts 0.25 dB below it. stress needed a ninth level,
because a prediction from levels compressing 0.1 to 0.5 dB fell 2 dB early at
tt (compress and stress at each corner and crossing case, extracted core).

More ngspice traps met
----------------------

A vector of length one cannot be indexed, so the placement pads its settings
with ``compose``. ``compose`` reads a negative value in its list as a
subtraction, so every setting given that way is positive. ``level_at.ctl``
left ``cross_pin`` undefined when no level reached the target, so it now sets
both results to 0 first and the deck's own message is printed. ``meas``
prints its result as a ``name = number`` line that signoff would read as a
figure, so the slide decks send it to a file.

Reference pin raised by the split
---------------------------------

The two 1.9 kilohm arms that split iref lift the pin by about 0.47 V, to
1.25 V at tt and 1.39 V at ss_cold (compress, extracted core). Mpd_ref, whose
gate is grounded while the amplifier is enabled, holds that as drain-gate
voltage, and at ss_cold it is now the worst device of the compress bench at
1.389 V, under the 1.5 V limit. The reference source must hold 0.5 mA with
its output at 1.4 V, so from a 1.71 V rail it needs 0.3 V of headroom.

Relief lost at a fast crossing
------------------------------

After the reference was split, the stress bench's relief at the crossing of
ff transistors with wcs passives, hot, fell from 0.160 to 0.111 V, under the
project's 0.15 V row, because the self-biased stage's M3 peaks 36 mV higher
there (``make crossings``, schematic stages). A 2 pF capacitor from ref_ps to
vss, tried in a copy to stop RF at the power stage's diode from shifting its
bias, gave 0.104 V, so that is not the cause. The row is met at the five CI
corners (0.229 V worst, ss_hot), and the case is open in signoff/pending.

With the filters at ref_ps and iref the relief there fell to 0.085 V, and the
self-biased M3 peaks at 1.498 V (``python3 records/crossings.py --bench
stress --case ff_wcs_hot``). M3 is the worst device of the self-biased stage
there while M4 stays near 1.30 V, so a smaller gate share k should help. Two
more attempts raised Cb in the stress bench's schematic stage. With 1.89 pF
the relief is 0.106 V, and with 2.2 pF it is 0.137 V (M3 1.431 V), but M4 at
ff_cold then rises from 1.39 to 1.45 V in the same bench, and Cb is drawn in
the core. The row needs about 2.4 pF, which would leave M4 near 1.47 V at
ff_cold against the 1.5 V limit, so Cb stays at 1.7 pF and the case stays
open with these three attempts.

The cause was the bench, not the stage. The stress bench stepped en at 2 ns
and drove from 60 ns, as the whole-PA benches did, but its gates sit behind a
10 pF cmim from the source, which the mirror charges through Riso_ps: about
(2.2 kilohm + the diode's 1 kilohm) times 12 pF, near 38 ns with wcs
passives. At ff_wcs_hot g_sb was still at 0.649 V in the window of the
self-biased stage's 3 dB run, against 0.697 V settled, and moving 0.45% across
it, and the stress bench, unlike the whole-PA benches, checked no bias. The
same deck with the drive from 200 ns gave a relief of 0.239 V there (M3 at
1.374 V), and the bench as it now stands, started from the en-high operating
point, gives 0.236 V (``make crossings``, 105 of 105 rows met). The three
attempts above chased that error. stress.py now fails a run in which g_sb,
g_cas_sb or g_conv drifts more than 0.1% across the window (at most 0.021%
over the five CI corners and the crossing cases; the 60 ns deck at
ff_wcs_hot fails it at 0.45%), and Cb stays at 1.7 pF.

Largest step of the RF transients
---------------------------------

Every RF transient takes its largest step from ``$rf_max_step`` in
benches/step.ctl. The post scripts read peaks from a quartic through the raw
points around each sampled maximum and tones and means from a cubic spline,
which hold to 1e-4 of a sine sampled at 20 points a period, so the step now
limits the simulation alone.

compress, slide and slide_step were run at tt with largest steps from 2 to
16 ps (extracted core, ``method=gear reltol=1e-4``), and every printed figure
was compared with the 2 ps run. The table gives the worst deviation of each
kind over the three benches and the CPU time of ngspice for each bench. The
4 ps runs are the decks as they stood, with the same post scripts.

.. list-table::
   :header-rows: 1

   * - Step (ps)
     - dB, dBm and dBc
     - the same without h2_dbc
     - mA
     - V
     - %
     - CPU compress / slide / slide_step (s)
   * - 2
     - reference
     -
     -
     -
     -
     - 659 / 614 / 566
   * - 4
     - 0.18
     - 0.010
     - 0.015
     - 0.0026
     - 0.017
     - 335 / 318 / 290
   * - 6
     - 0.46
     - 0.031
     - 0.037
     - 0.0063
     - 0.014
     - 279 / 264 / 253
   * - 8
     - 0.73
     - 0.066
     - 0.055
     - 0.0108
     - 0.032
     - 228 / 217 / 207
   * - 10
     - 0.91
     - 0.131
     - 0.063
     - 0.0143
     - 0.126
     - 233 / 216 / 204
   * - 12
     - 0.99
     - 0.209
     - 0.055
     - 0.0160
     - 0.295
     - 229 / 231 / 218
   * - 16
     - 1.02
     - 0.454
     - 0.079
     - 0.0256
     - 0.721
     - 207 / 245 / 245

At 4 ps nearly every step is taken at the maximum. From 6 ps on, ngspice's
truncation control holds the step of the compressed levels near 5 to 6 ps
(over the window of compress's top level, 5.1 ps on average at 6 ps, 5.7 ps
at 8 ps and 5.8 ps at 16 ps), so a larger maximum mostly speeds up the part
before the drive starts. Rejected steps make 12 and 16 ps no cheaper than
8 ps for slide and slide_step. The step was also
left to the truncation control on compress, with a 40 ps largest step. With
trtol 0.3 the run took 354 s, more than at a fixed 4 ps, and with trtol 1 it
moved gain_ss_db by 0.068 dB. The deviations are the error of the Gear
integration, which grows with the square of the step.
A 1 ps run of compress moved h2_dbc by 0.05 dB and no other figure by more
than 0.003 dB, 0.004 mA or 0.4 mV from the 2 ps run. The second harmonic is
the most sensitive figure, because the output trap resonates there.

No Gear step above 2 ps holds every figure within 0.01 dB, 0.01 mA and 1 mV
of the 2 ps runs. The 4 ps step already moves h2_dbc by 0.18 dB, the supply
current at 3 dB compression by 0.015 mA and the sliding mode's drain-gate
peak at its own 3 dB input by 2.6 mV.

Trapezoidal integration was first tried on compress alone, at tt. At 4 ps it
stayed within 0.01 dB (h2_dbc included), 0.001 mA and 0.1 mV of the Gear run
at 2 ps, in 420 s, and at 8 ps h2_dbc moved by 0.13 dB.

The check was then run again on the decks as they now stand, in which every
constant-mode run starts from the en-high operating point with the drive
from 2 ns (no start-up simulated, the same 40 ns from the drive's start to
the end of the window), with the fourth sliding mismatch attempt in pa_slide.
compress, slide and slide_step ran at tt with Gear at 2 and 4 ps and
trapezoidal integration at 4, 5 and 6 ps (``signoff sim`` at tt, extracted
core, ``reltol=1e-4``), and every printed figure was compared with the Gear
2 ps run. The table gives the worst deviation of each kind over the three
benches and the CPU time of each bench, read by ``time`` around ``signoff
sim`` with eight runs sharing the eight cores (trapezoidal 5 ps slide_step
ran beside a whole run).

.. list-table::
   :header-rows: 1

   * - Method and step
     - dB, dBm and dBc
     - the same without h2_dbc
     - mA
     - V
     - CPU compress / slide / slide_step (s)
   * - Gear 2 ps
     - reference
     -
     -
     -
     - 427 / 802 / 544
   * - Gear 4 ps
     - 0.19 (h2_dbc)
     - 0.010
     - 0.016
     - 0.0014
     - 246 / 447 / 302
   * - trapezoidal 4 ps
     - 0.01 (h2_dbc)
     - 0.010
     - 0.003
     - 0.0008
     - 230 / 473 / 297
   * - trapezoidal 5 ps
     - 0.03 (h2_dbc)
     - 0.020
     - 0.006
     - 0.0015
     - 198 / 338 / 236
   * - trapezoidal 6 ps
     - 0.06 (h2_dbc)
     - 0.031
     - 0.009
     - 0.0022
     - 171 / 303 / 227

The dB figures are printed to 0.01 dB, so 0.01 is one step of the last digit.
Trapezoidal integration at 4 ps is the only setting above 2 ps that holds
every figure within 0.01 dB, 0.01 mA and 1 mV, and it costs no more than Gear
at the same step: at 5 ps h2_dbc moves by 0.03 dB and the sliding 3 dB input
by 0.02 dB, and at 6 ps the second harmonic moves by 0.06 dB. The RF
transients now integrate trapezoidally at 4 ps (benches/step.ctl); the
configuration's Gear stays for the start-up and AC benches, whose steps are
set by their edges. Starting the constant-mode runs from the operating point
cut compress from 335 s (the 4 ps row of the first table) to 246 s at tt with Gear at 4 ps. The percentages
printed as bias shifts move by 0.026% (0.2 mV on g_ps) at Gear and
trapezoidal 4 ps alike.

RF on the reference nets
------------------------

The bias nodes carried RF. At the top compress level at ff_hot, ref_ps held
0.14 V peak-to-peak of g_ps's swing through Riso_ps, because the 2 kilohm
met a diode node of a few femtofarads, and the split carried it with the
driver's residue onto the iref pin (74 mV). The diodes and the sink rectified
it, and RF left on the reference line of the SoC. pa_bias now has a 2 pF
cmim at ref_ps (Cps, 33 ohm at 2.44 GHz against Riso_ps) and another at the
iref pin (Cref, against each 1.9 kilohm split arm). At ff_hot the iref pin
carries 2.0 mV at the worst compress level and 1.9 mV up to the sliding
mode's own 1 dB input, and ref_ps 16 mV at the top of the sliding sweep
(compress and slide, extracted core). ref_drv keeps 0.16 V there, because it
sits behind 100 ohm from vb_drv and a capacitor of sensible size cannot
filter it, and Cref keeps that off the pin. The filters add about 4.7 pC of
start-up charge, and start-up at ss_hot rose from 48.3 to 57.5 ns (startup).


Sliding PAE spread at ff_hot
----------------------------

The first run of slide_mismatch, ten fixed-seed samples at ff_hot on the
circuit with the 2 pF filters, gave a PAE at 5 dBm of 7.89 to 8.24% (mean
8.09%, sigma 0.120), so the mean less three sigma was 7.73% against the
row's 8%. The PAE follows the power stage's floor, falling about 0.3 points
for 10 mV more on g_ps, and the floor spread by 3.5 mV. Most of that came
from the quiet-current cancellation: Mdet against Mdet_ref and the Mq pair
moved sink_g by 6 mV (sigma) through the 148 kilohm Rth. With mismatch turned
off in those four devices (mm_ok=0), sigma fell to 0.089, and with Msink and
Mref_ps also off, to 0.056. The nominal figure itself (8.08%) left no room
for any spread, so the floor had to move as well.

Larger detector devices weakened the detector
---------------------------------------------

Mdet and Mdet_ref were made 2 by 2 um and the Mq pair 4 by 2 um, four times
the area at the same ratios. Over the same samples at ff_hot the PAE came to
a mean of 8.23% with a sigma of 0.104, so 7.92%. The own 1 dB output fell to
9.54 dBm at ss_hot, under the slide_p1db row, because Mdet's larger gate
capacitance divides the drive that the 30 fF Cs couples onto det_g, and the
weak-inversion detector rectifies far less from a smaller swing. At 3 by 3 um
the own 1 dB output was 8.40 dBm at ff_hot and 8.60 dBm at ss_hot. Restoring
the detector's strength through Rth would carry Mdet's mismatch back into the
floor in the same proportion, so Mdet stays 1 by 1 um (slide and
slide_mismatch, extracted core).

Deeper floor cost the own 1 dB point at ss_hot
----------------------------------------------

A 4.6 um Msink alone lowered the floor at ff_hot by 9 mV and raised the PAE
at 5 dBm to 8.32%, but M3 then reached 1.533 V drain-gate at the own 1 dB
input. M3's peak follows the input level, whatever the bias, and a lower
small-signal gain moves the own 1 dB point to a higher input. A weaker
detector moves it back down. With Msink at 4.6 um and Rth cut to 107 kilohm
(36 um), ff_hot held 1.490 V and the samples gave a mean of 8.34% with a
sigma of 0.110, so 8.01%, but the own 1 dB output at ss_hot fell to
9.98 dBm. The replica is fed from vdd_core, so the detector is strongest at
the fast corners (1.32 V) and weakest at the slow ones (1.08 V), the opposite
of what ff_hot and ss_hot need (slide and slide_mismatch, extracted core).

Detector strength set by vdd_core
---------------------------------

A fourth attempt draws the replica's current through Rrep from the iref pin
and a switch (Mrep_sw) instead of from slide_on. The pin sits at 1.06 V at ff_hot and
1.28 V at ss_hot, the reverse of vdd_core, so the detector's quiet current
fell by a quarter at ff_hot and rose by a fifth at ss_hot. That leaves room
for a deeper floor and a weaker detector at ff_hot without losing the own
1 dB point at ss_hot. In it Msink is 4.65 um and Rth 107 kilohm (36 um).
Mdet_ref is four fingers of Mdet's geometry and the quiet mirror 4:1, which
cut the copy's share of the mismatch without loading det_g. Over the same
samples at ff_hot the PAE at 5 dBm is 8.27 to 8.59% (mean 8.44%, sigma
0.105), so 8.13%. Every sliding row holds at the five corners, with the
least margin in the drain-gate peak at ff_hot (1.493 V), the own 1 dB output
at ss_hot (10.15 dBm) and the expansion at ss_cold (0.36 dB). With slide low
the switch is open and the pin carries no replica current, and with en low
the pin is grounded, so the replica draws nothing (slide, slide_step,
slide_function, sparam_slide and slide_mismatch, extracted core).

With its weaker detector the sliding curve bends more slowly, and the slide
bench needs 15 levels instead of 14 to bracket its own 3 dB point at ff_hot.
This attempt is now in the cells. The whole run of commit 4d68e59 (extracted
core, trapezoidal integration) met every row, with the mismatch row at 8.13%
(mean 8.45%, sigma 0.105), the drain-gate peak up to the own 1 dB input at
1.493 V (ff_hot), the own 1 dB output at 10.16 dBm (ss_hot) and the
expansion at 0.36 dB (ss_cold).

Small Metal2 landings in the bias and detector blocks
-----------------------------------------------------

The first DRC runs of pa_bias and pa_slide failed M2.d (minimum Metal2 area,
0.144 um^2). The landings under the Via2s that lift pa_bias's gate pads onto
the enable bus were 290 by 290 nm, and pa_slide's pads on its resistor heads
were only as large as the heads. The landings are now 520 nm tall, and the
head pads extend 60 nm past each end.

Necks and endcaps at strap joints
---------------------------------

pa_bias failed M2.a where Mpd_ref's iref riser met the iref hub edge to edge
over 100 nm, which left a 0.1 um neck. pa_slide failed M3.c1 where the rep
riser ended flush with its strap and left 35 nm of Metal3 past the Via2, and
M2.b where the replica switch's drain was lifted to Metal2 over the whole
finger, 190 nm from the rep strap. The riser now overlaps the hub, the rep
riser runs 60 nm past its strap, and only the lower part of the switch's
drain is lifted.

Gate pads too near the PMOS diffusion
-------------------------------------

pa_slide failed M1.b where its gate pads sat 150 nm from the PMOS source and
drain straps. Each pad is now centred on its contact, 200 nm clear of the
diffusion straps, and widened to 360 nm on short gates to keep its area.

det_g wired beside the replica strap
------------------------------------

In the first floorplan of pa_slide, Cs stood beside the detector rows and
det_g ran 8.5 um on Metal2 next to the rep strap. The extracted det_g then
carried about 4.6 fF, which divides the drive that the 30 fF Cs couples from
g_drv, and slide_rise fell from 4.54% (netlist) to 3.57% at ff_hot
(signoff sim of slide_function with pa_slide extracted). Cs now
sits over Mdet's gate, det_g is one via stack into its bottom plate, and the
extracted det_g carries about 3.0 fF (slide_rise 3.86% at ff_hot, with
pa_slide alone extracted). Cs's plates were later swapped (see "Sliding
1 dB output lost to det_g's wiring").

A fault's strap that missed its plate
-------------------------------------

The first slide_sense slip in the layout script drew the strap from Cs's top
plate to the ground strap at the 110 nm TopMetal1 inset of the 4 um Cth. The
4.5 um Cs's plate starts 360 nm in, so the strap missed it: DRC failed TM1.b
and LVS found an unconnected top plate. The strap now starts from the plate's
own edge as the PCell draws it, and in the faulted copy LVS matches.

Singular matrix at the folded resistors' mid nodes
--------------------------------------------------

The first pa_slide drew Rth, Rrep and Rdb each as two straight rhigh bars
joined at one end, so the extracted netlist had a node between two r3_cmc
resistors in each. In the whole run with every block drawn, ngspice printed
"singular matrix" at Rth's and Rrep's mid nodes in compress, function, slide
and other benches and fell back on gmin stepping, and the model bench, which
fails any run that prints such a line, gave no fit at tt, ss_hot and ff_cold.
With slide low Rrep's far end meets only the open switch, so its mid node
hangs between two resistors. Each resistor is now one rhigh PCell with one
bend (b=1), which leaves no mid node. A bent rhigh's l is the length of each
leg in the PCell and the model alike, so the legs are 17.7, 32.2 and 16.7 um,
within 0.06% of the two bars they replace, and Magic extracts the PCell's l.
The model bench then ran clean at those three corners.

det_g's feed to Cs's top plate
------------------------------

The first TopMetal1 lead from det_g to Cs's top plate dipped 630 nm below the
plate's edge over a 1.0 um wide stretch and failed TM1.a (1.64 um minimum
width). The lead now starts at the plate's edge and is 1.64 um tall, with its
TopVia1 moved up inside it. The first feed itself used 1.8 um pads from
Metal3 to Metal5 and loaded det_g with 3.15 fF, more than the 2.82 fF with
det_g on the bottom plate. A single-via stack of 0.62 um pads just outside
the bottom plate brought det_g down to 2.58 fF.

Sliding 1 dB output lost to det_g's wiring
------------------------------------------

With every block drawn, the sliding mode's own 1 dB output at ss_hot fell
from 10.155 dBm (whole run of 4d68e59, pa_core alone extracted) to
10.015 dBm (whole run of ded032a, every block extracted), and to 9.990 dBm
after the bent resistors (signoff sim of slide at ss_hot, every block
extracted), against its limit of 10. The extracted det_g carries 2.6 to
2.8 fF of wiring, which divides the drive that Cs couples from g_drv, so the
detector hands back less bias by the 1 dB point. det_g now takes Cs's top
plate (the bottom plate's load falls on g_drv), which won back 0.03 dB, and
Cs grows from 4.5 to 4.8 um (about 34 fF) to restore the coupling that the
netlist had. The whole run of 611c9ef, every block extracted, gives
10.073 dBm.

Sliding mismatch row with the blocks drawn
------------------------------------------

The first whole run with every block drawn (commit ded032a) missed
slide_mismatch_pae at 7.86% (10 samples at ff_hot, 8.21 to 8.68%, sigma
0.17). Thirty samples of the same cells gave a mean of 8.37% and a sigma of
0.172, so the sigma of 0.105 behind the earlier 8.13% was a favourable draw
of ten. The PAE at 5 dBm follows the floor of g_ps at about 0.035 points a
millivolt, and the floor spreads with a sigma near 5 mV, most of it from the
reference diode and the sink at 0.13 um length, which the stage mirror fixes,
and from the quiet-current cancellation through Rth.

A 4.9 um sink deepened the floor and raised the ten samples' mean to 8.51%
(sigma 0.176, so 7.98%), but M3 reached 1.507 V drain-gate at ff_hot at the
own 1 dB input, over slide_vdg's 1.5 V. The bent resistors with det_g on
Cs's top plate gave 7.88%. The adopted build (Cs at 4.8 um, commit 611c9ef)
meets the row at 8.03% in its whole run (8.12 to 8.58%, mean 8.40%, sigma
0.123), and 30 samples of the same cells give 8.06 to 8.70%, a sigma of 0.148
and 7.92%. The row is met as it is defined, on ten fixed seeds, with a
margin that another draw can take away (signoff sim signoff/pa.toml
slide_mismatch --corner ff_hot, with --samples 30 for the thirty).

Step ladder sized for a linear stage
------------------------------------

The first ladder had the plan's 12, 19, 30 and 48 fingers. At P_drive
(-7 dBm available) the full step sits at its 3 dB point while the second step
is hardly compressed, so the top spacing fell to 2.02 dB at tt, and the four
steps gave 11.52, 9.49, 3.30 and -0.91 dBm (steps at tt, schematic, commit
fec0605). The lowest step drew 10.34 mA. The ladder was moved down to 8, 16,
24 and 48 fingers (slices of 8, 8, 8 and 24), which gave 11.53, 7.49, 1.54 and
-4.83 dBm, spacings of 4.04, 5.95 and 6.37 dB, 15.1% PAE at the second step and
8.23 mA at the lowest (steps at tt, schematic). Over the corners the spacings
stayed within 2.55 (ff_cold, top) and 6.58 dB (ss_hot and ss_cold, bottom),
and the lowest step within 8.90 mA (ff_cold).

Driver finger starved by its switch
-----------------------------------

The finger that halves the driver below the second step was first switched
in its source by a 10 um NMOS. Its drop took the finger's gate-source voltage
down, and the driver fell only from 5.02 to 4.29 mA at P_drive (steps at tt,
schematic). A 2 um PMOS in its drain, gate on step2, left the finger in triode
with 40 mV across it. The switch is now a 10 um PMOS in the drain, so the
finger shares Mref_drv's gate and source, and the driver draws 3.25 mA at
P_drive below the second step, about half its quiescent current.

Slice gates pulled down by their selectors
------------------------------------------

With each selector's transmission gate between ref_ps and the slice's Riso
and nothing at their junction, the slice's gate swing fell across the switch,
which rectified it. At the full step and P_drive, g_ps3 sat 1.15% under its
en-high level and the bias check failed (steps at tt, schematic). A stronger
pull-down on the RF-ground switch's gate changed nothing, and moving the
switch to the gate end of Riso made it worse (2.26%). A cmim at each switch's
Riso end (Csel1 to Csel3), a tenth of Riso at 2.44 GHz, now holds the
junction at RF ground, and every slice's gate sits within 0.07% of its level.

Off slices stressed while the steps change
------------------------------------------

The step_change rows miss at both stress corners. On the first removal from
the full step (step3 falling) the off slice's gate goes to vss while d3 still
peaks near 1.75 V, because the cascode hold lowers g_cas through Rlow and Cb
with a time constant of about 6 ns. When slice 3 returns, its gate must
recharge through Riso_ps3 while Cblk3 swings it below vss. Four records were
made at ff_cold (step_change, schematic):

- The RF-ground switch slewed by its inverter's weak pull-up, over ten
  sizings of that inverter. A fast fall leaves d3 high over the grounded gate
  (1.706 V on M3's slice 3 with an abrupt switch, 0.2 ns fall), a slow one
  lets g_cas fall while the full swing is still on M4 (1.62 to 1.68 V). The
  kept sizing falls over 4.0 ns and balances the two at 1.598 V (M4 1.597 V)
  on the first removal, and 1.593 V as slice 3 returns. A slow release of the
  switch clamps the return, where a release at once gave 1.80 V. The ringing
  of d_ps through Lfeed that an abrupt switch was expected to cause did not
  show: d_ps peaked at 3.31 V against 3.67 V before the change.
- The hold driven from the slewed switch's gate instead of from step3, so
  that g_cas would follow the slice's current: 1.823 V on the first removal,
  because the weak switch drains the gate's DC level before it holds the
  gate at RF ground (g_ps3 down to -0.17 V while d3 peaked at 1.66 V), and
  1.526 V on the return. Not kept.
- A deeper hold (Rlow at 15 kilohm, g_cas at 0.79 vdd): 1.682 V on M4 on the
  first removal and 1.465 V on M4 at the second step at rest. Not kept.
- As an upper bound on what timing alone can do, ideal switches with fixed
  timing held slice 3's gate at ref_ps (RF ground on Cps, DC kept) for 20 ns
  before grounding it, and for 20 ns as it returned. Slice 3 then stayed at
  1.45 V or less, but M4 reached 1.50 V in the window, 1.647 V when the
  slice's 12 mA stopped at once, and 1.637 V when the RF came back at once.

The gate needs an RF ground that keeps its DC level and lets the DC fall and
rise slowly, which a switch on vdd_core levels cannot give at 0.74 V without a
large capacitor of its own. The rows stay open with the first record's
sizing, 1.595 V at ff_cold and 1.606 V at ff_hot with every block extracted
(step_change, commit 6a63219).

Slice gates released at once when en falls
------------------------------------------

With the power stage sliced, each slice kept the 0.5 um en pulldown that had
served the whole M3, so the base slice's gate fell about six times faster
than before. When en fell while driven, every slice was off within a
nanosecond while Cb still held g_cas near vdd, and d3 followed g_cas up over
the grounded gates. slide_step at ff_hot gave 1.674 V drain-gate on M3 with
slide low and 1.673 V with slide high (signoff sim, every block extracted,
commit d9e4cd1), against 1.470 V before the slices. The pulldowns are now
sized to each slice's share of M3's gate (0.15 by 0.25 um for the base and
the two 8-finger slices, 0.25 um for slice 3), and on the schematic the two
figures became 1.424 and 1.466 V.

Sliding mode at ff_hot on the sliced stage
------------------------------------------

On the sliced stage the sliding mode's own 1 dB output at ff_hot fell to
9.689 dBm, under slide_p1db's 10 dBm, with 1.497 V drain-gate on M3 there
(whole run of commit d9e4cd1, every block extracted). On the schematic the
same cells give 10.375 dBm and 1.521 V, so extraction costs 0.69 dB of that
point. slide_step also stays above its row at ff_hot while slide rises near
the constant mode's 3 dB input (1.506 V extracted, 1.484 V on the schematic).
At that drive M3 holds 1.52 V and M4 only 1.08 V, because g_cas stays near
vdd and d3 rides high.

Every record below is slide at ff_hot on the schematic, against the
10.375 dBm and 1.521 V of the cells as they stand.

- A weaker replica subtraction (Rsub legs from 32.2 to 50 um): 10.744 dBm,
  1.548 V. A larger Cs (5.4 um): 10.502 dBm, 1.528 V. A 4.6 um sink, for a
  higher floor: 10.196 dBm, 1.495 V. The detector and the floor move the
  1 dB point and M3's peak together.
- The step hold's Rlow grounded with slide high as well (g_cas at 0.85 vdd):
  11.161 dBm, but M4 then peaks at 1.553 V.
- A partial hold through a 20 kilohm rppd (g_cas about 0.92 vdd): 10.972 dBm
  at 1.436 V, 10.969 dBm at ss_hot, and slide_step at 1.429 V, but the
  expansion at ss_cold rose from 0.524 to 0.768 dB.
- The same hold through two diode-connected 2 um NMOS, so that it tracks the
  threshold and weakens at the slow corners: 10.879 dBm at 1.442 V, but 0.647 dB
  of expansion at ss_cold, and 1.522 V on M4 at ff_cold.
- Three diodes of 2, 4 and 8 um: 10.673, 10.751 and 10.824 dBm at ff_hot
  (1.478, 1.465 and 1.454 V), with the expansion at ss_cold at 0.539, 0.553
  and 0.572 dB. Extracted, the cells as they stand give 0.487 dB there
  (signoff sim of slide at ss_cold, commit 1532656), so even the smallest
  hold that lifts ff_hot by the 0.31 dB it needs leaves ss_cold at or over
  0.5 dB.

Most of the loss to extraction is pa_core's. With pa_core alone simulated from
its netlist and the other blocks extracted, the own 1 dB output at ff_hot is
10.217 dBm, and with pa_input or pa_bias alone from its netlist it stays at
9.688 and 9.680 dBm (signoff sim of slide at ff_hot). The extracted core puts
260 fF of wiring on d3, 99 fF of it to d_ps, on the TopMetal straps that carry
the stage current.

No hold was kept, and slide_p1db and slide_mode_vdg stay open at ff_hot with
the figures of the final whole run.

Sliding drain-gate over mismatch
--------------------------------

slide_mismatch runs each sample at the corner's nominal own 1 dB input,
taken from benches/slide_p1db.ctl, so that a sample's peak is compared at one
drive. At ff_hot the ten samples' peak reached 1.525 V at mean plus three
sigma on the cells before the replica subtraction. Three records were made
(slide_mismatch at ff_hot, every block extracted):

- Rth's legs cut from 17.7 to 13.3 um: 1.453 V, but the nominal own 1 dB
  output fell to 9.66 dBm at ff_hot and 9.55 dBm at ss_hot.
- A 5.0 um sink: 1.524 V.
- The replica's current less a part that rises with vdd_core (Rsub and a 4:3
  mirror in pa_slide), so that the detector weakens at the fast corners, with
  a 4.9 um sink: 1.527 V. This one is in the cells, because it holds the
  nominal rows and the PAE over mismatch.

On the sliced stage the nominal own 1 dB input at ff_hot is -4.051 dBm, and
the ten samples give 1.479 to 1.514 V there, so 1.522 V at mean plus three
sigma, and the row stays open (signoff sim of slide_mismatch at ff_hot,
commit 1532656 with the new table). The replica
subtraction first raised the expansion at ss_cold to 0.561 dB on the netlist
(0.492 dB extracted), and one ff_hot sample's sweep did not bracket its own
3 dB point, so the mismatch record takes each sample's figures from its raw
files. Msub_o's first Metal2 landing failed M2.d and was enlarged.

The thirty-sample record (runs/slide_mismatch.md, seeds 1 to 30 at ff_hot and
ss_hot, written by make slide-mismatch) ran on the cells of commit 749a7c3,
before the power steps were merged, and was not run again on the sliced
stage. It gives, at mean plus or less three sigma, 1.562 V drain-gate and
9.57 dBm own 1 dB output at ff_hot, and 9.925 dBm at ss_hot, all three
missed, and 8.016% PAE at 5 dBm at ff_hot, met.

Full step before and after the slices
-------------------------------------

With every step pin high the sliced stage is meant to behave as the whole
one did. Netlist against netlist (compress, startup and function at the five
corners, schematic, commit 513df3f against the sliced cells of 216f507), the
small-signal gain fell by 0.21 to 0.31 dB, the 3 dB output by 0.03 to
0.06 dB, the PAE there by 0.15 to 0.40 points and the function bench's output
by 0.15 to 0.24 dB, and start-up took 0.4 to 0.6 ns longer. The drain-gate
peak at the 3 dB point moved by at most 12 mV (ff_hot). The loss comes from
the slices' own Cblk, Riso and selector loads on each gate, and from the
cascode hold's Rlow on g_cas. Extracted against extracted, the README's
tables compare the final whole run with that of commit 611c9ef.

Simulation time grown with the finger count
-------------------------------------------

The extracted core simulates every drawn finger as a device. With M3 in four
slices, M4 in 36 fingers of 20 um and M2 in 10 of 5 um, the compress bench at
tt took 109 s on the schematic against 50 s before, with the same 105120
time points, because the PSP instances rose from 27 to 59, and 341 s
extracted against 238 s. That put CI over its CPU budget. M4 is now drawn in
18 fingers of 40 um, M2 in 5 of 10 um, and pa_bias's switches in fewer
fingers. Folding parallel fingers into one instance in the extracted netlist
changed the gate capacitance by about a quarter and the gain by 1.3 dB, and
the KLU solver, about 10% faster, printed singular-matrix warnings that the
model bench treats as errors, so neither was kept.

Layout faults in the redrawn core and bias blocks
-------------------------------------------------

The redrawn pa_core first failed DRC where a substrate tie sat on a midpoint
at 47.577 um, off the 5 nm grid, so every computed position is now rounded to
10 nm. Rlow stood 0.7 um from Rpd and failed EXTB.b and Sal.b, and now stands
3.5 um away. A bent rppd's l is the length of one leg, so Rlow's 87.5 um bar
is three legs of 28.32 um.

The redrawn pa_bias failed V1.c1 at the cascode hold's link and at the via on
slice 3's RF-ground node, and M2.b where the slice gate straps passed the
enable lifts. LVS first found Riso's length at 45.6 um against the netlist's
47.44 um, which the bent PCell's bends explained, so Riso is now drawn and
written as three legs of 14.36 um. The reference_fingers fault's copy then
failed pSD.d and Sal.b, and Riso_drv moved 0.6 um. With the switches in fewer
fingers, Msink_sw's gate pad failed M1.d and slice 3's ground strap M2.b,
and both were redrawn.

A step selector fault, first caught
-----------------------------------

The selector_slip fault, slice 3's selector taken from step2 in the netlist
and the drawing, was first not reported by the step spacing row, because the
steps bench stopped on its own off-gate check before it printed the spacings.
The off gates' level is now a figure with its own row (step_off_gate), and the
fault fails step_spacing_typical.

CI over its CPU budget with the steps benches
---------------------------------------------

The first fresh-clone run of ``.ci/run`` with the steps, step_change and
sparam_steps benches (commit 6fa69a5, 8 cores) ended with exit code 0, but
after 1701 s of wall time and 11,968 sampled CPU seconds, over the 25 minutes
and 11,000 seconds of CI's budget. slide took 520 to 562 s a corner,
slide_step 393 to 420 s, model 270 to 301 s, compress 244 to 274 s and
step_change 411 and 420 s, each about a fifth more than the same bench run
with fewer beside it. Three records:

- Folding each device's parallel fingers in the extracted netlist changed
  the gate capacitance by about a quarter and the gain by 1.3 dB, and the KLU
  solver, about 10% faster, printed singular-matrix warnings that the model
  bench treats as errors. Neither was kept.
- Fewer drawn fingers (M4 in 18, M2 in 5, pa_bias's switches) are in the
  cells, and brought the whole run from the estimate of the first drawings
  to the figures above.
- RF runs ending 36 ns after the drive starts instead of 40 ns, slide_step's
  mode phases at 45 ns instead of 60 ns, and one simulation a core with the
  longest benches' rows first (commit 84a888b). slide at ss_hot and ss_cold
  then failed its drift check (g_ps3 drifted 0.118% at level 12, against
  0.1%), and the spec check took 1613 s against 1524 s, because the longest
  runs started later. The commit was reverted.

CI's budget stays open in signoff/pending.
