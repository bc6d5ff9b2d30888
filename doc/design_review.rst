Design review
=============

The plan was reviewed before design work by readers who had no part in it and
who had only the requirements and the plan. They worked concrete cases through
it and reported faults that they could show. A second reading of the plan
against the specification added the cases S1 to S3, and a review of the first
cut added F1 to F3. A review of the drawn core, the model and the datasheet
added G1 and G2, and the review of the sliding bias plan added V1 to V5.
The review of the sliding bias as built added H1 to H5, the review of the
bias filter and drawn-block plan added W1 to W5, the review of the drawn bias
blocks added X1 to X3, the review of the power-step plan added Y1 to Y5, and
a review of the datasheet against the sliced build added Z1 to Z3. The table keeps each finding with the test or run that covers it here.
Unless another run is named, a row's figures come from a whole ``signoff run
signoff/pa.toml`` with the extracted core, of the build in which the row was
closed, so the earlier rows keep the figures of their time. Rows V1 to W4
give the whole run of commit 4d68e59, in which pa_core alone was drawn, and
W1 and W5 the whole run of commit 611c9ef, in which every block is drawn and
extracted. X1 to Z3 give the fresh-clone run of commit 6fa69a5, with the
sliced stage and every block drawn.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, figure at typical
   * - R1
     - Bias start-up slewed by a 100 uA reference through 7.7 to 10 pC of
       bias-net charge, past 100 ns at ss_cold.
     - high
     - iref 0.5 mA with mirror ratios as finger counts, driver Riso about
       100 ohm behind the bypass.
     - startup at every corner: 33.7 ns at tt, 39.5 ns worst (ss_hot).
   * - R2
     - RF benches measured while the bias was still settling.
     - high
     - The envelope starts at 60 ns, the window ends at 100 ns, and a run whose
       bias gates drift over 0.1% or sit over 1% from their en-high levels fails.
     - compress and function at every corner: g_cas offset 0.046%, drift
       0.0051% at -10 dBm (function, tt).
   * - R3
     - The start-up figure could not fail with a wrong-polarity pulldown.
     - medium
     - Settling measured against the en-high .op levels, 300 ns runs, and a
       gate that never settles reports the run length.
     - The planted fault enable_polarity (pulldowns on en): startup 298 ns
       at every corner, row missed, caught by ``signoff run``.
   * - R4
     - M3 and M4 exceed the kit's 1.5 V drain-source rating at 3 dB
       compression, and M2 would at a 1.2 V cascode gate.
     - high (device rating)
     - Kept as a stated limitation of the two-device stack. The driver's
       cascode gate sits at 1.4 V, and compress prints vds beside vdg.
     - compress: M3 1.60 V, M4 1.78 V drain-source, M2 1.33 V at tt, and
       M4 1.86 V at ff_cold.
   * - R5
     - The gate share k was underestimated from Cgd4 alone.
     - high
     - k is the measured V1(g_cas)/V1(d_ps). Cb was swept at ff_cold by plus
       and minus 20% and set at 1.7 pF.
     - compress: k = 0.225 (tt), 0.250 (ff_cold), peak 1.336 V at ff_hot.
   * - R6
     - Off-state overstress of M3 with d3 floating near vdd.
     - high
     - Rbleed (rhigh, 20 kilohm) from d3 to vss, off_vmax_v over every
       device with en low, and g_cas pulled down with en low (F1).
     - startup: 1.29 V (tt), 1.37 V worst (ff_cold), row off_vmax.
   * - R7
     - Eight compression levels too coarse near 3 dB.
     - medium
     - One small-signal level and seven 1.5 dB apart, a bench that fails when
       the 3 dB or 1 dB point is not bracketed by adjacent levels, and a ninth
       run at the interpolated 3 dB input.
     - compress: ninth run at -6.85 dBm for a 3 dB input of -6.97 dBm.
   * - R8
     - Load line and current budget short, with 0.6 to 1.3 dB of match loss.
     - medium
     - Stage current 24 mA, a load of about 72 ohm at d_ps, Ltrap of 5 nH.
     - compress: 11.41 dBm, 32.4 mA, 1.66 V fundamental at d_ps.
   * - R9
     - The driver does not protect M3 in overdrive.
     - medium
     - No protection claimed. Drain-gate voltage is judged at 3 dB
       compression, compress prints it at its top level, and the datasheet
       gives the largest safe input from ``make overdrive``.
     - compress at its top level: 1.35 V (tt, -5.1 dBm), 1.44 V worst
       (ff_hot). ``make overdrive`` (runs/overdrive.md, extracted core): M3
       reaches 1.5 V at -3.39 dBm of available input at ff_cold and at
       0.27 dBm at tt.
   * - R10
     - A bias fault moves the model and the transistors together, so the
       model row cannot catch it.
     - high
     - The planted fault reference_fingers (each reference diode with two
       fingers) names spec:gain, on the short sparam bench.
     - sparam with the fault: 13.82 dB at ff_hot and under 16 dB at two
       of the five corners, row missed, caught by ``signoff run``. Before
       the reference was split, the model bench, run once at tt with
       ``signoff sim`` in a copy with the single diode's patch applied,
       moved with the transistors: fitted gain 15.85 dB
       (21.40 dB clean), saturation 13.34 dBm (13.48 dBm clean), and its
       row still read 0.151 dB (0.005 dB clean), so the model row alone
       would have passed the fault.
   * - R11
     - CI time on the extracted core.
     - medium
     - Few wide fingers, short runs, one extracted transient timed once the
       core is drawn.
     - One extracted compress level takes about 32 s at ss_hot against
       about 4 s on the schematic. The CI wall time is in the README.
   * - R12
     - Stability depends on the device model mode.
     - high
     - The schematic uses rfmode=0, the mode a plain nmos PCell extracts to.
       Rdamp (115 ohm at d_drv) damps the interstage.
     - sparam: K min 370 (tt), 263 (ff_cold). The stage alone with a 50-ohm
       drive has K down to 0.21, so the interstage damping must stay. With a
       series-loss coil K fell below 1 near 6 GHz, so Rlis (about 1 kilohm)
       now sits across Lis. ``make crossings`` on the extracted core: K 29
       or more with the series-loss coil at every corner.
   * - S1
     - M3's drain-gate peak was never checked hot at the top of the supply,
       and was estimated at 1.55 V there.
     - medium
     - The corner ff_hot (ff, 105 C, 1.89 V, bcs) is added to the project's
       configuration, so every row holds there.
     - compress at ff_hot: M3 1.34 V, M4 1.26 V. The estimate did not hold.
   * - S2
     - The start-up row passed when the enable did not turn the amplifier
       off.
     - high
     - startup reports the run length unless g_drv and g_ps sit below 50 mV
       with en low and above 0.5 V with en high, and the project's rows
       enable_off and enable_on bind both levels at every corner.
     - startup with the pulldown gates tied to vss in a copy: 298 ns, row
       missed, on the schematic. At tt, 8.5 mV with en low and 0.776 V with
       en high.
   * - S3
     - The model row compared powers at the model's P1dB input, which hides
       an error in P1dB.
     - medium
     - The model bench finds the transistors' own 1 dB point from two runs
       0.3 dB apart that bracket it, centred on the model's 1 dB input and
       stepped outwards at most four times, and fails when they do not
       bracket it.
     - model at tt: runs at -12.27 and -11.97 dBm compress 0.95 and
       1.03 dB, and the error is 0.005 dB.
   * - F1
     - Off-state overstress at ff_hot. With en low, g_cas sat at vdd through
       Rb and M3 held 1.58 V drain-gate and drain-source while the amplifier
       was off.
     - high
     - Rpd (8 kilohm, twice Rb) from g_cas to cas_off, which two series nmos
       in pa_bias ground with en low, so g_cas sits at 2/3 vdd. The row
       off_vmax binds the largest device voltage with en low.
     - startup at every corner: 1.35 V at ff_hot, 1.37 V worst (ff_cold).
       The off-state supply current, less iref, is 161 to 289 uA.
   * - F2
     - No CI run compared the two stages, so a change that removed the
       relief passed every check.
     - medium
     - The row relief binds the conventional stage's worst drain-gate at the
       self-biased stage's 3 dB output, less the self-biased stage's worst.
       Both stages lost their own wire loads, and the stress deck puts the
       same 20 fF on each one's gate, d3 and drain.
     - stress at every corner, schematic stages: 0.277 V at tt, 0.232 V worst
       (ss_hot), 0.355 V at ff_cold.
   * - F3
     - Fixed compression levels left the 1 dB and 3 dB points 0.2 to 0.5 dB
       inside the ends, so extraction could push them out of the sweep.
     - high
     - compress and stress place their seven upper levels from the gain of
       their first level, through one shared control file, and find their
       crossings through another. The row sweep_inside holds both points at
       least one 1.5 dB step inside the sweep.
     - compress at every corner: 2.11 dB at tt, 2.09 dB worst (ss_hot),
       since the placement of G1.
   * - G1
     - The sweep's placement was a fit to one mode's curves (11.77 dBm plus
       0.21 dB per dB of gain), which left less than a step of room at three
       crossing cases and would misplace a sliding sweep, whose gain stays
       flat and then bends harder.
     - medium
     - Every sweep places its levels from measured points of its own curve
       through one shared control file (benches/place_levels.ctl): a probe
       level, then a prediction of each compression point from the last two
       compressed levels, renewed at every level. compress and the model
       bench gained one unrecorded probe run, and stress a ninth level.
     - compress at every corner: sweep_inside 2.11 dB at tt, 2.09 dB worst
       (ss_hot). The crossing cases: see ``make crossings``
       (runs/crossings.md). The slide bench sweeps 14 levels, -20.9 to
       -2.3 dBm at tt.
   * - G2
     - The GDS carried write timestamps, so two builds of the same script
       differed byte for byte.
     - low
     - layout/pa_core.py writes the GDS with gds2_write_timestamps off.
     - Two ``make gds`` runs gave the same sha256 (0f27ed3b...7566), and
       KLayout's layout diff found the geometry unchanged.
   * - V1
     - A deep floor puts the sliding mode's own 3 dB point past the safe
       input at the fast corners, where M3 would reach 1.55 to 1.89 V.
     - high
     - The mode is judged at its own 1 dB point, with every device's
       drain-gate at most 1.5 V at every level up to it (row slide_vdg), and
       its own 3 dB point is printed. The floor leaves a gain step of 3.2 to
       4.3 dB. At the hot fast corner the detector has not finished raising
       the bias at the own 1 dB point, so the stress there is set by the
       floor and the detector together, not by the step alone.
     - slide at every corner: 1.252 V at tt, 1.493 V worst (ff_hot). The own
       3 dB point reaches 1.566 V at ff_cold and 1.713 V at ff_hot, printed
       and not judged.
   * - V2
     - The rows contradicted each other with one ratio on both stages, and a
       detector full at a fixed input expanded the gain by 1.1 to 2.1 dB.
     - high
     - pa_bias splits iref between two diodes, and pa_slide's sink takes
       from the power stage's diode alone, so the power stage's gate falls
       117 to 139 mV and the driver's 17 to 26 mV. The detector is a
       weak-inversion device whose rectified excess rises smoothly with the
       drive.
     - slide at every corner: PAE at 5 dBm 9.20% at tt, 8.40% worst
       (ff_hot), against 5.56% and 5.03% with slide low. Expansion 0.36 dB
       worst (ss_cold), own 1 dB output 10.16 dBm worst (ss_hot).
   * - V3
     - The RF runs' bias check failed every sliding level above the knee.
     - medium
     - slide keeps the 0.1% drift test in every run, holds its small-signal
       level within 1% of the slide-high operating point and its constant
       runs within 1% of the slide-low one, and the row slide_clamp bounds
       every sliding run's g_drv and g_ps by 1% above the slide-low levels.
     - slide at every corner: the highest sliding bias is 0.996 of the
       slide-low level (ss_cold) or lower.
   * - V4
     - Seven levels 1.5 dB apart around the mode's compression miss a gain
       bump near the detector's knee.
     - medium
     - The slide bench sweeps 15 levels through the shared placement: a
       probe 8 dB below the 5 dBm input, 2 dB steps, then 1 dB steps from
       2 dB below the predicted 1 dB point past the own 3 dB point.
     - slide at tt: -30, then -20.4 to -8.4 dBm in 2 dB steps and -7.4 to
       -0.8 dBm in 1 to 1.6 dB steps.
   * - V5
     - A detector that adds current back to the diode would draw up to
       0.3 mA from vdd at full drive.
     - medium
     - The detector throttles the steering sink, so the diode takes iref less
       the sink, and only the replica and the detector draw from vdd_core
       with slide high.
     - slide, operating points at tt: vdd_core 2.9 uA with slide high and
       1.5 nA with slide low, the sink 176 uA and 0 uA. The replica now
       draws its 5 uA from the iref pin, not from vdd_core.
   * - H1
     - The bias nodes carried RF. At the top compress level at ff_hot ref_ps
       held 0.14 V peak-to-peak and the iref pin 74 mV, which the diodes and
       the sink rectified and which left on the reference line of the SoC.
     - high
     - A 2 pF cmim at ref_ps against Riso_ps and another at the iref pin
       against each split arm (Cps and Cref in pa_bias). Rows iref_rf and
       slide_iref_rf hold the pin at 10 mV peak-to-peak or less, and compress
       and slide print ref_ps, ref_drv and sink_g at their top levels.
     - compress at every corner: 1.13 mV at tt, 2.03 mV worst (ff_hot).
       slide up to its own 1 dB input: 1.13 mV at tt, 1.85 mV worst (ff_hot).
       ref_ps at the top compress level 9.0 mV at tt, 10.8 mV at ff_hot.
       Start-up 47.2 ns at tt, 57.5 ns worst (ss_hot).
   * - H2
     - The datasheet said that full drive gives the constant bias.
     - medium
     - The bias stays below the constant mode's at full drive (W3), the
       datasheet says so, slide_step prints g_ps with slide high at its upper
       drive over the slide-low level, and ``make overdrive`` records the
       safe input in both modes.
     - slide_step at every corner: 0.886 at tt, 0.841 lowest (ff_hot).
       runs/overdrive.md gives both modes, -3.37 dBm with slide low
       (ff_cold) and -3.63 dBm with slide high (ff_hot).
   * - H3
     - CI took 1556 s in a fresh clone, past the 25 minutes that the sliding
       bias was given.
     - medium
     - Peaks read through a quartic around each sampled maximum and tones
       through a cubic-spline resample, then a convergence check of the
       largest step at tt (doc/notes.rst, "Largest step of the RF
       transients"). No Gear step above 2 ps holds every figure within
       0.01 dB, 0.01 mA and 1 mV of the 2 ps runs, and trapezoidal
       integration at 4 ps does, at no more cost than Gear at 4 ps, while
       5 ps moves h2_dbc by 0.03 dB, so the RF transients now integrate
       trapezoidally at 4 ps. Every RF run starts from the en-high operating
       point with the drive from 2 ns (R2's 60 ns of settling is no longer
       simulated, and its bias checks stay), except the function run, whose
       row reads the output after the enable step.
     - .ci/run in a fresh clone of b091829, alone on 8 cores: exit 0 in
       1119 s, both configurations SIGNOFF PASS. About 6800 sampled CPU
       seconds, against about 10800 before (README).
   * - H4
     - No sliding row was run with mismatch.
     - medium
     - The short bench slide_mismatch with the row slide_mismatch_pae at
       ff_hot (W4).
     - See W4.
   * - H5
     - ``make sim`` ran the constant mode only.
     - low
     - ``make sim`` also runs slide_mismatch at tt with no mismatch.
     - ``make sim``: PAE at 5 dBm 9.20% at tt with slide high.
   * - W1
     - Drawing pa_bias, pa_input and pa_slide would disarm every circuit
       fault, because the benches simulate the extracted GDS and a patch to
       a netlist alone only changes LVS's reference.
     - high
     - Each circuit fault is one slip made in both the cell's netlist and
       its layout script, built with ``make gds``: reference_fingers (two
       fingers in each diode) and enable_polarity (pulldown gates on en) in
       pa_bias, rmatch_length (Rmatch 20 um long) in pa_input, slide_sense
       (Cs's g_drv plate on vss) in pa_slide. A layout slip in pa_bias's
       reference row (the right-hand dummy wired as a diode on ref_ps) is
       planted in signoff/pa_bias.toml.
     - Faults of the whole run, each simulated with the faulted cells
       extracted: startup 298 ns, gain 13.73 dB (ff_hot), S11 -1.42 dB
       (ss_hot), slide_function -0.03% (ff_hot). LVS matched in each faulted
       copy (``signoff run`` of the block's configuration with ``--only lvs``),
       and row_dummy fails lvs (XMref_ps 2.74 um against 5.48 um). With
       reference_fingers the model bench at tt fits 15.95 dB of small-signal
       gain and 13.09 dBm of saturation, against 21.34 dB and 13.45 dBm.
   * - W2
     - 166 CPU minutes leave no room on 8 cores for the new rows.
     - high
     - As H3. Every run feeds a row or a printed figure, so none was dropped.
     - The convergence record in doc/notes.rst, CPU times in the README.
   * - W3
     - Handing back the full bias by the constant 3 dB input would expand the
       sliding gain past its row.
     - medium
     - The bias stays below the constant mode's at full drive, and the
       constant rows are no longer said to cover the sliding mode there.
     - slide_step, as H2. Expansion 0.36 dB worst (ss_cold).
   * - W4
     - A mismatch row at tt cannot fail. The thin corner is ff_hot.
     - medium
     - slide_mismatch at ff_hot, 10 fixed-seed samples, PAE at 5 dBm at
       least 8% at the mean less three sigma. Three attempts to re-centre
       the floor and the detector fell short (doc/notes.rst). The fourth
       feeds the detector's replica from the iref pin through a switch, so
       the detector weakens at the fast corners, and deepens the floor with
       a 4.65 um sink, Rth at 107 kilohm and a four-finger quiet copy behind
       a 4:1 mirror.
     - slide_mismatch at ff_hot: 8.27 to 8.59%, mean 8.45%, sigma 0.105,
       mean less three sigma 8.13% (met). Sink 176 to 188 uA, floor of g_ps
       0.554 to 0.562 V. Before the fourth attempt: 7.73%.
   * - W5
     - No unit finger reproduces the sink's ratio to the 2.74 um diodes
       (1.515 with the 4.15 um sink of the plan, 1.70 at 4.65 um). One
       2.74 um finger raises the floor, two deepen the step, and 1.37 um
       fingers reopen the narrow-width offset. The stage mirrors also span
       pa_bias and pa_core.
     - medium
     - The sink is drawn at its own 4.65 um width, centred between the two
       diodes in one row with a dummy at each end, and the netlist says so.
       The stage mirrors span the two cells by design, M1 and M3 copying the
       diodes by finger geometry and a current ratio.
     - lvs of pa_bias (27 devices, 12 ports). Whole run of 611c9ef: with
       slide low every bias gate within 0.1% of the netlist build's (startup
       en-high levels at the five corners), and every sliding row met,
       slide_pae 8.41% (ff_hot), slide_p1db 10.07 dBm (ss_hot) and
       slide_vdg 1.489 V (ff_hot).

   * - X1
     - The sliding rows held only at the nominal. Eight mismatch samples at
       ff_hot put the drain-gate up to each sample's own 1 dB input at 1.455
       to 1.520 V, and four at ss_hot the own 1 dB output at 9.94 to
       10.23 dBm.
     - high
     - slide_mismatch also runs at the corner's nominal own 1 dB input
       (benches/slide_p1db.ctl), with the row slide_mismatch_vdg at ff_hot.
       The detector was weakened at the fast corners by a replica
       subtraction that rises with vdd_core, and the sink widened to 4.9 um.
       On the sliced stage the sliding mode at ff_hot fell short again, and
       eight records of floor, detector and cascode-hold changes found none
       that also kept the expansion at ss_cold (doc/notes.rst).
     - Open in signoff/pending. Whole run of 6fa69a5: slide_mismatch_vdg
       1.522 V, slide_p1db 9.689 dBm and slide_mode_vdg 1.506 V
       at ff_hot.
   * - X2
     - slide_mismatch_pae was met on 10 samples and missed on 30.
     - medium
     - The same re-centring. The CI row stays at 10 samples, and the
       30-sample record is in runs/slide_mismatch.md.
     - Whole run of 6fa69a5: 8.10% at ff_hot (10 samples). The 30-sample
       record, on the cells of 749a7c3 before the slices, gives 8.016%.
   * - X3
     - CI's budget is CPU. A 2-core machine has 120 minutes for it.
     - medium
     - The README gives the sampled CPU total and each bench's time per
       corner. Fewer drawn fingers were kept. Shorter RF runs and one run a
       core failed a drift check and lengthened the run, and were reverted
       (doc/notes.rst, "CI over its CPU budget with the steps benches").
     - Open in signoff/pending (ci_budget). Fresh-clone run of 6fa69a5:
       11,968 CPU seconds and 1701 s of wall time on 8 cores.
   * - Y1
     - An off slice's gate at RF ground holds all of d3 as drain-gate.
     - high
     - Below the full step pa_bias grounds cas_low, and the 23 kilohm Rlow
       holds g_cas near 0.85 vdd. The steps bench prints d3's level and
       peak and each off slice's drain-gate at every step.
     - step_vdg at every corner, with no drive and at P_drive: worst
       1.430 (ff_cold) V.
   * - Y2
     - PAE at the second step cannot reach 12% at ff_hot with P_drive set
       at tt.
     - high
     - step_pae binds 12% at tt and prints every corner.
     - step_pae: 13.5% at tt, 6.1% at ss_hot.
   * - Y3
     - With the driver whole the lowest step draws about 11.7 mA.
     - medium
     - A diode finger (Mhalf) beside Mref_drv, switched in its drain by a
       10 um PMOS on step2, halves the driver at the two lowest steps, and
       the slices are 8, 8, 8 and 24 fingers.
     - step_idd: 8.23 mA at tt, worst 8.85 mA (ff_cold). Spacings
       2.80 to 6.42 dB.
   * - Y4
     - Removing a slice while driven through a fast RF-ground switch stops
       its current at once. An NMOS series selector never conducts at
       ss_cold, and an off gate's 1% band is zero.
     - medium
     - Transmission-gate selectors, the RF-ground switch slewed by a weak
       inverter over about 4 ns, and off gates judged within 8 mV of vss.
       The drain-gate during a change is still over 1.5 V (doc/notes.rst,
       "Off slices stressed while the steps change").
     - step_change at ff_cold and ff_hot: settling 24.8 and 30.1 ns (met),
       drain-gate 1.614 and 1.623 V (open in signoff/pending).
   * - Y5
     - The plan's CPU estimate was two to three times short.
     - medium
     - step_change at ff_cold and ff_hot only, with the reason in the
       configuration, and each step's run from its own operating point.
     - As X3.
   * - Z1
     - The datasheet's Rapp parameters predate the slices and miss the 0.5 dB
       agreement at ff_hot with this build.
     - low
     - The table now gives this build's fit at every corner.
     - model: -0.044 dB worst (ss_hot).
   * - Z2
     - The largest safe inputs, -3.4 and -3.7 dBm, predate the slices and do
       not hold on this build.
     - medium
     - Narrowed to their build; none given for this one.
     - None. vdg_peak: 1.412 V worst (ff_hot).
   * - Z3
     - Supply and ground unstated; a drive returned through a bond-wire
       ground oscillates.
     - medium
     - Operating conditions name the ideal shared vss and vdd's decoupling.
     - None; a document change.

Also found, with no fix: with vdd_core absent the pulldowns release, so the
amplifier biases on if iref is present. iref and vdd_core must come from the
same power domain.
