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

The csa is drawn and every channel bench simulates its extracted netlist, with the other cells (bias, csa_bias, op-amps, buffer, shaper network and track-and-hold) as schematics. Every figure below comes from the sign-off run of this commit (`make check`, which runs `signoff run signoff/ishape.toml` and `signoff run signoff/csa.toml`) in ngspice. The corners are tt (3.3 V, 27 C), ss_cold (3.0 V, -20 C, wcs passives), ss_hot (3.0 V, 85 C, wcs passives), ff_cold (3.6 V, -20 C, bcs passives) and ff_hot (ff devices, 3.0 V, 85 C, wcs passives).

| figure | unit | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| held amplitude, 20 fC, high gain | mV | 85 to 115 | 99.2 | 95.7 | 91.1 | 108.0 | 92.2 |
| ENC at 33 pF, high gain | e rms | 2000 at most | 1433 | 1217 | 1539 | 1361 | 1519 |
| gain, high gain | mV/fC | 4.25 to 5.75 | 4.962 | 4.788 | 4.544 | 5.406 | 4.592 |
| gain, low gain | mV/fC | 0.531 to 0.719 | 0.6048 | 0.5920 | 0.5713 | 0.6444 | 0.5662 |
| peaking time, high gain | ns | 18 to 35 | 25.2 | 28.2 | 31.0 | 20.6 | 30.2 |
| peaking time, low gain | ns | 18 to 35 | 25.0 | 28.0 | 30.8 | 20.2 | 29.8 |
| peaking difference of the ranges | % | 10 at most | 0.8 | 0.7 | 0.6 | 1.9 | 1.3 |
| INL, high gain | % of range | 1 at most | 0.01 | 0.01 | 0.19 | 0.04 | 0.32 |
| INL, low gain | % of range | 1 at most | 0.17 | 0.12 | 0.12 | 0.21 | 0.14 |
| phase margin, CSA | deg | 55 at least | 72.3 | 68.8 | 70.7 | 74.3 | 72.1 |
| phase margin, first integrator | deg | 55 at least | 73.7 | 70.4 | 76.6 | 69.9 | 77.3 |
| phase margin, second integrator | deg | 55 at least | 85.9 | 92.3 | 89.1 | 82.6 | 88.6 |
| phase margin, buffer | deg | 55 at least | 77.0 | 84.1 | 79.4 | 73.2 | 79.8 |

Each phase margin is the least over a detector capacitance of 0 and 33 pF and both ranges. ENC is estimated from `.noise`. More figures from the same run:

| figure | value | limit | where |
|---|---|---|---|
| ENC at 33 pF, high gain, ff at 3.6 V and 85 C with bcs passives | 1729 e rms | 2000 at most | the ff_cold corner run at 85 C |
| INL, high gain, ff at 3.6 V and 85 C with bcs passives | 0.52% of range | 1 at most | the ff_cold corner run at 85 C |
| untrimmed output baseline sigma, high gain | 10.7 mV | 40 at most | tt, 30 fixed-seed mismatch samples |
| power from the supply and the bias input | 18.0 mW | 20 at most | tt |
| real-number model's held peak for 20 fC in high gain against the transistors | 0.009% (model 99.20 mV, transistors 99.21 mV) | 3 at most | tt, the model fitted at tt by the `model` bench |
| CSA phase margin, the drawn csa alone with the shaper as its load | 65.6 degrees | 55 at least | ss_cold, cdet = 0, `signoff/csa.toml` |
| area of the drawn csa | 16,451 um² | reported | `signoff/csa.toml` |
| wiring capacitance of the drawn csa | 1700 fF | reported | `signoff/csa.toml` (547 fF of it on `in`) |

The stretch rows are printed but gate nothing. ENC reaches 1500 e at tt, ss_cold and ff_cold and misses it at ss_hot (1539 e) and ff_hot (1519 e). The low-gain INL is 0.21% or less against its 0.5% stretch. The drawn csa passes DRC with no violation and matches its schematic in LVS, and its layout is pictured below. The three planted faults are caught.

The datasheet, [Ishape charge readout channel](doc/datasheet.rst), tabulates both ranges over the five corners and gives the characteristics beyond the specification (ENC against detector capacitance, leakage, overload, pile-up, strobe timing, droop, supply, power-down, area) with the run of each figure, the real-number model and the plots. Runs outside CI are recorded in the Verification document.

![csa layout](doc/csa_layout.png)

## Ports

| port | direction | description |
|---|---|---|
| `in` | input | pad, DC-coupled |
| `out` | output | held or tracked voltage, negative-going, 2 pF load |
| `hold` | input | 1 holds, 0 tracks |
| `range` | input | static, 0 high gain, 1 low gain |
| `powerdown` | input | static, 1 removes every bias current |
| `ibias` | input | 20 uA from the bench into a diode-connected NMOS |
| `vdd`, `vss` | supply | 3.0 to 3.6 V |

## Use

The project needs ngspice, xschem, Magic, Icarus Verilog 13, Tcl with tcltest, GNU make, gnuplot for the plots, the IHP SG13G2 PDK under `$PDK_ROOT` and the sign-off command `signoff`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is on the list of open items in `signoff/pending`.

Build the netlists and run the main job, the `channel` bench at tt:

    make channel

Run the measurement tests and the whole sign-off, as CI does:

    make check

`.ci/run` installs what the machine lacks and calls `make check`, which also signs off the drawn csa.

Build the csa's GDS from its script, its extracted netlist with parallel fingers merged, and its picture with KLayout:

    make layout
    make picture

Runs outside CI, whose results are kept in the Verification document:

    make crossings
    make mismatch
    make leakage
    make enc-cdet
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
| `measure/` | `linearity.tcl`, the fit of gain and INL, and `noise_shares.tcl`, each device's share of the output noise |
| `tests/` | tcltest tests of the measurements, the netlist merge and the record formatter, with their inputs in `tests/cases/` |
| `layout/` | `csa.tcl`, the Magic script of the drawn csa, `merge.tcl`, which merges its extracted fingers, and `picture.py`, which draws `doc/csa_layout.png` |
| `signoff/` | the sign-off configurations of the channel and of the drawn csa, the locked limits and the open items |
| `verify/` | the configurations of the crossings, of the characterisation runs, of the low-gain noise run and of the pulse plot, `record.tcl`, which formats the records of the runs outside CI, `residuals.tcl`, the linearity residuals for the plot, and `area.tcl`, the area estimate |
| `plot/` | the gnuplot scripts of `doc/pulses.png`, `doc/linearity.png` and `doc/enc_cdet.png` |
| `doc/` | the design review, the design notes, the verification record, the csa's picture, written by `make picture`, and the plots, written by `make plots` |
| `tests/faults/` | planted faults, each a patch that a sign-off check must catch |
