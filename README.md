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

Every figure below comes from one `signoff run signoff/pa.toml`, in which pa_core is its extracted layout (capacitance only) and pa_bias, pa_input and pa_outmatch are their netlists, with the coils modelled at Q = 10.
signoff labels these rows "met on the schematic" because those cells are simulated from their netlists.
The corners are tt (1.8 V, 27 C), ss_hot (1.71 V, 105 C, wcs passives), ss_cold (1.71 V, -40 C, wcs), ff_cold (1.89 V, -40 C, bcs) and ff_hot (1.89 V, 105 C, bcs).

| row | limit | tt | worst | at |
| --- | --- | --- | --- | --- |
| output power at 3 dB compression | at least 9 dBm | 11.41 dBm | 10.95 dBm | ss_hot |
| peak drain-gate voltage at 3 dB compression | at most 1.5 V | 1.263 V | 1.336 V | ff_hot |
| small-signal gain, 2.44 GHz | at least 16 dB | 21.40 dB | 18.80 dB | ss_hot |
| PAE at 3 dB compression | at least 15% | 23.8% | 19.8% | ff_hot |
| S11, 2.402 to 2.48 GHz | at most -7 dB | -10.38 dB | -9.62 dB | ff_cold |
| supply current at 3 dB compression | at most 40 mA (tt) | 32.4 mA | | |
| Rollett K, 0.1 to 10 GHz | above 1 | 370 | 263 | ff_cold |
| enable to bias within 1% | at most 100 ns | 33.7 ns | 39.5 ns | ss_hot |
| output from a -10 dBm drive | at least 3 dBm | 9.73 dBm | 7.85 dBm | ss_hot |
| gain over 20 mismatch samples, tt | at least 16 dB | | 21.11 dB | sample 9 |
| model P1dB minus the transistors' (model bench) | within 0.5 dB | +0.005 dB | +0.045 dB | ff_cold |
| PAE at 3 dB compression, tt (stretch) | at least 30% | 23.8% (missed) | | |
| AM-PM up to 1 dB compression, tt (stretch) | at most 10 deg | 4.65 deg | | |
| g_drv and g_ps with en low (project row) | at most 50 mV | 8.5 mV | 13.5 mV | ss_hot |
| g_drv and g_ps with en high (project row) | at least 0.5 V | 0.776 V | 0.700 V | ff_hot |
| largest device voltage with en low (project row) | at most 1.5 V | 1.294 V | 1.374 V | ff_cold |
| stress relief, conventional less self-biased (project row) | at least 0.15 V | 0.277 V | 0.232 V | ss_hot |
| room beyond both compression points in the sweep (project row) | at least 1.5 dB | 1.84 dB | 1.61 dB | ff_hot |

`signoff run signoff/pa_core.toml` signs off the drawn core alone: DRC with no error, an LVS match, 397 fF of extracted wiring capacitance on 6972 um^2, and the core's function row (at least 3 dBm from a -10 dBm drive) at 9.73 dBm at tt and 7.85 dBm at worst (ss_hot), extracted.

The same `signoff/pa.toml` run printed these figures, which no row binds (compress and startup, extracted core):

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| output at 1 dB compression (dBm) | 8.25 | 8.00 | 8.77 | 8.15 | 7.40 |
| gate share k at 3 dB compression | 0.225 | 0.203 | 0.201 | 0.250 | 0.252 |
| M3 drain-gate / drain-source (V) | 1.05 / 1.60 | 0.90 / 1.46 | 0.85 / 1.40 | 1.21 / 1.75 | 1.34 / 1.81 |
| M4 drain-gate / drain-source (V) | 1.26 / 1.78 | 1.17 / 1.69 | 1.24 / 1.83 | 1.33 / 1.86 | 1.26 / 1.71 |
| second harmonic at rf_out (dBc) | -25.2 | -25.0 | -24.8 | -24.0 | -24.5 |
| worst drain-gate at the sweep's top level (V) | 1.35 | 1.25 | 1.33 | 1.42 | 1.44 |
| supply current with en low, less iref (uA) | 210 | 179 | 161 | 250 | 289 |

The drain-source peaks of M3 and M4 exceed the kit's 1.5 V rating at 3 dB compression.
The specification binds drain-gate voltage and a two-device stack, and d_ps peaks near vdd plus the swing, so this is a stated limitation of the design.

The stress bench drives pa_stage and pa_stage_conv (both schematic, with the same 20 fF of estimated wiring on their gate, d3 and drain) through the same 50-ohm gate network and output match, at every corner of the same run:

| stress bench, schematic stages | tt | ss_hot | ss_cold | ff_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| self-biased: output at its 3 dB point (dBm) | 11.69 | 11.51 | 11.80 | 11.74 | 11.41 |
| self-biased: M3 / M4 drain-gate (V) | 1.12 / 1.32 | 1.05 / 1.24 | 0.90 / 1.28 | 1.24 / 1.40 | 1.40 / 1.35 |
| conventional at its own 3 dB point: output (dBm) | 10.99 | 11.09 | 11.38 | 10.65 | 10.42 |
| conventional at its own 3 dB point: M3 / M4 (V) | 0.78 / 1.50 | 0.77 / 1.43 | 0.80 / 1.47 | 0.83 / 1.59 | 0.99 / 1.55 |
| conventional at the same output: M3 / M4 (V) | 0.83 / 1.59 | 0.83 / 1.47 | 0.85 / 1.51 | 0.90 / 1.75 | 1.06 / 1.69 |

`make crossings` ran every bench once at ss transistors with bcs passives and ff with wcs passives (each hot and cold) and at ff, 105 C, 1.71 V, and sparam at the five corners with a coil whose loss is in series, on the extracted core.
Its record, runs/crossings.md, has every product row met, with K of 29 or more (ss_cold) with the series-loss coil.
At three fast cases the sweep leaves less than one step below the 1 dB point, which signoff/pending lists.

The model bench fits a Rapp AM-AM and two-parameter AM-PM model (moiety/rapp.py) to its own eight-level sweep at each corner and finds the transistors' own 1 dB point from two runs 0.3 dB apart that bracket it.
Its error stays within 0.05 dB at every corner.
`make edr` (runs/edr.md) drove the model, fitted to the extracted core at tt and at ss_hot, with pi/4-DQPSK, and every limit held up to -7 dBm of average input at tt (11.10 dBm out, 7.7% RMS DEVM) and -4 dBm at ss_hot, where the 3 MHz adjacent-channel power binds.
`make overdrive` (runs/overdrive.md, extracted core) found that no device reaches 1.5 V drain-gate below -3.39 dBm of available input (M3, ff_cold).

## Set-up

These tools must be on the machine: ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, KLayout with the kit's PCells, Magic and netgen (which signoff uses for LVS and extraction), GNU make, Python 3.11 with pip, and `signoff`, the sign-off command that judges every row of the specification.
Only a run whose last line reads SIGNOFF PASS is signed off.
In the last fresh-clone run of `.ci/run`, both configurations ended in SIGNOFF PASS, with every row of the specification met and every planted fault caught. `signoff/pending` holds one project item, the sweep room at three corner crossings of `make crossings`, which no check of signoff reads.

Run the whole amplifier at typical and print its figures:

    make install && make sim

Pass the tests (pytest, then `make gds` and `signoff run` on each configuration in signoff/):

    make install && make test

These targets run outside CI and rewrite their records:

| target | record |
| --- | --- |
| `make crossings` | runs/crossings.md, every bench at the corner crossings and K with a series-loss coil |
| `make overdrive` | runs/overdrive.md, device peaks from -8 to +6 dBm of input and the largest safe input |
| `make edr` | runs/edr.md and doc/edr_spectrum.png, the fitted model driven with pi/4-DQPSK |
| `make plots` | the PNG plots in doc/, from the last whole run, runs/edr.md's spectrum and the GDS |

## Files

| folder | contents |
| --- | --- |
| cells/ | one hand-written SPICE subcircuit a block: pa_bias, pa_input, pa_driver, pa_stage, pa_stage_conv, pa_core, pa_outmatch, coil and pa_top |
| benches/ | ngspice decks (sparam, compress, stress, startup, function, overdrive) and their Python post scripts, the model command bench, the sweep's shared control files, and the crossings, overdrive and EDR record scripts |
| layout/ | pa_core.py, the klayout.db script that draws the core |
| moiety/ | raw-file reader, FFT powers, PAE, device peaks, compression points, the Rapp model and its fit, and the EDR drive |
| signoff/ | pa.toml and pa_core.toml, the locked limits they include, and the pending list |
| tests/ | pytest tests, with the inputs they write in tests/cases/ and the planted faults in tests/faults/ |
| runs/ | records of runs outside CI |
| doc/ | the datasheet, design review and design notes, and the plot script with the PNGs it generates |

The benches probe d1, d3 and g_cas by name, on pa_core's own level, so the same names serve the schematic and the extracted netlist.
They measure every RF figure on the last 10 cycles of a transient that starts with the enable step, after the bias has settled.
A run fails when a bias gate drifts more than 0.1% across that window or sits more than 1% from its en-high operating point.

## CI

CI runs `.ci/run`, which installs the Python packages and calls `make test`.
One compression level on the extracted core takes about 32 s at ss_hot (compress, nine transients in 289 s, run alone), against about 4 s on the schematic.
`.ci/run` took 691 s of wall time in a fresh clone on an 8-core machine, with the five corners of each bench run in parallel. Of that, the spec check of `signoff run signoff/pa.toml` took 614 s, its longest bench being the model bench (ten extracted transients, 384 s at tt run alone), and `signoff run signoff/pa_core.toml` under a minute.
Both `signoff run signoff/pa.toml` and `signoff run signoff/pa_core.toml` end in SIGNOFF PASS.
