# moiety-stack

moiety-stack is a 2.4 GHz transmit power amplifier for a Bluetooth SoC in IHP SG13G2.
It runs from the 1.8 V rail (1.71 to 1.89 V) on thin-oxide sg13_lv transistors only, and delivers at least 9 dBm at 3 dB compression into 50 ohm.
A plain cascode driver with a resistive input match feeds, through a tuned interstage, a self-biased cascode power stage.
The power stage's cascode gate takes its DC level from its own drain through Rb and is held to ground by Cb, so it follows an in-phase share of the drain swing and the two stacked devices split the drain-gate stress (see "A 2.4-GHz 0.18-um CMOS Self-Biased Cascode Power Amplifier", Section II).
A lumped L-match with a second-harmonic trap presents about 70 ohm to the stage, and a current mirror from a 0.5 mA reference biases both common-source gates, which the enable input grounds.

```
rf_in -[pa_input]- g_drv -[pa_driver]- d_drv -+- Lis - is_mid -[Cblk]- g_ps -[pa_stage]- d_ps -[pa_outmatch]- rf_out
        Cdc, Rmatch,        M1, M2        |   Cis, Rdamp                    M3, M4, Rb, Cb,     Lfeed, Cout,
        bypass                  | vcas_drv Lload to vdd                      Rbleed              Ltrap, Ctrap
          vb_drv                |                                              |
            +------ Riso -----[pa_bias: iref, en, vdd_core]------ Riso --------+
                  pa_core = pa_driver + Cis + Rdamp + Cblk + pa_stage; the coils stay outside it
```

## Results

Every figure below comes from one `signoff run signoff/pa.toml` on the schematic (estimated wire loads, no layout yet), with the coils modelled at Q = 10.
The corners are tt (1.8 V, 27 C), ss_hot (1.71 V, 105 C, wcs passives), ss_cold (1.71 V, -40 C, wcs), ff_cold (1.89 V, -40 C, bcs) and ff_hot (1.89 V, 105 C, bcs).

| row | limit | tt | worst | at |
| --- | --- | --- | --- | --- |
| output power at 3 dB compression | at least 9 dBm | 11.44 dBm | 10.99 dBm | ss_hot |
| peak drain-gate voltage at 3 dB compression | at most 1.5 V | 1.278 V | 1.359 V | ff_cold |
| small-signal gain, 2.44 GHz | at least 16 dB | 21.99 dB | 19.35 dB | ss_hot |
| PAE at 3 dB compression | at least 15% | 24.2% | 20.4% | ff_hot |
| S11, 2.402 to 2.48 GHz | at most -7 dB | -10.42 dB | -9.65 dB | ff_cold |
| supply current at 3 dB compression | at most 40 mA (tt) | 32.1 mA | | |
| Rollett K, 0.1 to 10 GHz | above 1 | 433 | 303 | ff_cold |
| enable to bias within 1% | at most 100 ns | 31.8 ns | 38.5 ns | ss_hot |
| g_drv and g_ps with en low (project row) | at most 50 mV | 8.5 mV | 13.5 mV | ss_hot |
| g_drv and g_ps with en high (project row) | at least 0.5 V | 0.776 V | 0.700 V | ff_hot |
| output from a -10 dBm drive | at least 3 dBm | 10.17 dBm | 8.28 dBm | ss_hot |
| gain over 20 mismatch samples, tt | at least 16 dB | | 21.66 dB | sample 9 |
| model P1dB minus the transistors' | within 0.5 dB | not built | | |
| PAE at 3 dB compression, tt (stretch) | at least 30% | 24.2% (missed) | | |
| AM-PM up to 1 dB compression, tt (stretch) | at most 10 deg | 5.74 deg | | |

The same run printed these figures, which no row binds (compress, schematic):

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| output at 1 dB compression (dBm) | 8.44 | 8.13 | 8.84 | 8.38 | 7.69 |
| gate share k at 3 dB compression | 0.216 | 0.191 | 0.191 | 0.244 | 0.244 |
| M3 drain-gate / drain-source (V) | 1.02 / 1.57 | 0.87 / 1.43 | 0.86 / 1.37 | 1.18 / 1.73 | 1.31 / 1.79 |
| M4 drain-gate / drain-source (V) | 1.28 / 1.80 | 1.19 / 1.70 | 1.25 / 1.84 | 1.36 / 1.88 | 1.29 / 1.74 |
| second harmonic at rf_out (dBc) | -24.5 | -24.1 | -23.9 | -23.3 | -23.8 |
| largest device voltage with en low (V, startup) | 1.41 | 1.33 | 1.23 | 1.49 | 1.58 |

The drain-source peaks of M3 and M4 exceed the kit's 1.5 V rating at 3 dB compression.
The specification binds drain-gate voltage and a two-device stack, and d_ps peaks near vdd plus the swing, so this is a stated limitation of the design.

The stress bench (`signoff sim signoff/pa.toml stress`, at `--corner tt` and `--corner ff_cold`, schematic) drives pa_stage and pa_stage_conv through the same 50-ohm gate network and output match.
Its peak drain-gate voltages are these:

| stress bench, schematic | self-biased, own 3 dB | conventional, own 3 dB | conventional, same output |
| --- | --- | --- | --- |
| tt: output (dBm) | 11.69 | 10.99 | 11.72 |
| tt: M3 / M4 drain-gate (V) | 1.12 / 1.32 | 0.78 / 1.50 | 0.83 / 1.60 |
| ff_cold: output (dBm) | 11.76 | 10.63 | 11.79 |
| ff_cold: M3 / M4 drain-gate (V) | 1.25 / 1.40 | 0.83 / 1.58 | 0.90 / 1.76 |

## Set-up

These tools must be on the machine: ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, GNU make, Python 3.11 with pip, and `signoff`, the sign-off command that judges every row of the specification.
Only a run whose last line reads SIGNOFF PASS is signed off.
The project is not signed off yet, because the rows and parts in `signoff/pending` are still open.

Run the whole amplifier at typical and print its figures:

    make install && make sim

Pass the tests (pytest, then `signoff run` on each configuration in signoff/):

    make install && make test

CI runs `.ci/run`, which installs the Python packages and calls `make test`.
Its wall time on an 8-core machine is given in the last section.

## Files

| folder | contents |
| --- | --- |
| cells/ | one hand-written SPICE subcircuit a block: pa_bias, pa_input, pa_driver, pa_stage, pa_stage_conv, pa_core, pa_outmatch, coil and pa_top |
| benches/ | ngspice decks (sparam, compress, stress, startup, function) and their Python post scripts |
| moiety/ | raw-file reader, FFT powers, PAE, device peaks and compression points |
| signoff/ | pa.toml, the locked pa.limits.toml and the pending list |
| tests/ | pytest tests, with the inputs they write in tests/cases/ |
| doc/ | design review and design notes |

The benches probe d1, d3 and g_cas by name, and measure every RF figure on the last 10 cycles of a transient that starts with the enable step, after the bias has settled.
A run fails when a bias gate drifts more than 0.1% across that window or sits more than 1% from its en-high operating point.

## CI

`.ci/run` took 60 s of wall time on an 8-core machine, with the five corners of each bench run in parallel.
`signoff run signoff/pa.toml` ends in SIGNOFF OPEN there, because the model row stands in `signoff/pending`.
