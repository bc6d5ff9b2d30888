Design review
=============

The plan was reviewed before design work by readers who had no part in it and
who had only the requirements and the plan. They worked concrete cases through
it and reported faults that they could show. A second reading of the plan
against the specification added the cases S1 to S3. The table keeps each
finding with the test or run that covers it here. Figures at typical come from
``signoff run signoff/pa.toml`` on the schematic unless another run is named.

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
     - startup at every corner: 31.8 ns at tt, 38.5 ns worst (ss_hot).
   * - R2
     - RF benches measured while the bias was still settling.
     - high
     - The envelope starts at 60 ns, the window ends at 100 ns, and a run whose
       bias gates drift over 0.1% or sit over 1% from their en-high levels fails.
     - compress and function at every corner: g_cas offset 0.055%, drift
       0.0072% at -10 dBm (function, tt).
   * - R3
     - The start-up figure could not fail with a wrong-polarity pulldown.
     - medium
     - Settling measured against the en-high .op levels, 300 ns runs, and a
       gate that never settles reports the run length.
     - startup with the pulldowns on en in a copy: 298 ns, row missed.
   * - R4
     - M3 and M4 exceed the kit's 1.5 V drain-source rating at 3 dB
       compression, and M2 would at a 1.2 V cascode gate.
     - high (device rating)
     - Kept as a stated limitation of the two-device stack. The driver's
       cascode gate sits at 1.4 V, and compress prints vds beside vdg.
     - compress: M3 1.57 V, M4 1.80 V drain-source, M2 1.33 V.
   * - R5
     - The gate share k was underestimated from Cgd4 alone.
     - high
     - k is the measured V1(g_cas)/V1(d_ps). Cb was swept at ff_cold by plus
       and minus 20% and set at 1.7 pF.
     - compress: k = 0.216 (tt), 0.244 (ff_cold), peak 1.359 V at ff_cold.
   * - R6
     - Off-state overstress of M3 with d3 floating near vdd.
     - high
     - Rbleed (rhigh, 20 kilohm) from d3 to vss, and off_vmax_v over every
       device with en low.
     - startup: 1.41 V (tt), 1.49 V (ff_cold). Still 1.58 V at ff_hot, listed
       in signoff/pending.
   * - R7
     - Eight compression levels too coarse near 3 dB.
     - medium
     - One small-signal level and seven 1.5 dB apart, a bench that fails when
       the 3 dB or 1 dB point is not bracketed by adjacent levels, and a ninth
       run at the interpolated 3 dB input.
     - compress: ninth run at -7.41 dBm for a 3 dB input of -7.54 dBm.
   * - R8
     - Load line and current budget short, with 0.6 to 1.3 dB of match loss.
     - medium
     - Stage current 24 mA, a load of about 70 ohm at d_ps, Ltrap of 5 nH.
     - compress: 11.44 dBm, 32.1 mA, 1.66 V fundamental at d_ps.
   * - R9
     - The driver does not protect M3 in overdrive.
     - medium
     - No protection claimed. Drain-gate voltage is judged at 3 dB
       compression, and compress prints it at its top level.
     - compress at -5 dBm: 1.38 V (tt), 1.48 V (ff_cold).
   * - R10
     - A bias fault moves the model and the transistors together, so the
       model row cannot catch it.
     - high
     - The reference-finger fault names spec:gain.
     - Not built yet: the model bench and the planted faults are in
       signoff/pending.
   * - R11
     - CI time on the extracted core.
     - medium
     - Few wide fingers, short runs, one extracted transient timed once the
       core is drawn.
     - Not built yet: the drawn core is in signoff/pending. One 100 ns
       transient of the schematic takes about 6 s.
   * - R12
     - Stability depends on the device model mode.
     - high
     - The schematic uses rfmode=0, the mode a plain nmos PCell extracts to.
       Rdamp (115 ohm at d_drv) damps the interstage.
     - sparam: K min 433 (tt), 303 (ff_cold). The stage alone with a 50-ohm
       drive has K down to 0.21, so the interstage damping must stay. The
       series-loss coil check is in signoff/pending.
   * - S1
     - M3's drain-gate peak was never checked hot at the top of the supply,
       and was estimated at 1.55 V there.
     - medium
     - The corner ff_hot (ff, 105 C, 1.89 V, bcs) is added to the project's
       configuration, so every row holds there.
     - compress at ff_hot: M3 1.31 V, M4 1.29 V. The estimate did not hold.
   * - S2
     - The start-up row passed when the enable did not turn the amplifier
       off.
     - high
     - startup reports the run length unless g_drv and g_ps sit below 50 mV
       with en low and above 0.5 V with en high, and the project's rows
       enable_off and enable_on bind both levels at every corner.
     - startup with the pulldown gates tied to vss in a copy: 298 ns, row
       missed. At tt, 8.5 mV with en low and 0.776 V with en high.
   * - S3
     - The model row compared powers at the model's P1dB input, which hides
       an error in P1dB.
     - medium
     - The model bench must find the transistors' own 1 dB point from runs
       that bracket it, and fail when they do not.
     - Not built yet: the rule stands in the model row's pending entry.

Also found, with no fix: with vdd_core absent the pulldowns release, so the
amplifier biases on if iref is present. iref and vdd_core must come from the
same power domain.
