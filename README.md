# moiety-stack

moiety-stack is a 2.4 GHz transmit power amplifier for a Bluetooth SoC in IHP SG13G2.
It runs from the 1.8 V rail (1.71 to 1.89 V) on thin-oxide sg13_lv transistors only, and delivers at least 9 dBm at 3 dB compression into 50 ohm.
A plain cascode driver with a resistive input match feeds, through a tuned interstage, a self-biased cascode power stage.
The power stage's cascode gate takes its DC level from its own drain through Rb and is held to ground by Cb, so it follows an in-phase share of the drain swing and the two stacked devices split the drain-gate stress (see "A 2.4-GHz 0.18-um CMOS Self-Biased Cascode Power Amplifier", Section II).
A lumped L-match with a second-harmonic trap presents about 72 ohm to the stage, and a current mirror from a 0.5 mA reference biases both common-source gates, which the enable input grounds.
With en low, pa_bias also grounds cas_off, so Rpd pulls the cascode gate to 2/3 vdd and no device of the stack holds more than 1.5 V while the amplifier is off.
A second mode, the sliding bias, goes beyond the specification. With the slide pin high, pa_slide steers part of the power stage's reference to ground at small drive, and a detector on g_drv hands it back as the drive rises, so the amplifier draws about 20 mA instead of 31 mA at 5 dBm of output, for 2.9 to 4.0 dB less gain (slide bench of the whole run below).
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
The slide_function row was added after that run, and its figures come from `signoff sim signoff/pa.toml slide_function` at each corner on the same cells.

| row | limit | tt | worst | at |
| --- | --- | --- | --- | --- |
| output power at 3 dB compression | at least 9 dBm | 11.37 dBm | 10.92 dBm | ss_hot |
| peak drain-gate voltage at 3 dB compression | at most 1.5 V | 1.276 V | 1.389 V | ss_cold |
| small-signal gain, 2.44 GHz | at least 16 dB | 21.41 dB | 18.77 dB | ss_hot |
| PAE at 3 dB compression | at least 15% | 23.7% | 19.9% | ff_hot |
| S11, 2.402 to 2.48 GHz | at most -7 dB | -10.24 dB | -9.46 dB | ff_cold |
| supply current at 3 dB compression | at most 40 mA (tt) | 32.2 mA | | |
| Rollett K, 0.1 to 10 GHz | above 1 | 2395 | 2294 | ss_cold |
| enable to bias within 1% | at most 100 ns | 39.4 ns | 48.3 ns | ss_hot |
| output from a -10 dBm drive | at least 3 dBm | 9.73 dBm | 7.82 dBm | ss_hot |
| gain over 20 mismatch samples, tt | at least 16 dB | | 21.10 dB | sample 9 |
| model P1dB minus the transistors' (model bench) | within 0.5 dB | +0.009 dB | +0.142 dB | ff_hot |
| PAE at 3 dB compression, tt (stretch) | at least 30% | 23.7% (missed) | | |
| AM-PM up to 1 dB compression, tt (stretch) | at most 10 deg | 4.59 deg | | |
| g_drv and g_ps with en low (project row) | at most 50 mV | 4.3 mV | 7.6 mV | ss_hot |
| g_drv and g_ps with en high (project row) | at least 0.5 V | 0.776 V | 0.697 V | ff_hot |
| largest device voltage with en low (project row) | at most 1.5 V | 1.294 V | 1.374 V | ff_cold |
| stress relief, conventional less self-biased (project row) | at least 0.15 V | 0.279 V | 0.229 V | ss_hot |
| room beyond both compression points in the sweep (project row) | at least 1.5 dB | 2.11 dB | 2.09 dB | ss_hot |

At 3 dB compression the worst drain-gate voltage is now Mpd_ref's at ss_cold, the static voltage of the iref pin, which the reference split raised (doc/notes.rst, "Reference pin raised by the split").
M3 and M4 peak at 1.34 V (ff_hot) and 1.33 V (ff_cold).

The sliding bias mode is judged by the project's own rows, with slide high, at every corner of the same run:

| row | limit | tt | worst | at |
| --- | --- | --- | --- | --- |
| g_ps rise from small signal to the 10 dBm drive (slide_function) | at least 3% | 5.83% | 5.35% | ff_hot |
| PAE at 5 dBm output | at least 8% | 8.79% | 8.11% | ff_hot |
| gain expansion up to its own 1 dB input | at most 0.5 dB | 0.24 dB | 0.40 dB | ff_cold |
| output at its own 1 dB compression | at least 10 dBm | 11.46 dBm | 10.20 dBm | ss_hot |
| drain-gate peak up to its own 1 dB input | at most 1.5 V | 1.260 V | 1.481 V | ff_hot |
| bias over the slide-low level, every sliding run | at most 1.01 | 0.994 | 0.998 | ss_cold |
| bias settling after a 10 dB input step | at most 100 ns | 11.9 ns | 16.9 ns | ss_cold |
| drain-gate peak while slide toggles and en falls | at most 1.5 V | 1.276 V | 1.476 V | ff_hot |
| S11 with slide high | at most -7 dB | -10.23 dB | -9.45 dB | ff_cold |
| Rollett K with slide high | above 1 | 3272 | 3085 | ff_cold |

The PAE at 5 dBm, the stress at the own 1 dB point and the own 1 dB output hold with little margin at ff_hot and ss_hot.
The same run printed both modes side by side (slide bench, extracted core):

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| small-signal gain, constant / sliding (dB) | 21.39 / 17.88 | 18.75 / 15.90 | 22.45 / 19.34 | 22.30 / 18.30 | 19.13 / 15.43 |
| gain step (dB) | 3.51 | 2.85 | 3.11 | 4.00 | 3.70 |
| PAE at 5 dBm, constant / sliding (%) | 5.56 / 8.79 | 6.08 / 9.29 | 6.12 / 9.40 | 5.14 / 8.35 | 5.03 / 8.11 |
| supply current at 5 dBm, constant / sliding (mA) | 31.5 / 19.7 | 30.2 / 19.5 | 30.2 / 19.5 | 32.5 / 19.8 | 33.0 / 20.1 |
| sliding own 3 dB point: output (dBm) / drain-gate (V) | 12.55 / 1.40 | 11.91 / 1.37 | 12.61 / 1.40 | 12.79 / 1.55 | 12.14 / 1.69 |
| sink current, slide high (uA) | 169 | 163 | 160 | 177 | 177 |
| detector current, slide high (uA) | 0.55 | 0.47 | 0.21 | 0.73 | 1.24 |
| g_drv / g_ps floor (V) | 0.758 / 0.658 | 0.797 / 0.689 | 0.835 / 0.742 | 0.724 / 0.627 | 0.674 / 0.566 |

With slide low the sink and detector draw under 0.04 uA at every corner, and the vdd_core rail draws 0.8 nA at tt with slide low and 5.6 uA with slide high (slide bench operating points).
The sliding mode's own 3 dB point lies past the safe input at the fast corners and is printed, not judged.

`signoff run signoff/pa_core.toml` signs off the drawn core alone: DRC with no error, an LVS match, 6972 um^2, and the core's function row (at least 3 dBm from a -10 dBm drive) at 9.73 dBm at tt and 7.82 dBm at worst (ss_hot), extracted.

The same `signoff/pa.toml` run printed these figures, which no row binds (compress and startup, extracted core):

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| output at 1 dB compression (dBm) | 8.21 | 7.98 | 8.75 | 8.12 | 7.36 |
| gate share k at 3 dB compression | 0.225 | 0.203 | 0.201 | 0.250 | 0.252 |
| M3 drain-gate / drain-source (V) | 1.05 / 1.60 | 0.90 / 1.46 | 0.84 / 1.40 | 1.20 / 1.75 | 1.34 / 1.81 |
| M4 drain-gate / drain-source (V) | 1.26 / 1.77 | 1.17 / 1.68 | 1.24 / 1.83 | 1.33 / 1.85 | 1.26 / 1.70 |
| second harmonic at rf_out (dBc) | -25.3 | -25.2 | -24.7 | -24.0 | -24.6 |
| worst drain-gate at the sweep's top level (V) | 1.35 | 1.38 | 1.39 | 1.42 | 1.47 |
| supply current with en low, less iref (uA) | 210 | 179 | 161 | 250 | 289 |

The drain-source peaks of M3 and M4 exceed the kit's 1.5 V rating at 3 dB compression.
The specification binds drain-gate voltage and a two-device stack, and d_ps peaks near vdd plus the swing, so this is a stated limitation of the design.

The stress bench drives pa_stage and pa_stage_conv (both schematic, with the same 20 fF of estimated wiring on their gate, d3 and drain) through the same 50-ohm gate network and output match, at every corner of the same run:

| stress bench, schematic stages | tt | ss_hot | ss_cold | ff_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| self-biased: output at its 3 dB point (dBm) | 11.70 | 11.47 | 11.77 | 11.74 | 11.41 |
| self-biased: M3 / M4 drain-gate (V) | 1.14 / 1.31 | 1.08 / 1.23 | 0.91 / 1.26 | 1.25 / 1.39 | 1.41 / 1.35 |
| conventional at its own 3 dB point: output (dBm) | 10.99 | 11.06 | 11.36 | 10.62 | 10.40 |
| conventional at its own 3 dB point: M3 / M4 (V) | 0.80 / 1.50 | 0.81 / 1.42 | 0.79 / 1.46 | 0.84 / 1.58 | 1.01 / 1.55 |
| conventional at the same output: M3 / M4 (V) | 0.86 / 1.59 | 0.84 / 1.45 | 0.85 / 1.50 | 0.91 / 1.74 | 1.08 / 1.70 |

`make crossings` (runs/crossings.md) ran every constant-mode bench once at ss transistors with bcs passives and ff with wcs passives (each hot and cold) and at ff, 105 C, 1.71 V, pa_slide's shortest bench (sparam_slide) at the same cases, and sparam at the five corners with a coil whose loss is in series, all on the extracted core.
Of 100 rows, 99 were met. The sweep leaves 2.09 dB or more beyond both compression points at every case, and K is 53 or more (ss_cold) with the series-loss coil.
The stress relief at ff_wcs_hot fell to 0.111 V against its 0.15 V row (0.162 V before the reference was split), which signoff/pending lists.

The model bench fits a Rapp AM-AM and two-parameter AM-PM model (moiety/rapp.py) to its own eight-level sweep at each corner and finds the transistors' own 1 dB point from two runs 0.3 dB apart that bracket it.
Its error stays within 0.15 dB at every corner.
`make edr` (runs/edr.md) fits the same model to the model bench's sweep and, for the sliding mode, to the slide bench's sweep, at tt, ss_hot and ff_hot on the extracted core, and drives it with pi/4-DQPSK.
Every limit held up to -7 dBm of average input at tt (11.09 dBm out, 7.8% RMS DEVM, 22.0% average PAE) with constant bias, and up to -4 dBm with slide high (11.72 dBm out, 29.0% average PAE), where the 3 MHz adjacent-channel power binds.
At 5 dBm of average output the average PAE is 5.5% with constant bias and 8.8% with slide high (tt, model).
Those sliding figures come from a two-parameter fit that moiety/rapp.py refused, because the sliding phase falls about 8 deg and turns back about 3 deg past its own 3 dB point.
The sliding model's AM-PM curve now has a third term, alpha A^2 / (1 + beta A^2 + gamma A^4), fitted by the same code within the same 2 deg (doc/datasheet.rst, "Behavioural model").
On fresh slide bench sweeps it misses the phase by 0.96 deg at tt and 0.73 deg at ff_hot, where the two-parameter curve missed by 2.45 and 2.05 deg, and `make edr` has not been rerun with it (signoff/pending).
The bias settles within 17 ns after a 10 dB input step, against the 1 us symbol period.
`make overdrive` (runs/overdrive.md, extracted core, recorded before the reference was split) found that no device reaches 1.5 V drain-gate below -3.39 dBm of available input (M3, ff_cold).

![Gain and PAE in both modes](doc/slide_modes.png)

## Set-up

These tools must be on the machine: ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, KLayout with the kit's PCells, Magic and netgen (which signoff uses for LVS and extraction), GNU make, Python 3.11 with pip, and `signoff`, the sign-off command that judges every row of the specification.
Only a run whose last line reads SIGNOFF PASS is signed off.
In the last fresh-clone run of `.ci/run`, both configurations ended in SIGNOFF PASS, with every row of the specification and every sliding row met and every planted fault caught. `signoff/pending` holds the project's own open items, which no check of signoff reads.

Run the whole amplifier at typical and print its figures:

    make install && make sim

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
| benches/ | what signoff runs: ngspice decks (sparam, compress, stress, startup, function, overdrive, overdrive_slide, slide, slide_step, slide_function, sparam_slide) and their Python post scripts, the model command bench and the sweeps' shared control files |
| records/ | the scripts behind `make crossings`, `make overdrive`, `make edr` and `make views`, and the series-loss coil that crossings substitutes |
| layout/ | pa_core.py, the klayout.db script that draws the core |
| moiety/ | raw-file reader, FFT powers, PAE, device peaks, compression points, the sliding sweep's figures, settling times, the Rapp model and its fit, the supply-current curve and the EDR drive |
| signoff/ | pa.toml and pa_core.toml, the locked limits they include, and the pending list |
| tests/ | pytest tests, with the inputs they write in tests/cases/ and the planted faults in tests/faults/ |
| runs/ | records of runs outside CI |
| doc/ | the datasheet, design review and design notes, and the plot script with the PNGs it generates |

The benches probe d1, d3 and g_cas by name, on pa_core's own level, so the same names serve the schematic and the extracted netlist.
They measure every RF figure on the last 10 cycles of a transient that starts with the enable step, after the bias has settled.
A run fails when a bias gate drifts more than 0.1% across that window or sits more than 1% from its en-high operating point.
The slide benches start their runs from the en-high operating point instead, keep the drift test in every run, and hold only their small-signal runs to the operating point, because with slide high the gates follow the drive by design.

## CI

CI runs `.ci/run`, which installs the Python packages and calls `make test`.
`.ci/run` took 1392 s (23.2 minutes) of wall time in a fresh clone of commit 23f4a51 on an 8-core machine, with an empty HOME and nothing else running, and ended with exit code 0.
Of that, the spec check of `signoff run signoff/pa.toml` took 1215 s, its faults 105 s, and `signoff run signoff/pa_core.toml` about a minute.
signoff ran up to eight bench corners at once, starting the benches in the order in which the rows first name them, so the rows of slide_step and slide come first in signoff/pa.toml.
The longest single runs were the model bench (eleven extracted transients, 417 to 469 s a corner), compress (ten, 384 to 437 s), slide (nineteen op-started transients, 362 to 414 s) and slide_step (337 to 370 s).
An earlier fresh-clone run with the slide rows listed last took 1535 s.
Both `signoff run signoff/pa.toml` and `signoff run signoff/pa_core.toml` end in SIGNOFF PASS, and the figures of that run's values.csv equal those of the whole run that the tables above name.
