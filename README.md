# Ishape

Ishape is a one-channel charge readout macro on IHP SG13G2 for large silicon pads of a calorimeter preshower. A charge-sensitive amplifier (CSA) integrates the pad's charge, a switched-gain CR-RC² shaper with about 25 ns peaking filters it, and a track-and-hold with its own buffer holds the peak for a 2 pF line. The channel is DC-coupled to the pad, reads 0.4 to 200 fC at 5 mV/fC in high gain and 4 to 1600 fC at 0.625 mV/fC in low gain, and is built from sg13_hv devices for a 3.0 to 3.6 V supply from -20 to 85 C. The output pulse is negative-going from its baseline.

The range pin switches a resistor and a capacitor of the first integrator together, so the gain changes eightfold while the peaking time stays put.

```
              ibias    powerdown          range                hold
                |          |                |                    |
             +--v----------v--+             |                    |
             |      bias      |-- currents and vref to every block
             +----------------+             |                    |
 pad  +-----+    +---------+    +-----------v-----------+    +---v---------+
 -----| in  |----|   csa   |----| pz | int1 (A1) | int2 |----| track_hold  |---- out
 33 pF|  fb |----| Cf || Rf|    |    | range sw  |  (A2)|    | switch, Ch, |     2 pF
      +-----+    +---------+    +-----------------------+    | buffer (A3) |
                                                             +-------------+
```

## Results

The csa is drawn, and every channel bench simulates Magic's extraction of it with wire resistance, its parallel fingers merged, each terminal's wires reduced to one resistor and the gate overlap of the transistors kept (`pre_layout=1`). The other cells (bias, csa_bias, op-amps, buffer, shaper network and track-and-hold) are schematics. Every figure below comes from the sign-off on commit cd66ae6 (`signoff run signoff/ishape.toml -j 6` and `signoff run signoff/csa.toml -j 6`, the two runs of `make check`) in ngspice, which gave SIGNOFF PASS on both. CI's run on commit 486db73, whose circuits, benches and model are the same and whose fit only moved a shared step into a procedure of its own, gave SIGNOFF PASS on both and the same figures. The corners are tt (3.3 V, 27 C), ss_cold (3.0 V, -20 C, wcs passives), ss_hot (3.0 V, 85 C, wcs passives), ff_cold (3.6 V, -20 C, bcs passives) and ff_hot (ff devices, 3.0 V, 85 C, wcs passives).

| figure | unit | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| held amplitude, 20 fC, high gain | mV | 85 to 115 | 100.0 | 96.7 | 92.0 | 108.7 | 93.0 |
| ENC at 33 pF, high gain | e rms | 2000 at most | 1544 | 1305 | 1648 | 1477 | 1634 |
| gain, high gain | mV/fC | 4.25 to 5.75 | 5.011 | 4.841 | 4.597 | 5.457 | 4.642 |
| gain, low gain | mV/fC | 0.531 to 0.719 | 0.6043 | 0.5975 | 0.5748 | 0.6415 | 0.5675 |
| peaking time, high gain | ns | 18 to 35 | 26.6 | 29.4 | 32.6 | 21.6 | 31.8 |
| peaking time, low gain | ns | 18 to 35 | 26.0 | 29.4 | 32.2 | 21.2 | 31.2 |
| peaking difference of the ranges | % | 10 at most | 2.3 | 0.0 | 1.2 | 2.0 | 1.9 |
| INL, high gain | % of range | 1 at most | 0.02 | 0.02 | 0.17 | 0.06 | 0.26 |
| INL, low gain | % of range | 1 at most | 0.11 | 0.07 | 0.08 | 0.12 | 0.07 |
| phase margin, CSA | deg | 55 at least | 86.5 | 82.7 | 84.5 | 88.8 | 86.1 |
| phase margin, first integrator | deg | 55 at least | 64.3 | 62.1 | 67.0 | 60.6 | 68.3 |
| phase margin, second integrator | deg | 55 at least | 78.7 | 84.7 | 81.9 | 75.1 | 81.6 |
| phase margin, buffer | deg | 55 at least | 77.0 | 84.1 | 79.4 | 73.1 | 79.7 |
| rise above the baseline after ten times full scale | mV | 50 at most | 0.17 | 0.19 | 0.18 | 0.17 | 0.17 |
| supply current in power-down, largest of entry, strobed and settled | uA | 1 at most | 0.38 | 0.42 | 0.31 | 0.38 | 0.20 |
| gate-source voltage of the input device in power-down, pad at 0 and 300 nA either way | mV | 1000 at most | 0.47 | 0.69 | 0.65 | 0.42 | 0.46 |
| model against transistors, 2 fC, high gain | % | 3 at most | 0.12 | 0.16 | 0.02 | 0.11 | 0.07 |
| model against transistors, 1600 fC, low gain | % | 3 at most | 0.02 | 0.04 | 0.16 | 0.35 | 0.10 |
| model against transistors, 20 fC held 3 ns late | % | 3 at most | 0.24 | 0.21 | 0.06 | 0.29 | 0.05 |
| model against transistors, 400 fC, high gain | % | 3 at most | 0.76 | 0.62 | 0.12 | 0.35 | 0.04 |
| model against transistors, 4000 fC, low gain | % | 3 at most | 1.11 | 0.29 | 0.64 | 0.38 | 0.79 |
| model against transistors, 1 us after 2000 fC, high gain | of 10% or 1 mV | 1 at most | 0.003 | 0.012 | 0.021 | 0.013 | 0.019 |
| model against transistors, 1 us after 16000 fC, low gain | of 10% or 1 mV | 1 at most | 0.021 | 0.017 | 0.015 | 0.027 | 0.020 |
| power (judged at tt only) | mW | 20 at most at tt | 17.95 | 16.18 | 16.19 | 19.78 | 16.29 |
| ENC added by 1 nV/rtHz of white noise on vdd (stretch) | e rms | 50 at most | 1488 | 1405 | 1353 | 1640 | 1364 |

Each phase margin is the least over a detector capacitance of 0 and 33 pF and both ranges, and for the second integrator and the buffer over tracking and holding. Every loop crosses unity once. ENC is estimated from `.noise`. The model rows compare the model, fitted at each corner by the `model` bench, with the transistors. More figures from the same run:

| figure | value | limit | where |
|---|---|---|---|
| ENC at 33 pF, high gain, ff at 3.6 V and 85 C with bcs passives | 1872 e rms | 2000 at most | the ff_cold corner run at 85 C |
| INL, high gain, ff at 3.6 V and 85 C with bcs passives | 0.36% of range | 1 at most | the ff_cold corner run at 85 C |
| untrimmed output baseline sigma, high gain | 8.2 mV | 40 at most | tt, 30 fixed-seed mismatch samples |
| power from the supply and the bias input | 17.95 mW | 20 at most | tt |
| real-number model's held peak for 20 fC in high gain against the transistors | 0.11% (model 100.16 mV, transistors 100.05 mV) | 3 at most | tt, the model fitted at tt by the `model` bench |
| largest drain-source voltage of any MOS | 3.68 V, 3.70 V at 85 C | 5.3 at most | ff_cold, `stress` |
| largest gate-source voltage of a MOS shorter than rated | 0.90 V, 0.88 V at 85 C | 3.3 at most | ff_cold, `stress` |
| largest gate-drain voltage of a MOS shorter than rated, without entry into power-down | 3.15 V, 3.23 V at 85 C | 3.3 at most | ff_cold, `stress` |
| supply to `out` at the shaper's peak frequency | 262 V/V, 52 fC a mV of supply | reported | tt, `psrr` |
| CSA phase margin, the drawn csa alone with the shaper as its load | 81.5 degrees | 55 at least | ss_cold, cdet = 0, `signoff/csa.toml` |
| area of the drawn csa | 17,781 um² | reported | `signoff/csa.toml` |
| wiring capacitance of the drawn csa | 1786 fF | reported | `signoff/csa.toml` |
| wire resistance of the input device | 0.04 ohm to its sources, 0.75 ohm to its gates | reported | the reduced extraction of `make layout`, commit 486db73 |

At 3.6 V, entry into power-down from an awake channel, which `stress` does not run, takes the input device's gate-drain voltage above 3.3 V for up to tens of microseconds, which fails that limit. This comes from uncommitted transients at ff_cold and at 85 C on commit 41f2fc4, with the extracted csa, and no figure of them is quoted.

The stretch rows are printed but gate nothing. ENC reaches 1500 e only at ss_cold and ff_cold. It misses it at tt (1544 e), ss_hot (1648 e) and ff_hot (1634 e), since the gate overlap that the extraction keeps adds about 2.5 pF at the input and the op-amp's input pair at its rated length added about 1.4%. The low-gain INL is 0.13% or less against its 0.5% stretch. The supply stretch row misses at every corner: the input device's source and well are on `vdd` while the pad returns to ground, so the pad follows the supply, and a separate supply for the input devices is to mend it. The drawn csa passes DRC with no violation and matches its schematic in LVS, and its layout is pictured below. The three planted faults are caught in the same CI run.

`signoff/pending` fails nothing. It lists the cells and blocks not drawn or built yet (the other channel cells, the leakage compensation and the multiplexer's cells and logic), each with its reason, and CI prints it.

The datasheet, [Ishape charge readout channel](doc/datasheet.rst), tabulates both ranges over the five corners and gives the characteristics beyond the specification (ENC against detector capacitance, leakage, overload, pile-up, strobe timing, droop, supply rejection, power-down, area) with the run of each figure, the real-number model and the plots. Runs outside CI are recorded in the Verification document.

![csa layout](doc/csa_layout.png)

## Ports

| port | direction | description |
|---|---|---|
| `in` | input | pad, DC-coupled, takes positive charge (holes, as from a p-on-n pad), and charge of the other sign fails in low gain (uncommitted tt transients, commit 41f2fc4, extracted csa) |
| `out` | output | held or tracked voltage, negative-going, 2 pF load |
| `hold` | input | 1 holds, 0 tracks |
| `range` | input | static, 0 high gain, 1 low gain |
| `powerdown` | input | static, 1 removes every bias current and holds `in` at `vdd` |
| `ibias` | input | 20 uA from the bench into a diode-connected NMOS |
| `vdd`, `vss` | supply | 3.0 to 3.6 V |

## Use

The project needs ngspice, xschem, Magic, Icarus Verilog 13, Tcl with tcltest, GNU make, gnuplot for the plots, the IHP SG13G2 PDK under `$PDK_ROOT` and the sign-off command `signoff`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is on the list of open items in `signoff/pending`.

Build the netlists and run the main job, the `channel` bench at tt:

    make channel

Run the measurement tests and the whole sign-off, as CI does:

    make check

`.ci/run` installs what the machine lacks and calls `make check`, which also signs off the drawn csa. On 8 cores the whole of `.ci/run` takes about 7 minutes (399 s in a fresh clone with an empty HOME, commit 486db73), against an aim of 30 minutes.

Build the csa's GDS from its script, its extraction with wire resistance (`signoff extract layout/extract.toml csa`), the netlist that the benches simulate, with parallel fingers merged and each terminal's wires reduced to one resistor (`layout/merge.tcl`), and its picture with KLayout:

    make layout
    make picture

Runs outside CI, whose results are kept in the Verification document:

    make crossings
    make mismatch
    make leakage
    make enc-cdet
    make noise-shares
    make clamp
    make model-records
    make characterisation

Estimate the channel's area from the drawn csa and the schematics of the other cells:

    make area

Write the plots of `doc/` with gnuplot (Debian's `gnuplot-nox`) from their own runs at tt, after the csa's picture:

    make plots

## Files

| folder | contents |
|---|---|
| `xschem/` | leaf cells: `bias`, `csa`, `csa_bias`, `opamp`, `buffer`, `shaper_rc`, `track_hold` |
| `spice/` | the levels above them: `shaper.spice`, `ishape_core.spice` (every block, with both ends of each loop as ports) and `ishape.spice` (the loops closed) |
| `bench/` | ngspice testbenches, one for each group of rows or of datasheet figures |
| `model/` | `ishape.sv`, the real-number SystemVerilog model, `fit.tcl`, the fit of its parameters, `ishape_tb.sv`, its self-checking testbench, and `records_tb.sv` with `records.tcl`, the long runs on the model |
| `measure/` | `linearity.tcl`, the fit of gain and INL, `noise_shares.tcl`, each device's share of the output noise, and `stress.tcl`, the largest terminal voltages of every MOS against the kit's ratings |
| `tests/` | tcltest tests of the measurements, the netlist merge and the record formatter, with their inputs in `tests/cases/` |
| `layout/` | `csa.tcl`, the Magic script of the drawn csa, `extract.toml`, the configuration of its extraction with wire resistance, `merge.tcl`, which merges its extracted fingers and reduces their wires, and `picture.py`, which draws `doc/csa_layout.png` |
| `signoff/` | the sign-off configurations of the channel and of the drawn csa, the locked limits and the open items |
| `verify/` | the configurations of the crossings, of the characterisation runs, of the low-gain noise run and of the pulse plot, `record.tcl`, which formats the records of the runs outside CI, `residuals.tcl`, the linearity residuals for the plot, and `area.tcl`, the area estimate |
| `plot/` | the gnuplot scripts of `doc/pulses.png`, `doc/linearity.png` and `doc/enc_cdet.png` |
| `doc/` | the design review, the design notes, the verification record, the csa's picture, written by `make picture`, and the plots, written by `make plots` |
| `tests/faults/` | planted faults, each a patch that a sign-off check must catch |
