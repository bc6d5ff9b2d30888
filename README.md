# moiety-stack

moiety-stack is a 2.4 GHz transmit power amplifier for a Bluetooth SoC in IHP SG13G2.
It runs from the 1.8 V rail (1.71 to 1.89 V) on thin-oxide sg13_lv transistors only, and delivers at least 9 dBm at 3 dB compression into 50 ohm.
A plain cascode driver with a resistive input match feeds, through a tuned interstage, a self-biased cascode power stage.
The power stage's cascode gate takes its DC level from its own drain through Rb and is held to ground by Cb, so it follows an in-phase share of the drain swing and the two stacked devices split the drain-gate stress (see "A 2.4-GHz 0.18-um CMOS Self-Biased Cascode Power Amplifier", Section II).
A lumped L-match with a second-harmonic trap presents about 72 ohm to the stage, and a current mirror from a 0.5 mA reference biases both common-source gates, which the enable input grounds.
With en low, pa_bias also grounds cas_off, so Rpd pulls the cascode gate to 2/3 vdd and no device of the stack holds more than 1.5 V while the amplifier is off.
A second mode, the sliding bias, goes beyond the specification. With the slide pin high, a sink in pa_bias steers part of the power stage's reference to ground at small drive, and a detector on g_drv in pa_slide lowers the sink's gate (sink_g) as the drive rises and hands part of the reference back, so the amplifier draws about 19 mA instead of 32 mA at 5 dBm of output, for 3.2 to 4.3 dB less gain (slide bench of the whole run below).
With slide low the bias is constant, every row of the specification is judged in that mode, and it is the default.
The power steps also go beyond the specification. The power stage's M3 is a base slice and three slices, and the step pins step1 to step3 (a thermometer code) select them, so the output falls from about 11 dBm to about -5 dBm at tt over four steps, 4.2 to 6.2 dB apart at a fixed drive, and each step draws the current of its own output (the Bluetooth Core Specification's power control for class 1, Vol 2, Part A, Section 3). With all three pins high the amplifier is at its full step, which every other figure describes.

doc/datasheet.rst is the user guide: ports, operating conditions, the electrical figures at every corner, the off state, the largest safe input, the modulated drive and the limitations.

```
rf_in -[pa_input]- g_drv -[pa_driver]- d_drv -+- Lis || Rlis - is_mid -+-[Cblk ]- g_ps  -+-[pa_stage]- d_ps -[pa_outmatch]- rf_out
        Cdc, Rmatch,   |    M1, M2        |   Cis, Rdamp               +-[Cblk1]- g_ps1 -+  M3 base and slices  Lfeed, Cout,
        bypass         |        | vcas_drv Lload to vdd                 +-[Cblk2]- g_ps2 -+  1 to 3 (8, 8, 8,    Ltrap, Ctrap
          vb_drv       |        |                                       +-[Cblk3]- g_ps3 -+  24 fingers), M4,
            |          |        |                                                        |  Rb, Cb, Rbleed,
            |          |        |                                                        |  Rpd, Rlow
            |          |        |                                                        |   | cas_off, cas_low
            +-- Riso --|--[pa_bias: iref, en, step1 to step3, vdd_core; diodes ref_drv and ref_ps, Mhalf,
                       |   steering sink, one Riso and selector a slice, cascode pulls]---+---+
                       |                           ref_ps |  ^ sink_g, slide_on
                       +--- Cs ---[pa_slide: detector, replica, quiet mirror; slide, vdd_core]
                  pa_core = pa_driver + Cis + Rdamp + four Cblk + pa_stage; the coils, Rlis and pa_outmatch stay outside the drawn blocks
```

## Layout

Four blocks are drawn, each by its own klayout.db script in layout/ with the kit's PCells, and `make gds` writes them into build/gds without timestamps.
`make plots` renders the PNGs below.
Each block signs off alone in its own configuration (DRC with no error, an LVS match, extraction and one row of its own), and the whole PA is simulated with all four extracted (capacitance only).

| block | size (um) | area (um^2) | contents |
| --- | --- | --- | --- |
| pa_core | 139.3 x 62.1 | 8649 | driver, M3's four slices (base in the middle) beside M4, Cis and one Cblk a slice above them, Cb at the right |
| pa_bias | 115.5 x 60.7 | 7011 | reference row with the switched driver finger, divider, split arms, one Riso and selector a slice, pulldowns, cascode pulls, enable inverter, Ccas, Cref and Cps |
| pa_slide | 45.4 x 24.0 | 1091 | detector and quiet-mirror rows, replica and its subtraction mirror, Rth, Rrep, Rsub and Rdb (each one bent rhigh), Cs and Cth, slide buffer |
| pa_input | 129.2 x 62.4 | 8062 | Cdc and Cbyp with Rmatch between them |

The stage's drain, M3's source and pa_core's ground strap run on TopMetal1 and TopMetal2, sized for 33 mA at 105 C from the SG13G2 Process Specification, section 2.15.
Every matched group lies in one block.
In pa_bias the reference row holds a dummy, Mhalf, Mref_drv, Msink, Mref_ps and a dummy at one orientation, with the sink at its own 4.9 um width centred between the 2.74 um diodes.
No unit finger reproduces the sink's ratio of 1.79 to the diodes, so none is used.
Rtop and Rbot are nine equal 4.8 um rhigh units interleaved B T B B B B B T B, and the two split arms lie side by side in one orientation.
In pa_slide, Mdet sits in the middle of Mdet_ref's four equal fingers and Mq_out in the middle of Mq_in's four, each row with a dummy at both ends. Cs sits over Mdet's gate with det_g on its top plate, so that the bottom plate's load falls on g_drv and det_g stays light.
The stage mirrors span two blocks by design: M1 and M3 in pa_core copy the diodes in pa_bias by finger geometry and a current ratio.

![pa_core layout](doc/pa_core_layout.png)
![pa_bias layout](doc/pa_bias_layout.png)
![pa_slide layout](doc/pa_slide_layout.png)
![pa_input layout](doc/pa_input_layout.png)

## Results

The figures below come from one `signoff run signoff/pa.toml` of commit 6fa69a5, run by `.ci/run` in a fresh clone, in which pa_core, pa_bias, pa_slide and pa_input are their extracted layouts (capacitance only) and pa_outmatch is its netlist, with the coils modelled at Q = 10.
The build since differs from it in documents and in a reverted bench change only.
signoff labels the rows "met on the schematic" only because coil, pa_outmatch and pa_stage_conv (the stress bench's conventional stage) are simulated from their netlists. Every drawn block is extracted.
The corners are tt (1.8 V, 27 C), ss_hot (1.71 V, 105 C, wcs passives), ss_cold (1.71 V, -40 C, wcs), ff_cold (1.89 V, -40 C, bcs) and ff_hot (1.89 V, 105 C, bcs).
Every figure of the project assumes an ideal vss that is also the return of the rf_in drive and of the load, and vdd decoupled to vss at the amplifier (doc/datasheet.rst, "Operating conditions").
The run passed its lock check, met 39 of its 43 rows in 1524 s, with the four others open in signoff/pending, and caught all 5 planted faults in 156 s, so it ended in SIGNOFF OPEN.

| row | limit | tt | worst | at |
| --- | --- | --- | --- | --- |
| output power at 3 dB compression | at least 9 dBm | 11.30 dBm | 10.84 dBm | ss_hot |
| peak drain-gate voltage at 3 dB compression | at most 1.5 V | 1.294 V | 1.412 V | ff_hot |
| small-signal gain, 2.44 GHz | at least 16 dB | 21.09 dB | 18.36 dB | ss_hot |
| PAE at 3 dB compression | at least 15% | 23.1% | 19.4% | ff_hot |
| S11, 2.402 to 2.48 GHz | at most -7 dB | -9.80 dB | -9.06 dB | ff_cold |
| supply current at 3 dB compression | at most 40 mA (tt) | 32.6 mA | | |
| Rollett K, 0.1 to 10 GHz | above 1 | 1517 | 1452 | ff_cold |
| enable to bias within 1% | at most 100 ns | 48.1 ns | 58.6 ns | ss_hot |
| output from a -10 dBm drive | at least 3 dBm | 9.45 dBm | 7.46 dBm | ss_hot |
| gain over 20 mismatch samples, tt | at least 16 dB | | 20.75 dB | sample 3 |
| model P1dB minus the transistors' (model bench) | within 0.5 dB | | -0.044 dB | ss_hot |
| PAE at 3 dB compression, tt (stretch) | at least 30% | 23.1% (missed) | | |
| AM-PM up to 1 dB compression, tt (stretch) | at most 10 deg | 4.54 deg | | |
| g_drv and every g_ps with en low (project row) | at most 50 mV | 2.9 mV | 5.6 mV | ss_hot |
| g_drv and g_ps with en high (project row) | at least 0.5 V | 0.776 V | 0.697 V | ff_hot |
| largest device voltage with en low (project row) | at most 1.5 V | 1.294 V | 1.375 V | ff_cold |
| stress relief, conventional less self-biased (project row) | at least 0.15 V | 0.282 V | 0.240 V | ss_hot |
| room beyond both compression points in the sweep (project row) | at least 1.5 dB | 2.12 dB | 2.09 dB | ff_hot |
| RF on the iref pin, peak-to-peak, every compression level and the 3 dB run (project row iref_rf) | at most 10 mV | 1.27 mV | 2.18 mV | ff_hot |

Against the whole run of commit 611c9ef, before the slices, the small-signal gain fell by 0.2 to 0.3 dB and the 3 dB output by 0.1 dB, and the drain-gate peak at 3 dB compression rose from 1.373 V (ss_cold) to 1.412 V (ff_hot).
The netlist-against-netlist comparison is in doc/notes.rst, "Full step before and after the slices".

### Power steps

The step pins select 8, 16, 24 or 48 of M3's fingers (steps 0 to 3), and below the full step the cascode gate is held near 0.85 vdd and, at steps 0 and 1, the driver runs at half its current (doc/datasheet.rst, "Power steps").
The steps bench drives every step at P_drive, -7 dBm of available input, chosen at tt near the full step's 3 dB input. TX power table of the whole run of commit 6fa69a5 (output, supply current, PAE), slide low:

| step (output dBm / supply mA / PAE %) | tt | ss_hot | ss_cold | ff_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| step 3 | 11.21 / 32.6 / 22.2 | 9.51 / 31.0 / 16.5 | 11.70 / 31.5 / 27.1 | 11.74 / 33.5 / 23.3 | 9.75 / 33.3 / 14.7 |
| step 2 | 7.00 / 19.9 / 13.5 | 3.13 / 18.0 / 6.1 | 6.67 / 19.1 / 13.7 | 8.93 / 21.4 / 18.9 | 6.10 / 20.2 / 10.2 |
| step 1 | 0.90 / 12.5 / 4.7 | -2.98 / 11.4 / 1.6 | 0.40 / 11.9 / 4.5 | 3.38 / 13.4 / 7.9 | 0.42 / 12.9 / 3.8 |
| step 0 | -5.32 / 8.2 / 0.8 | -9.40 / 7.6 / -0.5 | -6.01 / 7.8 / 0.5 | -2.51 / 8.9 / 2.3 | -5.47 / 8.6 / 0.7 |

| row (project's own, slide low, at P_drive) | limit | tt | worst | at |
| --- | --- | --- | --- | --- |
| each step below the next, the smallest spacing | at least 2 dB | 4.21 dB | 2.80 dB | ff_cold |
| the largest spacing | at most 8 dB | 6.22 dB | 6.42 dB | ss_hot |
| output at the lowest step | at most 4 dBm | -5.32 dBm | -2.51 dBm | ff_cold |
| drain-gate on every device at every step, at rest and at P_drive | at most 1.5 V | 1.349 V | 1.430 V | ff_cold |
| off gates' level | at most 8 mV | 0.03 mV | 0.07 mV | ss_cold |
| PAE at the second step (tt bound, printed elsewhere) | at least 12% | 13.5% | 6.1% (ss_hot, printed) | |
| supply current at the lowest step | at most 10 mA | 8.23 mA | 8.85 mA | ff_cold |
| S11 in band, every step | at most -7 dB | -9.80 dB | -9.06 dB | ff_cold |
| Rollett K, every step | above 1 | 1517 | 1452 | ff_cold |
| step change at ff_cold and ff_hot: every gate settled | at most 100 ns | | 30.1 ns | ff_hot |
| step change at ff_cold and ff_hot: drain-gate (open) | at most 1.5 V | | 1.623 V | ff_hot |

The small-signal gain is 21.1, 14.7, 8.3 and 2.1 dB from the full step down at tt (sparam_steps).
The drain-gate during a step change stays open in signoff/pending, with its four records in doc/notes.rst ("Off slices stressed while the steps change").

![Power steps](doc/pa_steps.png)

The paragraphs and tables below, up to the sliding rows, give the whole run of commit 611c9ef, before the slices, where no other run is named.
At 3 dB compression the worst drain-gate voltage is Mpd_ref's at ss_cold, the static voltage of the iref pin, which the reference split raised (doc/notes.rst, "Reference pin raised by the split").
M3 and M4 peak at 1.34 V (ff_hot) and 1.33 V (ff_cold).
With the 2 pF filters Cps and Cref in pa_bias, the iref pin carries at most 2.01 mV over the ranges that its two rows bind, and 3.15 mV at the top of the sliding sweep (ff_hot).
Their charge slowed the enable settling at ss_hot from 48.3 to 57.5 ns when they were added, with pa_bias still a netlist (doc/notes.rst, "RF on the reference nets"), and with pa_bias extracted it is 57.9 ns.

The sliding bias mode is judged by the project's own rows, with slide high, at every corner of the whole run of commit 6fa69a5:

| row | limit | tt | worst | at |
| --- | --- | --- | --- | --- |
| g_ps rise from small signal to the 10 dBm drive (slide_function) | at least 3% | 5.92% | 4.15% | ff_hot |
| PAE at 5 dBm output | at least 8% | 9.29% | 8.52% | ff_hot |
| PAE at 5 dBm output, mean less three sigma of 10 mismatch samples at ff_hot (slide_mismatch_pae) | at least 8% | | 8.10% | ff_hot |
| drain-gate at the nominal own 1 dB input, mean plus three sigma of 10 samples at ff_hot (slide_mismatch_vdg, open) | at most 1.5 V | | 1.522 V | ff_hot |
| gain expansion up to its own 1 dB input | at most 0.5 dB | 0.22 dB | 0.49 dB | ss_cold |
| output at its own 1 dB compression (open) | at least 10 dBm | 11.47 dBm | 9.69 dBm | ff_hot |
| drain-gate peak up to its own 1 dB input | at most 1.5 V | 1.319 V | 1.498 V | ff_hot |
| RF on the iref pin, peak-to-peak, up to its own 1 dB input (slide_iref_rf) | at most 10 mV | 1.30 mV | 1.90 mV | ff_hot |
| bias over the slide-low level, every sliding run | at most 1.01 | 0.992 | 0.996 | ss_cold |
| bias settling after a 10 dB input step | at most 100 ns | 17.6 ns | 24.4 ns | ss_cold |
| drain-gate peak while slide toggles and en falls (open) | at most 1.5 V | 1.302 V | 1.506 V | ff_hot |
| S11 with slide high | at most -7 dB | -9.78 dB | -9.05 dB | ff_cold |
| Rollett K with slide high | above 1 | 2074 | 2030 | ff_cold |

The three open rows are listed in signoff/pending with their records in doc/notes.rst ("Sliding mode at ff_hot on the sliced stage", "Sliding drain-gate over mismatch").
On the sliced stage the sliding mode at ff_hot lost 0.45 dB of its own 1 dB output, most of it to pa_core's extracted wiring on d3, and no change of floor, detector or cascode hold that was recorded won it back without taking the expansion at ss_cold over 0.5 dB.
The paragraphs below, up to the side-by-side table, give the earlier runs that they name.

The slide_mismatch bench ran 10 fixed-seed mismatch samples at ff_hot. Their PAE at 5 dBm runs from 8.12 to 8.58%, with a mean of 8.40% and a standard deviation of 0.123%, so the mean less three sigma is 8.03% and the row is met with a thin margin. Their g_ps floor spreads over 555 to 567 mV and sink_g over 567 to 583 mV.
A separate `signoff sim signoff/pa.toml slide_mismatch --corner ff_hot --samples 30` on the same cells, whose first 10 samples are those of the whole run, gave 8.06 to 8.70% over 30 samples, with a mean of 8.36% and a standard deviation of 0.148%, so the mean less three sigma is 7.92%, under the 8% limit.
The row is therefore met on the 10 samples that signoff judges, but 30 samples miss it.
The 10-sample row is met after the detector's replica was fed from the iref pin through a switch, the sink widened to 4.65 um, Rth cut to 107 kilohm and the quiet copy given four fingers with a 4:1 mirror. The three attempts before it and this fourth are in doc/notes.rst, from "Sliding PAE spread at ff_hot" on.
With every block drawn, det_g's extracted wiring divided the drive that Cs couples from g_drv and cost the own 1 dB output at ss_hot, so Cs was grown from 4.5 to 4.8 um (about 34 fF) and det_g moved to its top plate (doc/notes.rst, "Sliding 1 dB output lost to det_g's wiring").
The thin margins of the sliding mode are the drain-gate peak up to its own 1 dB input (1.489 V at ff_hot), the output at its own 1 dB point (10.07 dBm at ss_hot), the gain expansion (0.34 dB at ss_cold) and the mismatch row itself (8.03% over 10 samples, 7.92% over 30).
The whole run of commit 611c9ef, before the slices, printed both modes side by side (slide and slide_step benches, every drawn block extracted):

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| small-signal gain, constant / sliding (dB) | 21.30 / 17.37 | 18.66 / 15.43 | 22.38 / 18.86 | 22.20 / 17.87 | 19.03 / 14.99 |
| gain step (dB) | 3.93 | 3.24 | 3.52 | 4.34 | 4.03 |
| PAE at 5 dBm, constant / sliding (%) | 5.56 / 9.22 | 6.07 / 9.73 | 6.12 / 9.87 | 5.13 / 8.73 | 5.03 / 8.41 |
| supply current at 5 dBm, constant / sliding (mA) | 31.6 / 18.8 | 30.2 / 18.5 | 30.2 / 18.6 | 32.6 / 18.9 | 33.0 / 19.4 |
| sliding own 3 dB point: output (dBm) / drain-gate (V) | 12.52 / 1.39 | 11.86 / 1.32 | 12.65 / 1.39 | 12.75 / 1.57 | 12.04 / 1.71 |
| sink gate sink_g, slide low / slide high (V) | 0.776 / 0.655 | 0.817 / 0.679 | 0.850 / 0.730 | 0.742 / 0.633 | 0.697 / 0.573 |
| drop across Rth (ref_ps less sink_g), slide high (mV) | -5.6 | +0.04 | +3.4 | -11.8 | -14.1 |
| g_drv / g_ps floor (V) | 0.755 / 0.649 | 0.794 / 0.679 | 0.833 / 0.733 | 0.722 / 0.621 | 0.671 / 0.559 |
| g_ps / g_drv at full drive over slide low (slide_step) | 0.884 / 0.980 | 0.888 / 0.979 | 0.924 / 0.988 | 0.886 / 0.980 | 0.840 / 0.967 |
| slide sweep's top level, available input (dBm) | -0.73 | -0.06 | -2.10 | -1.45 | 0.95 |
| RF there on iref / ref_ps / ref_drv / sink_g (mV peak-to-peak) | 1.82 / 13.8 / 121 / 32.1 | 1.59 / 10.6 / 115 / 31.8 | 1.29 / 10.8 / 89 / 26.7 | 2.33 / 15.7 / 128 / 33.4 | 3.15 / 16.4 / 172 / 40.2 |
| shift there of g_drv / g_ps / g_cas from the slide-high operating point (%) | +1.76 / +16.2 / -0.49 | +1.73 / +14.9 / -0.51 | +1.65 / +15.4 / -0.60 | +1.77 / +16.8 / -0.44 | +1.34 / +13.9 / -0.34 |

The detector never lifts a gate above its slide-low level, and it does not return the bias to that level at full drive either.
At slide_step's upper drive, placed near the constant mode's 3 dB input (-6.90 dBm at tt), g_ps with slide high sits at 0.840 (ff_hot) to 0.924 (ss_cold) of its slide-low level and g_drv at 0.967 to 0.988.
The sliding mode therefore runs a lower bias than the constant mode at the same drive, and its stress and largest safe input are its own.
With slide low the sink's switch is open and sink_g sits within 0.35 mV of ref_ps at every corner. With slide high and no drive, the drop across Rth is only the residue of the quiet-current cancellation, and sink_g stays within 15 mV of ref_ps.
The vdd_core rail draws 1.5 nA at tt with slide low and 1.2 to 5.7 uA with slide high (slide bench operating points).
With slide high the replica draws about 5 uA from the iref pin through Rrep. With slide low its switch is open and the pin carries none of it.

`make overdrive` (runs/overdrive.md) drove both modes from -8 to +6 dBm of available input in 2 dB steps at the five corners. Its record comes from the build of commit 4d68e59, with pa_core alone extracted and before the slices, and was not rerun on this build.
Its largest safe inputs (-3.37 dBm with slide low, M3 at ff_cold, and -3.63 dBm with slide high, M3 at ff_hot) hold for that build only: on this build -3.4 dBm with slide low and -3.7 dBm with slide high were seen taking a device past 1.5 V drain-gate (doc/datasheet.rst, "Largest safe input"), so no largest safe input is given for it.
The sliding mode's own 3 dB point is printed, not judged.

Each drawn block also signs off alone in its own configuration, with the block extracted and the rest of the amplifier from netlists.
One `signoff run` of each, on the cells of commit 611c9ef, ended in SIGNOFF PASS with DRC clean and an LVS match:

| configuration | own row | limit | tt | worst | at | area (um^2) | wiring (fF) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| pa_core.toml | core_function, output from a -10 dBm drive | at least 3 dBm | 9.72 dBm | 7.80 dBm | ss_hot | 6972 | 397 |
| pa_bias.toml | bias_startup, enable to every bias gate within 1% | at most 100 ns | 47.3 ns | 57.6 ns | ss_hot | 7011 | 84 |
| pa_slide.toml | slide_rise, g_ps rise with slide high | at least 3% | 4.65% | 4.06% | ff_hot | 838 | 44 |
| pa_input.toml | input_s11, S11 from 2.402 to 2.48 GHz | at most -7 dB | -9.84 dB | -9.09 dB | ff_cold | 8062 | 76 |

pa_bias.toml also plants a layout slip in the reference row (row_dummy, the right-hand dummy wired as a diode on ref_ps), which LVS catches, and pa_core.toml plants its Cb plate slip the same way.
The four circuit faults of pa.toml (reference_fingers and enable_polarity in pa_bias, rmatch_length in pa_input, slide_sense in pa_slide) are each one slip made in both the cell's netlist and its layout script, so LVS matches in the faulted copy and the named row fails on the extracted cell.

The whole run of commit 611c9ef printed these figures, which no row binds (compress and startup, every drawn block extracted):

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| output at 1 dB compression (dBm) | 8.25 | 8.01 | 8.79 | 8.17 | 7.41 |
| gate share k at 3 dB compression | 0.225 | 0.203 | 0.201 | 0.250 | 0.252 |
| M3 drain-gate / drain-source (V) | 1.05 / 1.60 | 0.90 / 1.46 | 0.85 / 1.40 | 1.21 / 1.75 | 1.34 / 1.81 |
| M4 drain-gate / drain-source (V) | 1.26 / 1.78 | 1.17 / 1.68 | 1.24 / 1.83 | 1.33 / 1.86 | 1.26 / 1.70 |
| second harmonic at rf_out (dBc) | -25.4 | -25.4 | -24.9 | -24.0 | -24.6 |
| sweep's top level, available input (dBm) | -4.79 | -2.63 | -5.74 | -5.53 | -2.90 |
| worst drain-gate at the sweep's top level (V) | 1.36 | 1.35 | 1.37 | 1.43 | 1.47 |
| RF there on iref / ref_ps / ref_drv / sink_g (mV peak-to-peak) | 1.13 / 8.9 / 75 / 8.7 | 1.08 / 8.2 / 85 / 11.5 | 0.73 / 7.5 / 59 / 7.6 | 1.45 / 9.8 / 80 / 8.1 | 2.01 / 10.7 / 110 / 13.2 |
| shift there of g_drv / g_ps / g_cas from the en-high operating point (%) | -0.13 / -0.02 / -0.05 | -0.11 / -0.02 / -0.07 | -0.07 / -0.01 / -0.09 | -0.17 / -0.03 / -0.02 | -0.28 / -0.06 / -0.01 |
| supply current with en low, less iref (uA) | 210 | 179 | 161 | 250 | 289 |

The drain-source peaks of M3 and M4 exceed the kit's 1.5 V rating at 3 dB compression.
The specification binds drain-gate voltage and a two-device stack, and d_ps peaks near vdd plus the swing, so this is a stated limitation of the design.
ref_drv keeps 59 to 172 mV of RF in either mode, because it sits behind 100 ohm from vb_drv, and Cref keeps it off the iref pin.

The stress bench drives pa_stage and pa_stage_conv (both schematic, with the same 20 fF of estimated wiring on their gate, d3 and drain, each biased by the extracted pa_bias) through the same 50-ohm gate network and output match, at every corner of the whole run of commit 611c9ef:

| stress bench, schematic stages | tt | ss_hot | ss_cold | ff_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| self-biased: output at its 3 dB point (dBm) | 11.73 | 11.55 | 11.85 | 11.76 | 11.43 |
| self-biased: M3 / M4 drain-gate (V) | 1.08 / 1.33 | 0.98 / 1.27 | 0.91 / 1.30 | 1.23 / 1.40 | 1.39 / 1.36 |
| conventional at its own 3 dB point: output (dBm) | 11.00 | 11.13 | 11.39 | 10.64 | 10.42 |
| conventional at its own 3 dB point: M3 / M4 (V) | 0.74 / 1.51 | 0.78 / 1.45 | 0.80 / 1.49 | 0.81 / 1.59 | 0.98 / 1.56 |
| conventional at the same output: M3 / M4 (V) | 0.79 / 1.61 | 0.84 / 1.50 | 0.86 / 1.54 | 0.88 / 1.76 | 1.05 / 1.71 |

`make crossings` (runs/crossings.md) ran every constant-mode bench once at ss transistors with bcs passives and ff with wcs passives (each hot and cold) and at ff, 105 C, 1.71 V, pa_slide's shortest bench (sparam_slide) at the same cases, and sparam at the five corners with a coil whose loss is in series, with every drawn block extracted.
It was rerun on the cells of commit 611c9ef, and all 105 rows were met with none of its 35 runs failing. The sweep leaves 2.09 dB or more beyond both compression points at every case, the iref pin carries at most 2.57 mV (ss_bcs_hot), and K is 63 or more (ss_cold) with the series-loss coil.
The stress relief at ff_wcs_hot is 0.236 V. The 0.085 V recorded there before was the stress bench's own error: its gates sit behind a 10 pF DC block and had not settled when the old bench's drive began at 60 ns, and the bench now starts from the en-high operating point and fails a run whose gate bias drifts (doc/notes.rst, "Relief lost at a fast crossing").

The model bench fits a Rapp AM-AM and two-parameter AM-PM model (moiety/rapp.py) to its own eight-level sweep at each corner and finds the transistors' own 1 dB point from two runs 0.3 dB apart that bracket it.
In the run of commit 6fa69a5 its error is at most 0.044 dB (ss_hot).
doc/datasheet.rst, "Behavioural model", gives the parameters that it fitted at each corner of this build, from the fresh-clone run of `.ci/run` on commit 8717458, whose circuits and benches are those of commit 6fa69a5.
`make edr` (runs/edr.md) fits the same model to the model bench's sweep and, for the sliding mode, to the slide bench's sweep, at tt, ss_hot and ff_hot on the extracted core, and drives it with pi/4-DQPSK.
Its record also comes from the build of commit 4d68e59 (pa_core alone extracted) and was not rerun with every block drawn. On that build `make edr` exited 0, with both modes' fits accepted.
Every limit held up to -7 dBm of average input at tt (11.10 dBm out, 21.9% average PAE) with constant bias, and up to -5 dBm with slide high (11.09 dBm out, 27.5% average PAE). In both modes the 3 MHz adjacent-channel power is the first limit missed, 1 dB higher.
At 5 dBm of average output the average PAE is 5.5% with constant bias and 9.2% with slide high (tt, model).
The sliding model's AM-PM curve has a third term, alpha A^2 / (1 + beta A^2 + gamma A^4), fitted by the same code within the same 2 deg (doc/datasheet.rst, "Behavioural model"), because the sliding phase turns back within the sweep, from near its own 1 dB point.
In the whole run of commit 611c9ef the bias settles within 14 ns after a 10 dB input step at tt, ss_hot and ff_hot (15.2 ns at ss_cold), against the 1 us symbol period.

![Gain and PAE in both modes](doc/slide_modes.png)

## Set-up

These tools must be on the machine: ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, KLayout with the kit's PCells, Magic and netgen (which signoff uses for LVS and extraction), GNU make, Python 3.11 with pip, and `signoff`, the sign-off command that judges every row of the specification.
Only a run whose last line reads SIGNOFF PASS is signed off.
`signoff/pending` lists what is still open. An item that names a row (for example pa:spec:gain) makes signoff report that row as open instead of failed, and an item without a colon is a part of the project not yet built, which signoff does not judge.
In this build it holds four open rows of the sliding mode and the step changes, the thirty-sample mismatch record and CI's budget, each with its best figure and records.

Run the whole amplifier at typical in both bias modes and print its figures:

    make install && make sim

`make sim` runs function, sparam, compress, startup and stress at tt with slide low, then `signoff sim signoff/pa.toml slide_mismatch --corner tt --samples 0`, one nominal run with slide high.
slide_mismatch starts from the slide-high operating point, runs at small signal, and places two runs that bracket 5 dBm of output.
On the cells of commit 611c9ef (every drawn block extracted) it printed these figures at tt:

| figure | printed as | tt |
| --- | --- | --- |
| PAE at 5 dBm output | pae_5dbm_pct | 9.22% |
| supply current at 5 dBm output | idd_5dbm_ma | 18.8 mA |
| available input for 5 dBm output | pin_5dbm_dbm | -12.57 dBm |
| small-signal gain, slide high | gain_slide_db | 17.37 dB |
| g_ps / g_drv floor | floor_g_ps_v, floor_g_drv_v | 0.649 / 0.755 V |
| sink gate / drop across Rth (ref_ps less sink_g) | sink_g_v, rth_drop_mv | 0.655 V / -5.6 mV |

Pass the tests (pytest, then `make gds` and `signoff run` on each configuration in signoff/):

    make install && make test

These targets run outside CI and rewrite their records:

| target | record |
| --- | --- |
| `make crossings` | runs/crossings.md, every bench at the corner crossings and K with a series-loss coil |
| `make overdrive` | runs/overdrive.md, device peaks from -8 to +6 dBm of input and the largest safe input, with slide low and with slide high, at every corner |
| `make edr` | runs/edr.md and doc/edr_spectrum.png, both modes' fitted models driven with pi/4-DQPSK |
| `make plots` | the PNG plots in doc/, from the last whole run, runs/edr.md's spectrum and the GDS |
| `make views` | build/views/, the whole PA's S-parameters at every corner in both modes as Touchstone files (pa_CORNER.s2p and pa_slide_CORNER.s2p) for system simulation |

## Files

| folder | contents |
| --- | --- |
| cells/ | one hand-written SPICE subcircuit a block: pa_bias, pa_slide, pa_input, pa_driver, pa_stage, pa_stage_conv, pa_core, pa_outmatch, coil and pa_top |
| benches/ | what signoff runs: ngspice decks (sparam, compress, stress, startup, function, overdrive, overdrive_slide, slide, slide_step, slide_function, slide_mismatch, sparam_slide, steps, step_change, sparam_steps) and their Python post scripts, the model command bench and the sweeps' shared control files, among them slide_p1db.ctl, the table of each corner's nominal own 1 dB input for slide_mismatch |
| records/ | the scripts behind `make crossings`, `make overdrive`, `make edr` and `make views`, and the series-loss coil that crossings substitutes |
| layout/ | one klayout.db script a drawn block (pa_core.py, pa_bias.py, pa_slide.py, pa_input.py) and parts.py, the drawing helpers that they share |
| moiety/ | raw-file reader, FFT powers, PAE, device peaks, compression points, the sliding sweep's figures, settling times, two-port figures, the power steps' slices and spacing, mismatch statistics, the Rapp model and its fit, the supply-current curve and the EDR drive |
| signoff/ | pa.toml, one configuration a drawn block (pa_core.toml, pa_bias.toml, pa_slide.toml, pa_input.toml), the locked limits they include, and the pending list |
| tests/ | pytest tests, with the inputs they write in tests/cases/ and the planted faults in tests/faults/ |
| runs/ | records of runs outside CI |
| doc/ | the datasheet, design review and design notes, and the plot script with the PNGs it generates |

The benches probe d1, d3 and g_cas by name, on pa_core's own level, so the same names serve the schematic and the extracted netlist.
They measure every RF figure on the last 10 cycles of a transient that starts from the en-high operating point, with the drive ramped in from 2 ns and the window ending 40 ns after the drive starts, so no start-up is simulated.
The function bench alone starts with the enable step and drives from 60 ns, after the bias has settled at every corner, because its row reads the output after the enable step.
A constant-mode run fails when a bias gate drifts more than 0.1% across the window or sits more than 1% from its en-high operating point.
The slide benches keep the drift test in every run and hold only their small-signal runs to the operating point, because with slide high the gates follow the drive by design.
The RF transients integrate trapezoidally with a largest step of 4 ps (benches/step.ctl), chosen by the convergence check in doc/notes.rst, "Largest step of the RF transients".

## CI

CI runs `.ci/run`, which installs the Python packages and calls `make test`.
`make signoff` runs signoff/pa.toml with twice as many runs as cores, because signoff starts the benches in the order in which the rows name them, the locked rows' first, and the longest benches (slide and slide_step) would otherwise wait for them.
The four drawn blocks' configurations run beside it and print their logs when it ends.
In a fresh clone of commit 6fa69a5 on an 8-core machine, with an empty HOME, no standard input and nothing else running, `.ci/run` ended with exit code 0 after 1701 s of wall time.
pytest passed 253 tests. The spec check of `signoff run signoff/pa.toml` met 39 of 43 rows in 1524 s, with the other four open in signoff/pending, and its faults check caught all 5 planted faults in 156 s (rmatch_length, reference_fingers, enable_polarity, slide_sense and selector_slip, each built with `make gds` in both the netlist and the layout), so the run ended in SIGNOFF OPEN.
pa_bias.toml, pa_core.toml, pa_input.toml and pa_slide.toml each ended in SIGNOFF PASS, and pa_bias.toml's row_dummy and pa_core.toml's cb_plate slips were caught by lvs.

That run is over CI's budget of 25 minutes on 8 cores and 11,000 sampled CPU seconds, so that a 2-core machine would finish within CI's 120 minutes: it sampled 11,968 CPU seconds. A later fresh-clone run of commit cd5c276, with the same circuits and benches, also ended with exit code 0 and SIGNOFF OPEN, after 1856 s and 12,936 sampled CPU seconds.
The item ci_budget in signoff/pending keeps it open, with its records in doc/notes.rst ("CI over its CPU budget with the steps benches").
The CPU time of each bench in that run, sampled every 2 s from its ngspice processes, is given below in seconds per corner (one thread each) and in all.

| bench | tt | ss_hot | ss_cold | ff_cold | ff_hot | all |
| --- | --- | --- | --- | --- | --- | --- |
| slide | 562 | 529 | 534 | 557 | 520 | 2702 |
| slide_step | 420 | 415 | 393 | 397 | 395 | 2020 |
| model | 301 | 278 | 272 | 285 | 270 | 1406 |
| compress | 274 | 252 | 247 | 257 | 244 | 1274 |
| slide_mismatch, 10 samples and the nominal | | | | | 966 | 966 |
| step_change | | | | 420 | 411 | 832 |
| stress | 112 | 111 | 109 | 110 | 108 | 551 |
| steps | 100 | 103 | 100 | 103 | 98 | 504 |
| slide_function | 62 | 54 | 60 | 64 | 60 | 300 |
| function | 51 | 50 | 50 | 51 | 48 | 249 |
| startup | 13 | 13 | 13 | 13 | 13 | 65 |
| sparam, sparam_steps and sparam_slide | 35 | 10 | 8 | 10 | 6 | 70 |

The faults' runs took about 400 s, pa_core.toml's benches about 217 s, pa_slide.toml's about 123 s, KLayout about 111 s and Python about 142 s.
Each bench took about a fifth more CPU time than it does with fewer runs beside it.
The RF transients integrate trapezoidally at a largest step of 4 ps, the largest step that the convergence check (doc/notes.rst, "Largest step of the RF transients") found to keep every figure within 0.01 dB, 0.01 mA and 1 mV of Gear runs at 2 ps, and every constant-mode RF run starts from the en-high operating point instead of simulating 60 ns of start-up.
