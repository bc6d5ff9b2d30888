# moiety-stack

moiety-stack is a 2.4 GHz transmit power amplifier for a Bluetooth SoC in IHP SG13G2.
It runs from the 1.8 V rail (1.71 to 1.89 V) on thin-oxide sg13_lv transistors only, and delivers at least 9 dBm at 3 dB compression into 50 ohm.
A plain cascode driver with a resistive input match feeds, through a tuned interstage, a self-biased cascode power stage.
The power stage's cascode gate takes its DC level from its own drain through Rb and is held to ground by Cb, so it follows an in-phase share of the drain swing and the two stacked devices split the drain-gate stress (see "A 2.4-GHz 0.18-um CMOS Self-Biased Cascode Power Amplifier", Section II).
A lumped L-match with a second-harmonic trap presents about 72 ohm to the stage, and a current mirror from a 0.5 mA reference biases both common-source gates, which the enable input grounds.
With en low, pa_bias also grounds cas_off, so Rpd pulls the cascode gate to 2/3 vdd and no device of the stack holds more than 1.5 V while the amplifier is off.
A second mode, the sliding bias, goes beyond the specification. With the slide pin high, pa_slide steers part of the power stage's reference to ground at small drive, and a detector on g_drv hands part of it back as the drive rises, so the amplifier draws about 20 mA instead of 32 mA at 5 dBm of output, for 2.9 to 4.0 dB less gain (slide bench of the whole run below).
With slide low the bias is constant, every row of the specification is judged in that mode, and it is the default.

doc/datasheet.rst is the user guide: ports, operating conditions, the electrical figures at every corner, the off state, the largest safe input, the modulated drive and the limitations.

```
rf_in -[pa_input]- g_drv -[pa_driver]- d_drv -+- Lis || Rlis - is_mid -[Cblk]- g_ps -[pa_stage]- d_ps -[pa_outmatch]- rf_out
        Cdc, Rmatch,   |    M1, M2        |   Cis, Rdamp                            M3, M4, Rb, Cb,     Lfeed, Cout,
        bypass         |        | vcas_drv Lload to vdd                              Rbleed, Rpd         Ltrap, Ctrap
          vb_drv       |        |                                                  |         | cas_off
            +-- Riso --|--[pa_bias: iref, en, vdd_core; diodes ref_drv and ref_ps]-- Riso --+---------+
                       |                                  | ref_ps
                       +--- Cs ---[pa_slide: detector, steering sink; slide, vdd_core]
                  pa_core = pa_driver + Cis + Rdamp + Cblk + pa_stage; the coils and Rlis stay outside it
```

![pa_core layout](doc/pa_core_layout.png)

The drawn core (112 x 62 um, drawn by `make gds` from layout/pa_core.py and rendered above by `make plots`) places the driver at the left, M3 and M4 side by side, Cis and Cblk above them and Cb at the right.
The stage's drain, M3's source and the ground strap run on TopMetal1 and TopMetal2, sized for 33 mA at 105 C from the SG13G2 Process Specification, section 2.15.

## Results

The figures below come from one `signoff run signoff/pa.toml` of this tree, in which pa_core is its extracted layout (capacitance only) and pa_bias, pa_slide, pa_input and pa_outmatch are their netlists, with the coils modelled at Q = 10.
signoff labels these rows "met on the schematic" because those cells are simulated from their netlists.
The corners are tt (1.8 V, 27 C), ss_hot (1.71 V, 105 C, wcs passives), ss_cold (1.71 V, -40 C, wcs), ff_cold (1.89 V, -40 C, bcs) and ff_hot (1.89 V, 105 C, bcs).
The run passed its lock check and caught all 4 planted faults, and its spec check met 29 of 30 rows.
The row it missed, the sliding PAE over mismatch, is listed in signoff/pending, so the run ended in SIGNOFF OPEN and the amplifier is not signed off.

| row | limit | tt | worst | at |
| --- | --- | --- | --- | --- |
| output power at 3 dB compression | at least 9 dBm | 11.40 dBm | 10.94 dBm | ss_hot |
| peak drain-gate voltage at 3 dB compression | at most 1.5 V | 1.262 V | 1.373 V | ss_cold |
| small-signal gain, 2.44 GHz | at least 16 dB | 21.36 dB | 18.72 dB | ss_hot |
| PAE at 3 dB compression | at least 15% | 23.8% | 19.9% | ff_hot |
| S11, 2.402 to 2.48 GHz | at most -7 dB | -10.23 dB | -9.45 dB | ff_cold |
| supply current at 3 dB compression | at most 40 mA (tt) | 32.4 mA | | |
| Rollett K, 0.1 to 10 GHz | above 1 | 1419 | 1342 | ff_cold |
| enable to bias within 1% | at most 100 ns | 47.2 ns | 57.5 ns | ss_hot |
| output from a -10 dBm drive | at least 3 dBm | 9.71 dBm | 7.78 dBm | ss_hot |
| gain over 20 mismatch samples, tt | at least 16 dB | | 21.13 dB | sample 9 |
| model P1dB minus the transistors' (model bench) | within 0.5 dB | +0.013 dB | +0.149 dB | ff_hot |
| PAE at 3 dB compression, tt (stretch) | at least 30% | 23.8% (missed) | | |
| AM-PM up to 1 dB compression, tt (stretch) | at most 10 deg | 4.63 deg | | |
| g_drv and g_ps with en low (project row) | at most 50 mV | 4.3 mV | 7.6 mV | ss_hot |
| g_drv and g_ps with en high (project row) | at least 0.5 V | 0.776 V | 0.697 V | ff_hot |
| largest device voltage with en low (project row) | at most 1.5 V | 1.294 V | 1.374 V | ff_cold |
| stress relief, conventional less self-biased (project row) | at least 0.15 V | 0.280 V | 0.235 V | ss_hot |
| room beyond both compression points in the sweep (project row) | at least 1.5 dB | 2.11 dB | 2.10 dB | ss_hot |
| RF on the iref pin, peak-to-peak, every compression level and the 3 dB run (project row iref_rf) | at most 10 mV | 1.13 mV | 2.03 mV | ff_hot |

At 3 dB compression the worst drain-gate voltage is Mpd_ref's at ss_cold, the static voltage of the iref pin, which the reference split raised (doc/notes.rst, "Reference pin raised by the split").
M3 and M4 peak at 1.34 V (ff_hot) and 1.33 V (ff_cold).
With the 2 pF filters Cps and Cref in pa_bias, the iref pin carries at most 2.03 mV over the ranges that its two rows bind, and 3.03 mV at the top of the sliding sweep (ff_hot). Their charge slowed the enable settling at ss_hot from 48.3 to 57.5 ns (doc/notes.rst, "RF on the reference nets").

The sliding bias mode is judged by the project's own rows, with slide high, at every corner of the same run:

| row | limit | tt | worst | at |
| --- | --- | --- | --- | --- |
| g_ps rise from small signal to the 10 dBm drive (slide_function) | at least 3% | 6.17% | 5.79% | ff_hot |
| PAE at 5 dBm output | at least 8% | 8.76% | 8.08% | ff_hot |
| PAE at 5 dBm output, mean less three sigma of 10 mismatch samples at ff_hot (slide_mismatch_pae) | at least 8% | | 7.73% (unmet, open) | ff_hot |
| gain expansion up to its own 1 dB input | at most 0.5 dB | 0.27 dB | 0.44 dB | ff_cold |
| output at its own 1 dB compression | at least 10 dBm | 11.55 dBm | 10.30 dBm | ss_hot |
| drain-gate peak up to its own 1 dB input | at most 1.5 V | 1.264 V | 1.490 V | ff_hot |
| RF on the iref pin, peak-to-peak, up to its own 1 dB input (slide_iref_rf) | at most 10 mV | 1.13 mV | 1.87 mV | ff_hot |
| bias over the slide-low level, every sliding run | at most 1.01 | 0.995 | 0.998 | ss_cold |
| bias settling after a 10 dB input step | at most 100 ns | 13.3 ns | 18.4 ns | ss_cold |
| drain-gate peak while slide toggles and en falls | at most 1.5 V | 1.277 V | 1.453 V | ff_hot |
| S11 with slide high | at most -7 dB | -10.22 dB | -9.43 dB | ff_cold |
| Rollett K with slide high | above 1 | 1849 | 1810 | ff_cold |

The slide_mismatch bench ran 10 fixed-seed mismatch samples at ff_hot. Their PAE at 5 dBm averages 8.09% with a standard deviation of 0.12%, and two samples fall below 8% (7.90% and 7.97%), and the mean less three sigma is 7.73%.
signoff/pending lists this row as open, and the attempts to re-centre the floor and the detector are in doc/notes.rst.
The other thin margins of the sliding mode are the drain-gate peak up to its own 1 dB input (1.490 V at ff_hot), the nominal PAE at 5 dBm (8.08% at ff_hot), the gain expansion (0.44 dB at ff_cold) and the output at its own 1 dB point (10.30 dBm at ss_hot).
The same run printed both modes side by side (slide and slide_step benches, extracted core):

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| small-signal gain, constant / sliding (dB) | 21.34 / 17.81 | 18.70 / 15.83 | 22.41 / 19.28 | 22.25 / 18.23 | 19.08 / 15.36 |
| gain step (dB) | 3.53 | 2.87 | 3.13 | 4.02 | 3.72 |
| PAE at 5 dBm, constant / sliding (%) | 5.55 / 8.76 | 6.07 / 9.26 | 6.12 / 9.37 | 5.13 / 8.32 | 5.03 / 8.08 |
| supply current at 5 dBm, constant / sliding (mA) | 31.6 / 19.8 | 30.2 / 19.5 | 30.2 / 19.6 | 32.6 / 19.9 | 33.0 / 20.2 |
| sliding own 3 dB point: output (dBm) / drain-gate (V) | 12.60 / 1.41 | 11.95 / 1.34 | 12.64 / 1.39 | 12.83 / 1.55 | 12.19 / 1.69 |
| sink current, slide high (uA) | 169 | 163 | 160 | 177 | 177 |
| detector current, slide high (uA) | 0.55 | 0.47 | 0.21 | 0.73 | 1.24 |
| g_drv / g_ps floor (V) | 0.758 / 0.658 | 0.797 / 0.689 | 0.835 / 0.742 | 0.724 / 0.627 | 0.674 / 0.566 |
| g_ps / g_drv at full drive over slide low (slide_step) | 0.911 / 0.986 | 0.915 / 0.985 | 0.946 / 0.992 | 0.913 / 0.986 | 0.866 / 0.975 |
| slide sweep's top level, available input (dBm) | -1.27 | -0.49 | -2.92 | -1.73 | 0.48 |
| RF there on iref / ref_ps / ref_drv / sink_g (mV peak-to-peak) | 1.78 / 13.1 / 115 / 31.3 | 1.58 / 10.2 / 111 / 28.8 | 1.18 / 10.1 / 82 / 22.5 | 2.29 / 15.2 / 125 / 36.9 | 3.03 / 15.8 / 164 / 42.0 |
| shift there of g_drv / g_ps / g_cas from the slide-high operating point (%) | +1.88 / +16.7 / -0.50 | +1.88 / +15.7 / -0.52 | +1.56 / +14.3 / -0.58 | +1.93 / +17.8 / -0.45 | +1.84 / +16.8 / -0.37 |

The detector never lifts a gate above its slide-low level, and it does not return the bias to that level at full drive either.
At slide_step's upper drive, placed near the constant mode's 3 dB input (-6.94 dBm at tt), g_ps with slide high sits at 0.866 (ff_hot) to 0.946 (ss_cold) of its slide-low level and g_drv at 0.975 to 0.992.
The sliding mode therefore runs a lower bias than the constant mode at the same drive, and its stress and largest safe input are its own.
With slide low the sink and detector draw under 0.04 uA at every corner, and the vdd_core rail draws 0.8 nA at tt with slide low and 5.6 uA with slide high (slide bench operating points).

`make overdrive` (runs/overdrive.md) drove both modes of this build from -8 to +6 dBm of available input at every corner, on the extracted core.
With slide low no device reaches 1.5 V drain-gate below -3.38 dBm (M3, ff_cold), and with slide high none below -3.47 dBm (M3, ff_hot).
At ff_hot the sliding mode reaches the limit 0.94 dB below the constant mode's -2.53 dBm, as M3 peaks higher with slide high at the same drive (1.469 V against 1.402 V at -4 dBm). At the other corners the two modes' safe inputs lie within 0.2 dB of each other.
The sliding mode's own 3 dB point lies past its safe input at ff_cold and ff_hot and is printed, not judged.

`signoff run signoff/pa_core.toml` signs off the drawn core alone: DRC with no error, an LVS match, 6972 um^2, and the core's function row (at least 3 dBm from a -10 dBm drive) at 9.73 dBm at tt and 7.82 dBm at worst (ss_hot), extracted.

The same `signoff/pa.toml` run printed these figures, which no row binds (compress and startup, extracted core):

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| output at 1 dB compression (dBm) | 8.24 | 8.01 | 8.78 | 8.16 | 7.40 |
| gate share k at 3 dB compression | 0.225 | 0.203 | 0.201 | 0.250 | 0.252 |
| M3 drain-gate / drain-source (V) | 1.05 / 1.60 | 0.90 / 1.46 | 0.85 / 1.40 | 1.21 / 1.75 | 1.34 / 1.81 |
| M4 drain-gate / drain-source (V) | 1.26 / 1.78 | 1.17 / 1.68 | 1.24 / 1.83 | 1.33 / 1.86 | 1.26 / 1.70 |
| second harmonic at rf_out (dBc) | -25.2 | -25.1 | -24.6 | -24.0 | -24.6 |
| sweep's top level, available input (dBm) | -4.83 | -2.66 | -5.76 | -5.58 | -2.96 |
| worst drain-gate at the sweep's top level (V) | 1.36 | 1.35 | 1.37 | 1.43 | 1.47 |
| RF there on iref / ref_ps / ref_drv / sink_g (mV peak-to-peak) | 1.13 / 9.0 / 76 / 5.8 | 1.12 / 8.3 / 86 / 7.9 | 0.75 / 7.6 / 59 / 5.0 | 1.46 / 9.9 / 80 / 5.5 | 2.03 / 10.8 / 110 / 10.5 |
| shift there of g_drv / g_ps / g_cas from the en-high operating point (%) | -0.13 / -0.02 / -0.06 | -0.12 / -0.03 / -0.09 | -0.07 / -0.01 / -0.10 | -0.18 / -0.03 / -0.03 | -0.28 / -0.07 / -0.02 |
| supply current with en low, less iref (uA) | 210 | 179 | 161 | 250 | 289 |

The drain-source peaks of M3 and M4 exceed the kit's 1.5 V rating at 3 dB compression.
The specification binds drain-gate voltage and a two-device stack, and d_ps peaks near vdd plus the swing, so this is a stated limitation of the design.
ref_drv keeps 59 to 164 mV of RF in either mode, because it sits behind 100 ohm from vb_drv, and Cref keeps it off the iref pin.

The stress bench drives pa_stage and pa_stage_conv (both schematic, with the same 20 fF of estimated wiring on their gate, d3 and drain) through the same 50-ohm gate network and output match, at every corner of the same run:

| stress bench, schematic stages | tt | ss_hot | ss_cold | ff_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| self-biased: output at its 3 dB point (dBm) | 11.74 | 11.48 | 11.79 | 11.77 | 11.45 |
| self-biased: M3 / M4 drain-gate (V) | 1.16 / 1.31 | 1.11 / 1.22 | 0.94 / 1.26 | 1.26 / 1.40 | 1.42 / 1.35 |
| conventional at its own 3 dB point: output (dBm) | 11.06 | 11.09 | 11.41 | 10.68 | 10.45 |
| conventional at its own 3 dB point: M3 / M4 (V) | 0.82 / 1.51 | 0.84 / 1.42 | 0.80 / 1.47 | 0.85 / 1.59 | 1.02 / 1.56 |
| conventional at the same output: M3 / M4 (V) | 0.87 / 1.59 | 0.87 / 1.46 | 0.86 / 1.50 | 0.91 / 1.75 | 1.09 / 1.70 |

`make crossings` (runs/crossings.md) ran every constant-mode bench once at ss transistors with bcs passives and ff with wcs passives (each hot and cold) and at ff, 105 C, 1.71 V, pa_slide's shortest bench (sparam_slide) at the same cases, and sparam at the five corners with a coil whose loss is in series, all on the extracted core.
It was rerun on the filtered build. Of 105 rows, 104 were met. The sweep leaves 2.09 dB or more beyond both compression points at every case, the iref pin carries at most 2.58 mV (ss_bcs_hot), and K is 61 or more (ss_cold) with the series-loss coil.
The stress relief at ff_wcs_hot is 0.085 V against its 0.15 V row (0.162 V before the reference was split, 0.111 V before the filters), which signoff/pending lists with three attempts (doc/notes.rst, "Relief lost at a fast crossing").

The model bench fits a Rapp AM-AM and two-parameter AM-PM model (moiety/rapp.py) to its own eight-level sweep at each corner and finds the transistors' own 1 dB point from two runs 0.3 dB apart that bracket it.
Its error stays within 0.15 dB at every corner.
`make edr` (runs/edr.md) fits the same model to the model bench's sweep and, for the sliding mode, to the slide bench's sweep, at tt, ss_hot and ff_hot on the extracted core, and drives it with pi/4-DQPSK.
`make edr` was rerun on the filtered build and exited 0, with both modes' fits accepted.
Every limit held up to -7 dBm of average input at tt (11.09 dBm out, 21.8% average PAE) with constant bias, and up to -6 dBm with slide high (10.83 dBm out, 25.3% average PAE), where the 3 MHz adjacent-channel power binds.
At 5 dBm of average output the average PAE is 5.5% with constant bias and 8.7% with slide high (tt, model).
The sliding model's AM-PM curve has a third term, alpha A^2 / (1 + beta A^2 + gamma A^4), fitted by the same code within the same 2 deg (doc/datasheet.rst, "Behavioural model"), because the sliding phase turns back past its own 3 dB point.
The bias settles within 19 ns after a 10 dB input step, against the 1 us symbol period.

![Gain and PAE in both modes](doc/slide_modes.png)

## Set-up

These tools must be on the machine: ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, KLayout with the kit's PCells, Magic and netgen (which signoff uses for LVS and extraction), GNU make, Python 3.11 with pip, and `signoff`, the sign-off command that judges every row of the specification.
Only a run whose last line reads SIGNOFF PASS is signed off.
`signoff run signoff/pa.toml` of this tree ends in SIGNOFF OPEN on its unmet row slide_mismatch_pae, and the amplifier is therefore not signed off in that configuration.
signoff reads an item of `signoff/pending` that names a row (pa:spec:slide_mismatch_pae) and reports that row as open instead of failed.
The other items there are the project's own open records.

Run the whole amplifier at typical in both bias modes and print its figures:

    make install && make sim

`make sim` runs function, sparam, compress, startup and stress at tt with slide low, then `signoff sim signoff/pa.toml slide_mismatch --corner tt --samples 0`, one nominal run with slide high.
slide_mismatch starts from the slide-high operating point, runs at small signal, and places two runs that bracket 5 dBm of output.
On the cells of this tree (extracted core) it printed these figures at tt:

| figure | printed as | tt |
| --- | --- | --- |
| PAE at 5 dBm output | pae_5dbm_pct | 8.76% |
| supply current at 5 dBm output | idd_5dbm_ma | 19.8 mA |
| available input for 5 dBm output | pin_5dbm_dbm | -13.07 dBm |
| small-signal gain, slide high | gain_slide_db | 17.81 dB |
| g_ps / g_drv floor | floor_g_ps_v, floor_g_drv_v | 0.658 / 0.758 V |
| sink / detector current | sink_ua, detector_ua | 169 / 0.55 uA |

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
| benches/ | what signoff runs: ngspice decks (sparam, compress, stress, startup, function, overdrive, overdrive_slide, slide, slide_step, slide_function, slide_mismatch, sparam_slide) and their Python post scripts, the model command bench and the sweeps' shared control files |
| records/ | the scripts behind `make crossings`, `make overdrive`, `make edr` and `make views`, and the series-loss coil that crossings substitutes |
| layout/ | pa_core.py, the klayout.db script that draws the core |
| moiety/ | raw-file reader, FFT powers, PAE, device peaks, compression points, the sliding sweep's figures, settling times, the Rapp model and its fit, the supply-current curve and the EDR drive |
| signoff/ | pa.toml and pa_core.toml, the locked limits they include, and the pending list |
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
In a fresh clone of commit 4c59cd9 on an 8-core machine, with an empty HOME, `.ci/run` ended with exit code 0 after 2301 s of wall time.
That run shared the machine with one `make edr` simulation and up to three sizing runs of pa_slide, so its wall time is longer than CI alone would take.
The spec check of `signoff run signoff/pa.toml` took 2115 s, its faults 112 s, and `signoff run signoff/pa_core.toml` (SIGNOFF PASS) about a minute.
signoff/pa.toml ends in SIGNOFF OPEN, because the sliding mismatch row is open in signoff/pending, and its values.csv equals the whole run's that the tables above name.

The CPU time of each bench, sampled from its ngspice processes during that run, is given below in seconds per corner (one thread each).

| bench | tt | ss_hot | ss_cold | ff_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| compress | 459 | 542 | 457 | 475 | 461 |
| model | (not sampled) | 602 | (not sampled) | 518 | 530 |
| slide | 454 | 410 | 422 | 431 | 405 |
| slide_step | 358 | 345 | 366 | 368 | 363 |
| stress | 95 | 94 | 95 | 91 | 92 |
| function | 46 | 57 | 43 | 45 | 51 |
| slide_function | 41 | 36 | 39 | 40 | 39 |
| startup | 7 | 7 | 6 | 9 | 8 |

slide_mismatch took 633 s over its 10 samples at ff_hot, and sparam, sparam_slide and the 20 gain samples a few seconds each.
The sampled total is about 9900 CPU seconds, and the model bench's unsampled runs add about 900, so a perfectly packed run needs about 23 minutes on 8 cores.
That is past the 20 minutes aimed at. The convergence check of the largest time step (doc/notes.rst, "Largest step of the RF transients") shows that no step above the 4 ps in use keeps every figure within 0.01 dB, 0.01 mA and 1 mV of 2 ps runs, so the step stays at 4 ps.
