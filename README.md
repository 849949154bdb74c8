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

Every figure below is from the schematic netlists, simulated in ngspice by the sign-off run of this commit (`make check`, which runs `signoff run signoff/ishape.toml`). The corners are tt (3.3 V, 27 C), ss_cold (3.0 V, -20 C, wcs passives), ss_hot (3.0 V, 85 C, wcs passives), ff_cold (3.6 V, -20 C, bcs passives) and ff_hot (3.0 V, 85 C, wcs passives).

| figure | unit | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| held amplitude, 20 fC, high gain | mV | 85 to 115 | 99.5 | 93.6 | 90.7 | 109.5 | 91.3 |
| ENC at 33 pF, high gain | e rms | 2000 at most | 1602 | 1363 | 1721 | 1522 | 1706 |
| gain, high gain | mV/fC | 4.25 to 5.75 | 4.985 | 4.695 | 4.522 | 5.480 | 4.541 |
| gain, low gain | mV/fC | 0.531 to 0.719 | 0.6013 | 0.5725 | 0.5608 | 0.6499 | 0.5568 |
| peaking time, high gain | ns | 18 to 35 | 25.6 | 28.4 | 31.4 | 21.0 | 30.8 |
| peaking time, low gain | ns | 18 to 35 | 26.1 | 29.5 | 32.1 | 21.3 | 31.5 |
| peaking difference of the ranges | % | 10 at most | 2.1 | 4.0 | 2.1 | 1.3 | 2.2 |
| INL, high gain | % of range | 1 at most | 0.22 | 0.23 | 0.09 | 0.15 | 0.25 |
| INL, low gain | % of range | 1 at most | 0.17 | 0.14 | 0.18 | 0.12 | 0.09 |
| phase margin, CSA | deg | 55 at least | 78.3 | 75.2 | 76.6 | 80.3 | 78.3 |
| phase margin, first integrator | deg | 55 at least | 66.9 | 68.6 | 67.9 | 64.4 | 70.0 |
| phase margin, second integrator | deg | 55 at least | 75.1 | 81.3 | 78.3 | 72.1 | 77.6 |
| phase margin, buffer | deg | 55 at least | 76.9 | 84.0 | 79.3 | 73.0 | 79.7 |

Each phase margin is the least over a detector capacitance of 0 and 33 pF and both ranges. ENC is estimated from `.noise`. Three more figures come from the same run:

| figure | value | limit | where |
|---|---|---|---|
| ENC at 33 pF, high gain, ff at 3.6 V and 85 C with bcs passives | 1937 e rms | 2000 at most | the ff_cold corner run at 85 C |
| untrimmed output baseline sigma, high gain | 8.8 mV | 40 at most | tt, 30 fixed-seed mismatch samples |
| power from the supply and the bias input | 15.7 mW | 20 at most | tt |

The stretch rows are printed but gate nothing: ENC reaches 1500 e only at ss_cold (1363 e), and the low-gain INL is 0.18% or less against its 0.5% stretch. The real-number model is not built yet, so its row stands open in `signoff/pending` with the other parts still to come.

The csa is drawn (`layout/csa.tcl`, picture in `doc/csa_layout.png`), and its own sign-off, `signoff run signoff/csa.toml`, passes: 16,451 um², 1700 fF of wiring, no DRC violation, LVS match, and a CSA phase margin of 59.4 degrees at least with the shaper as load. With the extracted csa, `noise` at ff_cold and 85 C gives 1863 e rms and `channel` at tt 102.3 mV (`signoff sim`, see `doc/design_notes.rst`).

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

The project needs ngspice, xschem, Magic, Tcl with tcltest, GNU make, the IHP SG13G2 PDK under `$PDK_ROOT` and the sign-off command `signoff`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is on the list of open items in `signoff/pending`.

Build the netlists and run the main job, the `channel` bench at tt:

    make channel

Run the measurement tests and the whole sign-off, as CI does:

    make check

`.ci/run` installs what the machine lacks and calls `make check`, which also signs off the drawn csa.

Build the csa's GDS from its script, and its picture with KLayout:

    make layout
    make picture

## Files

| folder | contents |
|---|---|
| `xschem/` | leaf cells: `bias`, `csa`, `opamp`, `buffer`, `shaper_rc`, `track_hold` |
| `spice/` | the levels above them: `shaper.spice`, `ishape_core.spice` (every block, with both ends of each loop as ports) and `ishape.spice` (the loops closed) |
| `bench/` | ngspice testbenches, one for each group of rows |
| `measure/` | `linearity.tcl`, the fit of gain and INL, and `noise_shares.tcl`, each device's share of the output noise |
| `tests/` | tcltest tests of the measurement, with their inputs in `tests/cases/` |
| `layout/` | `csa.tcl`, the Magic script of the drawn csa, and `picture.py`, which draws `doc/csa_layout.png` |
| `signoff/` | the sign-off configurations of the channel and of the drawn csa, the locked limits and the open items |
| `doc/` | the design review, the design notes and the csa's picture, written by `make picture` |
| `tests/faults/` | planted faults, each a patch that a sign-off check must catch |
