Ishape charge readout channel
=============================

Ishape is a one-channel charge readout macro on IHP SG13G2, built from sg13_hv
devices for a 3.0 to 3.6 V supply from -20 to 85 C. It reads the charge of a large
DC-coupled silicon pad. A charge-sensitive amplifier (CSA) integrates the charge, a
switched-gain CR-RC² shaper with about 25 ns peaking filters it, and a
track-and-hold with its own buffer holds the peak for a 2 pF line. It has two
ranges, 0.4 to 200 fC at 5 mV/fC (high gain) and 4 to 1600 fC at 0.625 mV/fC (low
gain), and the output pulse is negative-going from its baseline. A real-number
SystemVerilog model of the channel, fitted from transistor-level runs of the
channel, stands in for it in chip-level runs.

::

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

The CSA is a folded cascode with Cf = 1.6 pF and Rf in its feedback. Rf is 422.5 um
of rhigh, 1.25 Mohm as drawn from the kit's nominal 1360 ohm a square over its
effective width of 0.46 um. The kit models it as 1.37 Mohm at 27 C and 1.20 Mohm at
85 C (ngspice operating points of Rf alone with the typical resistor corner, commit
b007a49). The device is the same in the present schematic. The CSA is drawn, and its
input device's source and well are on ``vdd``. A pole-zero network (Cd with Rpz)
differentiates its output into the first integrator A1, and the second integrator A2
drives the hold switch. The range pin switches a resistor and a capacitor of A1's
feedback together, so the gain changes eightfold while the peaking time stays put.
The hold switch is complementary, with half-size dummies, onto a MIM hold capacitor,
and the buffer A3 follows it at unity gain into the line. The op-amp cell of the
two integrators, A1 and A2, has an output clamp that keeps A2 in its loop when A1
rails after an overload, and the buffer A3 has none (``make clamp``, which lists
the devices joining each amplifier's inverting input to its output). The bias cell
derives vref, the shaper's reference, from a resistive divider of ``vdd`` and cuts
that divider in power-down.

Operation
---------

With ``hold`` low the channel tracks, and ``out`` follows the shaped pulse. A hit
peaks at ``out`` 26.6 ns after the charge arrives at tt in high gain (21.2 to
32.6 ns over the corners and ranges, sign-off). Asserting ``hold`` at the peak holds
the peak on the hold capacitor, and ``out`` follows it through the buffer's lag of
1.1 to 1.7 ns (the model's fit, sign-off) and keeps it while ``hold`` stays high.
The switch opens 0.34 to 0.57 ns after the edge of ``hold`` (the model's fit). The
peak on the hold capacitor comes ahead of the peak at ``out``, by about 1.5 ns at
tt (25.1 ns on the model against 26.6 ns at ``out``, sign-off), because the buffer
lags the capacitor.
The held amplitude is the held level with a hit against the held level with none.
Releasing ``hold`` returns the channel to track.

``range`` and ``powerdown`` are static. ``powerdown`` high removes every bias
current, cuts the vref divider, holds ``in`` at ``vdd`` through a small PMOS
switch, so that the pad sleeps in one state whatever its leakage, and stops the
hold drivers, which then keep the switch tracking whatever ``hold`` does. The
channel needs 20 uA into ``ibias`` from a source of 10 Mohm or more.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - ``in``
     - input
     - pad, DC-coupled, 33 pF of pad capacitance in every figure unless stated.
       It takes positive charge (holes, as from a p-on-n pad), and charge of the
       other sign fails in low gain (tracked transients of -800 to -1600 fC at tt
       from a copy of the ``channel`` bench's deck on commit 41f2fc4, extracted
       csa, not committed).
   * - ``out``
     - output
     - held or tracked voltage, negative-going from the baseline, for a 2 pF line
   * - ``hold``
     - input
     - high holds, low tracks; 1 ns edges through 1 kohm in every figure
   * - ``range``
     - input
     - static, low for high gain, high for low gain
   * - ``powerdown``
     - input
     - static, high removes every bias current, cuts the vref divider and holds
       ``in`` at ``vdd``
   * - ``ibias``
     - input
     - 20 uA into a diode-connected NMOS
   * - ``vdd``, ``vss``
     - supply
     - 3.0 to 3.6 V

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - condition
     - minimum
     - typical
     - maximum
     - unit
   * - supply ``vdd``
     - 3.0
     - 3.3
     - 3.6
     - V
   * - temperature
     - -20
     - 27
     - 85
     - C
   * - bias current into ``ibias``
     -
     - 20
     -
     - uA
   * - detector capacitance at ``in``
     - 0
     - 33
     - 33
     - pF
   * - load at ``out``
     -
     - 2
     -
     - pF
   * - charge, high gain
     - 0.4
     -
     - 200
     - fC
   * - charge, low gain
     - 4
     -
     - 1600
     - fC

The figures below are simulated at five corners of these conditions: tt (3.3 V,
27 C), ss_cold (ss devices, 3.0 V, -20 C, wcs passives), ss_hot (ss, 3.0 V, 85 C,
wcs passives), ff_cold (ff, 3.6 V, -20 C, bcs passives) and ff_hot (ff, 3.0 V,
85 C, wcs passives).

Ratings and device stress
-------------------------

Every transistor of the channel is an sg13_hv device. The SG13G2 Process
Specification (revision 1.2) gives the ratings below. It rates no gate voltage for
HV NMOS shorter than 0.6 um or HV PMOS shorter than 0.5 um.

.. list-table::
   :header-rows: 1

   * - rating
     - value
     - section
   * - VGS of HV NMOS, L of 0.6 um or more
     - 3.3 V at most at 27 C
     - 2.4
   * - VGS of HV PMOS, L of 0.5 um or more
     - 3.3 V at most at 27 C
     - 2.5
   * - drain-source breakdown of HV NMOS and HV PMOS (10 x 0.45 um and 10 x 0.4 um)
     - 5.3 V at least
     - 2.4, 2.5

The supply reaches 3.6 V, so every gate that swings from rail to rail meets 3.6 V
of |VGS| or |VGD|, 0.3 V above the rating. These are the power-down switches and
inverter of the bias cell, the range switches and inverter of the shaper, the hold
switch, its dummies and its drivers, all drawn at the rated lengths (NMOS 0.6 um,
PMOS 0.5 um), and the bias mirrors, cascodes and op-amp devices, which meet most
of the supply across gate and drain in power-down or overload. A few exceed the
supply. The off Cx switch meets 4.0 V of |VGD| at ff_cold and 4.1 V at 85 C,
because a high-gain overload kicks its floating node through Cx above vdd, and the
range inverter meets up to 3.8 V during a low-gain overload. In power-down the
clamp of the CSA holds ``in`` at vdd, and its PMOS (0.5 um) meets the full supply.
At 85 C the idle op-amps' inner nodes reach the rails in power-down, which puts
3.44 to 3.59 V on their input pair, output devices and clamp.

Two devices are shorter than rated. In the runs of the ``stress`` bench, awake and
in power-down solved from the start, both stay under 3.3 V. The CSA's input device
(0.4 um, whose length sets the noise) meets 3.15 V of |VGD| at ff_cold and 3.23 V
at 85 C while 16000 fC in low gain drives the CSA's output to its rail.
The buffer's output NMOS (0.45 um) meets 0.90 V of |VGS|, and its |VGD| stays
under the input device's. The largest |VDS| meets the
breakdown with 1.6 V of margin.

.. list-table::
   :header-rows: 1

   * - figure
     - ff_cold
     - ff_cold at 85 C
     - limit
   * - largest |VGS|, any MOS (V)
     - 3.794
     - 3.780
     -
   * - largest |VGD|, any MOS (V)
     - 4.014
     - 4.088
     -
   * - largest |VDS|, any MOS (V)
     - 3.680
     - 3.697
     - 5.3 at most
   * - largest |VGS|, MOS shorter than rated (V)
     - 0.901
     - 0.880
     - 3.3 at most
   * - largest |VGD|, MOS shorter than rated, without entry into power-down (V)
     - 3.146
     - 3.233
     - 3.3 at most
   * - MOS shorter than rated, of 89
     - 2
     - 2
     -
   * - MOS above a rating
     - 43
     - 54
     -

The figures are from the sign-off's ``stress`` bench (``signoff run
signoff/ishape.toml -j 6`` on commit cd66ae6), at ff, 3.6 V, -20 C with bcs
passives and the same corner at 85 C, with the extracted csa and the other cells
as schematics. The bench takes each MOS of the channel from ngspice's expanded
netlist, the csa's from its extraction, and finds the largest voltage between each
pair of its terminals over eight transients: 200 and 2000 fC in high gain and 1600
and 16000 fC in low gain, held near the peak and released 1.4 us later, and
power-down solved from the start in each range with 300 nA into ``in`` and out of
it, with a hold pulse. It lists each device above a rating with its length, the
run and the time. The channel was not run at other corners for stress, and the
gate-to-bulk voltage is not reported.

Entry into power-down from an awake channel is not among these runs, and at 3.6 V
it fails the 3.3 V limit. The clamp lifts ``in`` to vdd while the CSA's fold node,
no longer biased, falls towards vss, so the input device's |VGD| stays above 3.3 V
for up to tens of microseconds after the entry. This comes from transients of the
channel in high gain at ff_cold and at ff_cold with 85 C, entered at 1 us with no
pad current, run from a copy of the ``sleep`` bench's deck on commit 41f2fc4 with
the extracted csa and the other cells as schematics. That deck is not committed,
so no figure of it is quoted.

Electrical characteristics
--------------------------

Minimum, typical and maximum are over the five corners, and typical is tt. Every
figure is simulated in ngspice with the CSA as drawn and the other cells (bias, CSA
bias, op-amps, buffer, shaper network, track-and-hold) as schematics, unless it is
marked as the model's. The CSA's netlist is Magic's extraction with wire
resistance, whose parallel fingers are merged and whose wires are reduced to one
resistor a terminal by ``layout/merge.tcl``. Its transistors run with
``pre_layout=1``, so they keep their gate overlap. The runs are:

- *sign-off*: ``signoff run signoff/ishape.toml -j 6`` and ``signoff run
  signoff/csa.toml -j 6`` on commit cd66ae6, with SIGNOFF PASS on both, which is
  what ``make check`` runs in CI;
- *characterisation*: ``make characterisation`` on the netlists of commit d1b010b,
  which runs the benches of ``verify/characterisation.toml`` (section
  Characterisation of the Verification document);
- *mismatch*: ``make mismatch`` on the netlists of commit d1b010b (section Mismatch
  of the Verification document).

Commits d1b010b and cd66ae6 have the same circuits, layout and channel benches,
and cd66ae6 has the later model and its bench. The other records are named in
their sections.

.. list-table::
   :header-rows: 1
   :widths: 30 10 9 9 9 10 23

   * - parameter
     - range
     - minimum
     - typical
     - maximum
     - unit
     - run
   * - charge gain
     - high
     - 4.597
     - 5.011
     - 5.457
     - mV/fC
     - sign-off, ``gain_high``
   * - charge gain
     - low
     - 0.5675
     - 0.6043
     - 0.6415
     - mV/fC
     - sign-off, ``gain_low``
   * - held amplitude for 20 fC
     - high
     - 92.03
     - 100.05
     - 108.70
     - mV
     - sign-off, ``function``
   * - peaking time
     - high
     - 21.6
     - 26.6
     - 32.6
     - ns
     - sign-off, ``peaking_high``
   * - peaking time
     - low
     - 21.2
     - 26.0
     - 32.2
     - ns
     - sign-off, ``peaking_low``
   * - peaking difference of the ranges
     - both
     - 0.00
     - 2.26
     - 2.26
     - %
     - sign-off, ``peaking_match``
   * - INL
     - high
     - 0.020
     - 0.020
     - 0.255
     - % of range
     - sign-off, ``inl_high``
   * - INL
     - low
     - 0.066
     - 0.105
     - 0.125
     - % of range
     - sign-off, ``inl_low``
   * - ENC at 33 pF
     - high
     - 1305
     - 1544
     - 1648
     - e rms
     - sign-off, ``enc``
   * - ENC at 33 pF
     - low
     - 2950
     - 3401
     - 3714
     - e rms
     - sign-off, ``model`` bench, ``.noise``
   * - baseline at ``out``, tracked, no charge
     - high
     - 1572
     - 1775
     - 1956
     - mV
     - characterisation, ``range_baseline``
   * - baseline at ``out``, tracked, no charge
     - low
     - 1509
     - 1666
     - 1820
     - mV
     - characterisation, ``range_baseline``
   * - baseline shift with the supply, tt, 3.0 to 3.6 V
     - high
     -
     - 563
     -
     - mV/V
     - characterisation, ``range_baseline``
   * - baseline shift with the supply, tt, 3.0 to 3.6 V
     - low
     -
     - 508
     -
     - mV/V
     - characterisation, ``range_baseline``
   * - untrimmed baseline sigma, one draw, seeds 1 to 30
     - high
     - 7.06
     - 8.22
     - 9.44
     - mV
     - mismatch, ``baseline``, 30 samples (tt also sign-off, ``baseline_sigma``)
   * - untrimmed baseline sigma, seeds 101 to 130
     - high
     - 4.57
     - 5.16
     - 5.83
     - mV
     - sign-off, ``model`` bench, 30 samples
   * - sigma of the low-gain baseline less the high-gain one, seeds 101 to 130
     - both
     - 0.63
     - 1.05
     - 1.32
     - mV
     - sign-off, ``model`` bench, 30 samples
   * - hold pedestal at the baseline
     - high
     - -0.267
     - -0.168
     - +0.041
     - mV
     - sign-off, ``model`` bench
   * - hold pedestal at the baseline
     - low
     - -0.053
     - +0.064
     - +0.153
     - mV
     - sign-off, ``model`` bench
   * - phase margin, CSA
     - both
     - 82.7
     - 86.5
     - 88.8
     - degrees
     - sign-off, ``pm_csa``
   * - phase margin, drawn CSA alone with the shaper as its load
     - high
     - 81.5
     - 85.6
     - 88.1
     - degrees
     - sign-off of ``signoff/csa.toml``
   * - phase margin, first integrator
     - both
     - 60.6
     - 64.3
     - 68.3
     - degrees
     - sign-off, ``pm_integrator1``
   * - phase margin, second integrator
     - both
     - 75.1
     - 78.7
     - 84.7
     - degrees
     - sign-off, ``pm_integrator2``
   * - phase margin, buffer
     - both
     - 73.1
     - 77.0
     - 84.1
     - degrees
     - sign-off, ``pm_buffer``
   * - idle power from the supply and ``ibias``
     - high
     - 16.18
     - 17.95
     - 19.78
     - mW
     - sign-off, ``power`` (judged at tt)
   * - rise of ``out`` above its baseline after ten times full scale
     - both
     - 0.166
     - 0.168
     - 0.186
     - mV
     - sign-off, ``overload_lobe``
   * - supply current in power-down, the largest of entry, strobed and settled
     - high
     - 0.200
     - 0.376
     - 0.421
     - uA
     - sign-off, ``powerdown``
   * - supply current in power-down, 580 to 600 us after entry
     - high
     - 32
     - 65
     - 159
     - nA
     - sign-off, ``power``
   * - |VGS| of the input device in power-down, pad at 0 and 300 nA either way
     - high
     - 0.42
     - 0.47
     - 0.69
     - mV
     - sign-off, ``sleep_input``
   * - wake-up after 200 us of power-down, a 20 fC pulse within 1%
     - high
     - 19.1
     - 23.4
     - 29.7
     - us
     - characterisation, ``wake``
   * - transfer from ``vdd`` to ``out`` at the shaper's peak frequency
     - high
     - 245.0
     - 262.2
     - 279.5
     - V/V
     - sign-off, ``psrr``
   * - ENC added by 1 nV/rtHz of white noise on ``vdd``
     - high
     - 1353
     - 1488
     - 1640
     - e rms
     - sign-off, ``supply_noise_stretch``
   * - model against transistors, held amplitude for 2 fC
     - high
     - 0.020
     - 0.120
     - 0.162
     - %
     - sign-off, ``model_small``
   * - model against transistors, held amplitude for 1600 fC
     - low
     - 0.015
     - 0.015
     - 0.349
     - %
     - sign-off, ``model_full_scale``
   * - model against transistors, 20 fC held 3 ns after the peak
     - high
     - 0.048
     - 0.244
     - 0.294
     - %
     - sign-off, ``model_late``
   * - model against transistors, 400 fC held at the strobe
     - high
     - 0.036
     - 0.757
     - 0.757
     - %
     - sign-off, ``model_clipped_high``
   * - model against transistors, 4000 fC held at the strobe
     - low
     - 0.294
     - 1.113
     - 1.113
     - %
     - sign-off, ``model_clipped_low``
   * - model against transistors, held 1 us after 2000 fC
     - high
     - 0.003
     - 0.003
     - 0.021
     - of 10% or 1 mV
     - sign-off, ``model_tail_high``
   * - model against transistors, held 1 us after 16000 fC
     - low
     - 0.015
     - 0.021
     - 0.027
     - of 10% or 1 mV
     - sign-off, ``model_tail_low``
   * - model against transistors, held amplitude for 20 fC
     - high
     -
     - 0.113
     -
     - %
     - sign-off, ``model_peak`` (tt only)

Each phase margin is the least over a detector capacitance of 0 and 33 pF and both
ranges at its corner, and for the second integrator and the buffer over tracking
and holding. Each is taken at every unity crossing of the loop gain, and every loop
crossed unity once in every case of the sign-off. The drawn CSA alone is loaded by
the shaper as in the channel, and its margin with the first integrator in low gain
is 84.4 degrees at least (sign-off of ``signoff/csa.toml``). The ENC is estimated
from ``.noise``, because ngspice's devices are silent in transient. It is the
output noise of the tracked channel over the tracked peak per electron. The
low-gain figure is the model bench's ``.noise`` at ``out`` in low gain, over the
peak per electron of the gain that the model fits at 800 fC. The baseline follows
the supply by about half, because vref is a resistive divider of ``vdd``. The hold
pedestal is the step on the hold capacitor as the switch opens, taken from holds of
the channel with A2 driving the switch, and it changes with the held level (see
Real-number model). The idle power includes the 20 uA into ``ibias``, and the
specification gives its limit of 20 mW at 3.3 V and 27 C only.

A sigma from 30 samples is itself uncertain by about 13% rms, so the figure of one
draw is no bound. Three draws of 30 samples of ``baseline`` in high gain give, in mV:

.. list-table::
   :header-rows: 1

   * - corner
     - seeds 1 to 30
     - seeds 20001 to 20030
     - seeds 30001 to 30030
   * - tt
     - 8.219
     - 6.910
     - 7.064
   * - ss_cold
     - 7.230
     - 5.943
     - 6.330
   * - ff_cold
     - 9.437
     - 7.970
     - 7.954

The two further draws lie 12 to 18% under the first, which is about what draws of
30 from one spread differ by. A draw takes the same seeds at every corner, so its
sigma moves alike at the three corners, and the first draw is the largest at each
of them. The largest sigma of any draw, 9.44 mV at ff_cold, is 24% of the 40 mV
limit. The draws are from ``make mismatch-draws`` on the netlists of commit d1b010b
(section Mismatch of the Verification document), run at tt, ss_cold and ff_cold
only. The ``model`` bench's draw of seeds 101 to 130 gives 5.16 mV at tt, 37% under
the first draw, which is wider than draws of 30 usually differ, and its cause was
not looked into. The model takes its spread from that draw.

Two rows are kept at ff, 3.6 V, 85 C with bcs passives, where the peaking is short
while the devices are hot. There the ENC at 33 pF is 1872 e rms and the high-gain
INL is 0.36% of range (sign-off, ``enc_fast_hot`` and ``inl_high_fast_hot``).

The stretch goals are printed by the sign-off but gate nothing. The ENC meets its
stretch of 1500 e rms only at ss_cold (1305 e) and ff_cold (1477 e), and misses it
at tt (1544 e), ss_hot (1648 e) and ff_hot (1634 e). The extracted transistors keep
their gate overlap, which adds about 2.5 pF at the input, and the op-amp's input
pair at its rated length added about 1.4%. The low-gain INL meets its stretch of
0.5% of range at every corner. The ENC added by supply noise misses its stretch of
50 e rms a nV/rtHz at every corner (see Supply rejection).

ENC against detector capacitance
--------------------------------

The ENC rises by 26.7 e rms a pF in high gain at tt, from 702 e at no detector
capacitance to 2071 e at 52 pF, and by 29.2 e rms a pF in low gain, from 2497 e to
4006 e. It rises fastest at ff, 3.6 V, 85 C with bcs passives, the condition of the
row ``enc_fast_hot``, by 33.5 e rms a pF, and there it reaches the limit of 2000 e
at 36.7 pF, 3.7 pF beyond the specified 33 pF. At the five corners it reaches
2000 e at 45.1 pF (ss_hot), 45.8 pF (ff_hot) and 49.4 pF (tt), and it stays under
2000 e up to 52 pF at ss_cold and ff_cold. Each of these capacitances is
interpolated linearly between the two points of the sweep around it. Part of the
rise is the loss of signal, since the tracked peak for 20 fC in high gain falls from
128.1 mV at 0 pF to 100.2 mV at 33 pF and 88.4 mV at 52 pF at tt.

The figures are from ``make enc-cdet`` on the netlists of commit d1b010b (section
ENC against detector capacitance of the Verification document), which runs the
``noise`` bench at eight capacitances at the five corners and at ff, 3.6 V, 85 C
with bcs passives. The low-gain column takes its peak per electron from 160 fC, so
at 33 pF it reads 3414 e against the 3401 e of the model bench (sign-off on commit
cd66ae6). The slopes are least-squares lines over 0 to 52 pF. The plot is from
``make plots``, which runs the same target.

.. list-table:: ENC (e rms)
   :header-rows: 1

   * - cdet (pF)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - ff, 3.6 V, 85 C, bcs
     - tt, low gain
   * - 0
     - 702
     - 629
     - 776
     - 646
     - 783
     - 804
     - 2497
   * - 5
     - 802
     - 706
     - 877
     - 748
     - 882
     - 937
     - 2617
   * - 10
     - 921
     - 799
     - 998
     - 866
     - 1000
     - 1090
     - 2745
   * - 15
     - 1050
     - 902
     - 1132
     - 994
     - 1130
     - 1255
     - 2884
   * - 22
     - 1239
     - 1055
     - 1328
     - 1180
     - 1322
     - 1493
     - 3085
   * - 33
     - 1544
     - 1305
     - 1648
     - 1477
     - 1634
     - 1872
     - 3414
   * - 42
     - 1795
     - 1512
     - 1911
     - 1719
     - 1892
     - 2182
     - 3692
   * - 52
     - 2071
     - 1741
     - 2202
     - 1987
     - 2177
     - 2522
     - 4006
   * - slope (e/pF)
     - 26.7
     - 21.7
     - 27.8
     - 26.1
     - 27.2
     - 33.5
     - 29.2
   * - 2000 e reached at (pF)
     - 49.4
     - above 52
     - 45.1
     - above 52
     - 45.8
     - 36.7
     -

The low-gain column has no limit, and it lies above 2000 e at every capacitance.

.. image:: enc_cdet.png
   :alt: ENC against detector capacitance at the five corners, at ff, 3.6 V, 85 C and in low gain at tt

Supply rejection
----------------

The input device's source and well are on ``vdd`` while the pad returns to ground,
so the CSA holds ``in`` at a fixed drop below ``vdd`` and the pad follows the
supply. A change of ``vdd`` therefore moves charge onto the pad, which the channel
reads as a hit. The ``psrr`` bench of the sign-off drives ``vdd`` with a small
signal in high gain and reads ``out`` at the shaper's peak frequency, where the
transfer from an injected charge to ``out`` is largest. The charge per mV is that
transfer over the channel's peak per fC, and the added ENC integrates the squared
supply transfer from 10 kHz to 2 GHz. The figures are from the sign-off on commit
cd66ae6.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - shaper's peak frequency (MHz)
     - 12.90
     - 10.98
     - 10.49
     - 16.24
     - 10.49
   * - transfer from ``vdd`` to ``out`` (V/V)
     - 262.2
     - 258.3
     - 245.0
     - 279.5
     - 248.4
   * - charge read per mV of supply (fC/mV)
     - 52.5
     - 53.5
     - 53.3
     - 51.4
     - 53.5
   * - ENC added per nV/rtHz of white supply noise (e rms)
     - 1488
     - 1405
     - 1353
     - 1640
     - 1364

A step of 1 mV on ``vdd`` reads about 36 fC, the charge of that step on the
roughly 36 pF that ``in`` sees to ground, most of it the 33 pF pad. This figure is
an estimate from the capacitance and was not simulated. A sine at the peak
frequency reads about 1.45 times as much, the 52 fC a mV of the table.

Each nV/rtHz of white noise on ``vdd`` adds about as much as the channel's own ENC.
The two sum in quadrature, so 1 nV/rtHz raises the ENC at tt from 1544 to about
2140 e rms. The supply of the channel must therefore be far quieter than
1 nV/rtHz across the shaper's band, and free of interference near its peak
frequency. A separate supply for the input devices is to mend this, and the
stretch row ``supply_noise_stretch`` sets 50 e rms a nV/rtHz as the figure that
such a supply is to bring. The bench was run in high gain only.

Detector leakage
----------------

A pad's reverse current flows into ``in`` and through Rf, and so moves the CSA's
output level. Leakage compensation is not built. A leakage is taken as tolerated
when it moves the held amplitude for 20 fC in high gain by 5% or less and keeps the
low-gain INL within 1% of range. The table is from ``make leakage`` on the netlists
of commit d1b010b, which sweeps up to 300 nA either way (section Leakage of the
Verification document). At tt, 200 nA drawn out leaves the low-gain INL at 0.10% of
range and 200 nA pushed in at 0.12%, against 0.11% with none, and moves the gain of
either range by 0.35% or less:

.. list-table::
   :header-rows: 1

   * - corner
     - drawn out of ``in``
     - pushed into ``in``
   * - tt
     - 200 nA (300 nA costs 9.2% of the amplitude)
     - 300 nA, the largest run
   * - ss_cold
     - 200 nA (300 nA costs 25.4% of the amplitude)
     - 200 nA (300 nA gives 3.04% low-gain INL)
   * - ff_hot
     - 100 nA (200 nA costs 20.3% of the amplitude)
     - 300 nA, the largest run

The high-gain INL stays at 0.26% of range or less wherever the amplitude holds.

The leakage also adds its shot noise, 2q times the current, at the input, and where
it costs amplitude the ENC rises with the lost gain. Both are in the table below,
from ``make leakage-noise`` on the netlists of commit d1b010b, which runs the
``noise`` bench with the leakage's shot noise at each current (section Leakage of the
Verification document). With 300 nA either way the shot noise is 1.0 to 2.8% of the
output noise power, and 300 nA pushed in raises the ENC by 1.5% at most. A current
drawn out costs gain as well. At ff_hot 300 nA drawn out halves the amplitude, and
the ENC reaches 2177 e, above the 2000 e that the specification sets with no
leakage, while 200 nA drawn out gives 1749 e.

.. list-table:: ENC at 33 pF in high gain (e rms)
   :header-rows: 1

   * - leakage into ``in`` (nA)
     - tt
     - ff_hot
     - ss_cold
   * - -300
     - 1582
     - 2177
     - 1433
   * - -200
     - 1553
     - 1749
     - 1317
   * - -100
     - 1549
     - 1640
     - 1311
   * - -30
     - 1546
     - 1636
     - 1307
   * - 0
     - 1544
     - 1634
     - 1305
   * - 30
     - 1546
     - 1636
     - 1307
   * - 100
     - 1549
     - 1639
     - 1311
   * - 200
     - 1554
     - 1645
     - 1318
   * - 300
     - 1559
     - 1650
     - 1325

The leakage flows through Rf and the pole-zero network's DC path to ``out``, so the
tracked baseline falls as the current into ``in`` rises, and it rises with
temperature. The drifts are least-squares slopes over -300 to 300 nA and over -20,
0, 27, 55 and 85 C, each at a corner's own supply and passives, from ``make
leakage-baseline`` on the netlists of commit d1b010b (``range_baseline`` with no
charge). ss_cold is the condition of ss_hot at another temperature, so its
temperature drift is that of ss_hot. The leakage drift was run at tt, ff_hot and
ss_cold only.

.. list-table:: Baseline drift of the tracked ``out``
   :header-rows: 1

   * - drift
     - range
     - tt
     - ss_hot
     - ff_cold
     - ff_hot
     - ss_cold
   * - with the leakage into ``in`` (mV per 100 nA)
     - high
     - -17.1
     -
     -
     - -18.9
     - -18.6
   * - with the leakage into ``in`` (mV per 100 nA)
     - low
     - -2.43
     -
     -
     - -2.70
     - -2.71
   * - with temperature, -20 to 85 C (mV/K)
     - high
     - +0.455
     - +0.342
     - +0.625
     - +0.376
     -
   * - with temperature, -20 to 85 C (mV/K)
     - low
     - +0.074
     - +0.058
     - +0.097
     - +0.060
     -

At tt 300 nA pushed into ``in`` lowers the high-gain baseline by 52 mV (1775 to
1723 mV), and 300 nA drawn out raises it by 51 mV. Over -20 to 85 C at tt the
high-gain baseline rises by 48 mV (1756 to 1804 mV).

Overload recovery
-----------------

After a hit of ten times full scale, 2000 fC in high gain or 16000 fC in low gain,
the output clamp of A1 and A2 keeps A2 in its loop, so no positive lobe follows.
The tracked ``out`` rises at most 0.186 mV above its baseline in either range, and
the specification allows 50 mV (row ``overload_lobe``). The recovery time runs from
the hit until the tracked ``out`` is back within 10 mV of its baseline (1% of the
1 V full-scale output), or within 1 mV, and stays there to the end of the 40 us run.
In high gain ``out`` is back within 10 mV after 0.15 to 0.59 us, but within 1 mV
only after 2.1 to 3.0 us.

In low gain 16000 fC drives the CSA's output to the bottom of its swing, where it
stays until Rf has drained the excess. Meanwhile ``out`` sits under its baseline,
by 31 to 53 mV at the five corners and by 70.9 mV at ff, 3.6 V, 85 C with bcs
passives. The pole-zero network passes the CSA's output level to A1 through Rpz,
which after a normal hit cancels the CSA's own decay, and a CSA resting on its rail
does not decay. The dip ends as the CSA leaves its rail, so it lies within the
low-gain recovery time, and a probe that arrives within that time is lost.

A probe (20 fC in high gain, 160 fC in low gain) held at its own peak 1 us or 2 us
after the overload reads in error by the percentages given, against the same probe
alone. Only the op-amp cell of A1 and A2 has an output clamp (M8), and the buffer
has none. A1's clamp conducts only with its output near ``vss``. A1's output stays
above 1.45 V in high gain (1.453 V at ff_hot, the least), and falls to 1.391 V in
low gain (ss_cold).

The rises at the five corners are the figures of the sign-off's ``overload`` bench,
which the characterisation's run of the same bench repeats. Every figure of the
table is from the characterisation on the netlists of commit d1b010b: ``overload``
at the five corners and at ff_cold with ``--at temp=85``, and ``overload_probe``
for the probes.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - ff, 3.6 V, 85 C, bcs
   * - rise of ``out``, high gain (mV)
     - 0.010
     - 0.007
     - 0.008
     - 0.016
     - 0.007
     - 0.022
   * - rise of ``out``, low gain (mV)
     - 0.168
     - 0.186
     - 0.176
     - 0.166
     - 0.173
     - 0.180
   * - rise of the hold capacitor, high gain (mV)
     - 0.051
     - 0.040
     - 0.034
     - 0.072
     - 0.046
     - 0.061
   * - rise of the hold capacitor, low gain (mV)
     - 0.230
     - 0.335
     - 0.243
     - 0.253
     - 0.268
     - 0.186
   * - recovery within 10 mV, high gain (us)
     - 0.16
     - 0.59
     - 0.44
     - 0.15
     - 0.22
     - 0.34
   * - recovery within 10 mV, low gain (us)
     - 7.63
     - 13.79
     - 10.94
     - 4.81
     - 10.23
     - 3.69
   * - recovery within 1 mV, high gain (us)
     - 2.43
     - 2.54
     - 2.98
     - 2.12
     - 3.02
     - 2.12
   * - recovery within 1 mV, low gain (us)
     - 7.86
     - 15.13
     - 11.53
     - 4.92
     - 10.70
     - 3.83
   * - dip of ``out`` under its baseline, low gain (mV)
     - 45.1
     - 30.8
     - 42.3
     - 52.9
     - 43.0
     - 70.9
   * - lowest output of A1, high gain (V)
     - 1.604
     - 1.471
     - 1.459
     - 1.744
     - 1.453
     - 1.722
   * - lowest output of A1, low gain (V)
     - 1.509
     - 1.391
     - 1.403
     - 1.686
     - 1.426
     - 1.705
   * - probe 1 us after, high gain (%)
     - +2.7
     - +1.7
     - +3.6
     - +2.9
     - +3.7
     - not run
   * - probe 2 us after, high gain (%)
     - +1.3
     - +1.0
     - +1.7
     - +1.1
     - +1.8
     - not run
   * - probe 1 us after, low gain (%)
     - -52.6
     - -70.8
     - -57.6
     - -41.1
     - -56.1
     - not run
   * - probe 2 us after, low gain (%)
     - -51.4
     - -70.5
     - -57.0
     - -38.4
     - -55.4
     - not run

Probes later than 2 us after an overload, and probes at ff, 3.6 V, 85 C, were not
run.

Pile-up
-------

Two equal hits of half full scale (100 fC in high gain, 800 fC in low gain), the
second held at its own peak, read the second within 0.12% of a lone hit at every
corner. In high gain the error is +0.061 to +0.112% with the hits 200 ns apart and
+0.045 to +0.077% with them 500 ns apart, and in low gain -0.118 to +0.060% and
-0.102 to +0.040% (characterisation, ``pileup``). Other spacings were not run.

Strobe timing
-------------

The held amplitude for a hold early or late against the peak on the hold capacitor,
in % of the amplitude held at the peak (characterisation, ``strobe``, 20 fC in high
gain and 160 fC in low gain):

.. list-table::
   :header-rows: 1

   * - hold
     - high gain, tt
     - high gain, ss_hot
     - high gain, ff_cold
     - low gain, tt
     - low gain, ss_hot
     - low gain, ff_cold
   * - 10 ns early
     - 65.0
     - 77.3
     - 45.4
     - 70.1
     - 81.8
     - 53.4
   * - 8 ns early
     - 78.4
     - 86.2
     - 64.6
     - 81.9
     - 89.1
     - 71.5
   * - 6 ns early
     - 88.7
     - 92.8
     - 80.8
     - 90.6
     - 94.4
     - 85.3
   * - 4 ns early
     - 95.7
     - 97.2
     - 92.3
     - 96.3
     - 97.9
     - 94.4
   * - 2 ns early
     - 99.3
     - 99.6
     - 98.6
     - 99.3
     - 99.7
     - 99.0
   * - 2 ns late
     - 98.2
     - 98.8
     - 97.5
     - 98.8
     - 99.1
     - 98.1
   * - 4 ns late
     - 94.4
     - 96.2
     - 92.0
     - 96.1
     - 97.2
     - 94.1
   * - 6 ns late
     - 89.2
     - 92.5
     - 84.6
     - 92.2
     - 94.5
     - 88.8
   * - 8 ns late
     - 83.0
     - 88.0
     - 76.2
     - 87.6
     - 91.1
     - 82.5
   * - 10 ns late
     - 76.2
     - 82.9
     - 67.6
     - 82.5
     - 87.3
     - 75.9

Within 2 ns of the peak the amplitude stays at 97.5% or more, and it falls faster
for an early hold than for a late one. The strobe must therefore be timed to the
channel's peaking time at its corner, which ranges from 21.2 to 32.6 ns. The strobe
was not run at ss_cold and ff_hot.

Droop
-----

A held value moves towards the baseline over 49 us (``out`` 50 us after the hold
against 1 us after it, characterisation, ``droop``):

.. list-table::
   :header-rows: 1

   * - held
     - ss_hot
     - ff_hot
     - ff, 3.6 V, 85 C, bcs
   * - 200 fC in high gain (mV)
     - 0.34
     - 1.32
     - 1.97
   * - no charge (mV)
     - 0.22
     - 0.27
     - 0.40

The largest, 1.97 mV, is about 0.2% of the held 200 fC amplitude. The droop was run in
high gain only.

Baseline against the supply
---------------------------

At tt and 27 C the tracked baseline with no charge is 1606, 1775 and 1943 mV in
high gain and 1514, 1666 and 1819 mV in low gain at 3.0, 3.3 and 3.6 V
(characterisation, ``range_baseline``), so it follows the supply at 563 and
508 mV/V. The shaper's reference vref is half of ``vdd``, from a resistive divider
filtered by a capacitor, so a change of the supply moves the baseline by about
half as much. The supply sweep was run at tt only. The low-gain baseline lies 63 mV
(ss_cold) to 136 mV (ff_cold) under the high-gain one at the five corners.

Power-down and wake-up
----------------------

With ``powerdown`` high the bias cell cuts the vref divider at its foot and empties
the reference lines of the blocks, the csa's clamp holds ``in`` at vdd, and the
first driver stage of the track-and-hold, a NAND of ``hold`` and the bias cell's
``enable``, stops the hold switch's drivers whatever ``hold`` does. The input
device then rests with its gate at its source, so the pad's leakage (up to 300 nA
either way was run) sets no voltage across it. Entered from an awake channel, the
supply current falls below 1 uA 25.5 to 40.6 us after the entry. The row
``powerdown`` takes the largest of three means and allows 1 uA: 90 to 100 us after
the entry with ``hold`` static, the same with ``hold`` strobed every 2 us (high for
1 us), and 580 to 600 us after the entry. The 20 uA into ``ibias`` is not part of
these figures, because in power-down it flows to ground through the bias cell's
switch.

The idle power, from the supply and ``ibias``, is given at every corner below. The
specification judges it at 3.3 V and 27 C only (tt, 20 mW at most).

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - idle power (mW)
     - 17.95
     - 16.18
     - 16.19
     - 19.78
     - 16.29
   * - supply current 90 to 100 us after entering power-down (uA)
     - 0.375
     - 0.420
     - 0.307
     - 0.375
     - 0.198
   * - the same with ``hold`` strobed every 2 us (uA)
     - 0.376
     - 0.421
     - 0.308
     - 0.376
     - 0.200
   * - supply current 580 to 600 us after the entry (nA)
     - 65
     - 134
     - 32
     - 159
     - 73
   * - |VGS| of the input device in power-down (mV)
     - 0.47
     - 0.69
     - 0.65
     - 0.42
     - 0.46

These figures are from the sign-off's ``power`` and ``sleep`` benches
(``signoff run signoff/ishape.toml -j 6`` on commit cd66ae6). The last row is the
largest over 300 nA drawn out of ``in``, none and 300 nA pushed in, 580 to 600 us
after the entry (row ``sleep_input``, 1 V at most).

On release ``out`` swings 1.23 to 1.67 V above and below its level before it
settles, while Rf brings ``in`` from vdd to its awake level. The table gives the wake-up after 200 us of power-down entered from an
awake channel, in high gain, against an always-awake channel, with 100 nA drawn out
of ``in``, none, and 100 nA pushed in. Readings are off by more than a tenth of
the range for 9 to 26 us after the release. The baseline is within 1 mV of its
awake level after 21 to 32 us, and a 20 fC pulse within 1% of its awake amplitude
after 19 to 31 us, so a user must allow 32 us after ``powerdown`` falls before the
first reading.

.. list-table::
   :header-rows: 1

   * - figure
     - ileak
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - swing of ``out`` above its level (mV)
     - -100 nA
     - 1425
     - 1301
     - 1297
     - 1547
     - 1267
   * - swing of ``out`` above its level (mV)
     - 0
     - 1442
     - 1320
     - 1316
     - 1562
     - 1286
   * - swing of ``out`` above its level (mV)
     - +100 nA
     - 1459
     - 1339
     - 1335
     - 1578
     - 1305
   * - swing of ``out`` under its level (mV)
     - -100 nA
     - 1462
     - 1301
     - 1272
     - 1666
     - 1316
   * - swing of ``out`` under its level (mV)
     - 0
     - 1445
     - 1283
     - 1253
     - 1651
     - 1298
   * - swing of ``out`` under its level (mV)
     - +100 nA
     - 1428
     - 1264
     - 1234
     - 1636
     - 1279
   * - more than 100 mV off until (us)
     - -100 nA
     - 12.8
     - 22.8
     - 15.4
     - 9.2
     - 10.6
   * - more than 100 mV off until (us)
     - 0
     - 13.3
     - 24.2
     - 16.3
     - 9.6
     - 11.1
   * - more than 100 mV off until (us)
     - +100 nA
     - 14.0
     - 25.5
     - 17.3
     - 10.0
     - 11.6
   * - baseline within 1 mV after (us)
     - -100 nA
     - 25.3
     - 26.3
     - 31.0
     - 20.8
     - 31.6
   * - baseline within 1 mV after (us)
     - 0
     - 25.0
     - 27.0
     - 30.7
     - 20.7
     - 31.5
   * - baseline within 1 mV after (us)
     - +100 nA
     - 24.7
     - 29.5
     - 30.2
     - 20.5
     - 31.4
   * - 20 fC pulse within 1% after (us)
     - -100 nA
     - 23.4
     - 24.7
     - 28.8
     - 19.4
     - 30.9
   * - 20 fC pulse within 1% after (us)
     - 0
     - 23.4
     - 26.9
     - 28.8
     - 19.1
     - 29.7
   * - 20 fC pulse within 1% after (us)
     - +100 nA
     - 22.8
     - 29.1
     - 28.1
     - 18.8
     - 29.7

The wake-up figures are from the characterisation (``wake``, on the netlists of
commit d1b010b). The wake-up was run in high gain only, and sleeps of other lengths than 200 us
were not run.

Area
----

Only the CSA is drawn. The other cells are schematic, so their area is an estimate:
the sum of each cell's device areas from the kit's instance parameters, times the
ratio of the drawn CSA's area to its own device area (17,781 / 5693 = 3.12), from
``make area`` on the netlists of commit d1b010b (section Area of the Verification
document). The factor comes from a cell that is mostly transistors, while the other
cells are mostly MIM capacitors (88% of their device area), so the estimate likely
overstates them, csa_bias most. Wiring between the blocks is not included. The same
run reports 1786 fF of wiring capacitance in the drawn CSA.

.. list-table::
   :header-rows: 1

   * - cell
     - device area (um²)
     - of it MIM (um²)
     - count
     - area in the channel (um²)
     - source
   * - csa
     - 5693
     - 1387
     - 1
     - 17,781
     - drawn
   * - csa_bias
     - 34,570
     - 33,293
     - 1
     - 107,978
     - estimate
   * - bias
     - 9418
     - 8100
     - 1
     - 29,417
     - estimate
   * - shaper_rc
     - 8133
     - 7783
     - 1
     - 25,404
     - estimate
   * - opamp
     - 7433
     - 4353
     - 2
     - 46,435
     - estimate
   * - track_hold
     - 1062
     - 999
     - 1
     - 3317
     - estimate
   * - buffer
     - 1019
     - 529
     - 1
     - 3182
     - estimate
   * - channel
     -
     -
     -
     - 233,515
     - drawn csa and estimates

The drawn CSA passes DRC and matches its schematic in LVS (sign-off of
``signoff/csa.toml``). Neither the density rules, which that configuration does not
ask for on the csa, nor the antenna rules were run. The picture is from ``make
picture`` on commit f454f10, whose layout script is the present one.

.. image:: csa_layout.png

Real-number model
-----------------

``model/ishape.sv`` is a real-number SystemVerilog model of the channel for
chip-level runs in Icarus Verilog 13 (``iverilog -g2012``). It reads its parameters
at time zero from the file named by the plusarg ``+ishape_params=FILE`` and stops
with ``$fatal`` when the file or any parameter is missing. The file is written by
the ``model`` bench of the sign-off, which fits it from transistor-level runs of the
channel at the bench's corner, into ``ishape.params`` of its run folder.

.. list-table::
   :header-rows: 1

   * - port
     - type
     - description
   * - ``charge_fc``
     - input real
     - charge of the next hit, in fC, positive for the pad's charge
   * - ``hit``
     - input logic
     - a rising edge is a hit of ``charge_fc`` at that time
   * - ``range``
     - input logic
     - low for high gain, high for low gain; unknown stops the run
   * - ``hold``
     - input logic
     - high holds, low tracks
   * - ``out``
     - output real
     - held or tracked voltage at ``out``, in V

.. list-table::
   :header-rows: 1

   * - parameter
     - default
     - description
   * - ``SEED``
     - 1
     - seed of the instance's own noise and baseline draws
   * - ``NOISE``
     - 1
     - one Gaussian draw of the range's ENC lands on the hold capacitor at each hold
   * - ``SPREAD``
     - 1
     - one Gaussian draw of the channel's baseline sigma is added to ``out`` for the
       instance's life, and in low gain a second draw of the sigma of the range
       difference
   * - ``STEP_NS``
     - 0.1
     - time step of the tracked waveform, in ns

Each hit adds the range's gain times its charge times u^n exp(n (1 - u)) to the
shaper's baseline, u being the time since the hit less the onset delay over the
peaking time less that delay, so that the response peaks at the peaking time with
exactly the gain. Once the peak has passed, a hit beyond full scale also adds its
overload tail, the fitted level per fC beyond full scale 1 us after the hit, times
the hit's charge beyond full scale, falling with the fitted time constant and
weighted by one less the shape, so that it enters as the pulse dies away. A hit
within the range leaves no tail. The sum
passes through the range's clamp, a table of the levels that the channel holds
over full scale against the sum that the linear pulse would give, with straight
lines between its points and flat beyond its last one. A sum above the table's
level passes unchanged. The hold capacitor follows the clamped sum through
a first-order lag in track and drifts at the droop rate in hold. ``hold`` opens the
switch one aperture delay after its rising edge, and the pedestal, a line in the
held level for each range, lands on the capacitor then. ``out`` follows the hold
capacitor through a second lag with the buffer's gain and offset and the channel's
offset, kept at or above the range's output floor. The model keeps the last 64
hits. A hit's pulse counts for 50 peaking times, and then its tail is folded into
one decaying sum a range, so a step costs no more while long tails last.

The fit takes every figure from the channel. The pulse of each range comes from
the shaper's output in a tracked run at mid scale (100 fC and 800 fC). The same run
is held at the peak of each pulse and, with no charge, at the same instant, which
gives the pedestal of each range at two levels with A2 driving the switch, and the
buffer's gain and offset. The two lags are fitted to the tracked 100 fC pulse by
least squares, and the droop comes from a high-gain baseline held for 10 us. Each
range is also held 6 ns after its mid-scale peak, where the pulse falls by about
2% of its peak a nanosecond, and the aperture delay is the time from the hold's edge
until the tracked hold capacitor reaches the held level less the pedestal.

The clamp comes from holds at the same instant over full scale, at 1.5, 1.7, 1.9,
2.2, 2.6, 3.2, 4.5, 6.5 and 10 times full scale in each range, each read on the hold
capacitor 50 ns after the hold. Each point pairs the held level less the pedestal
with the linear pulse one track lag before the switch opens. The output floor is
the lowest level of ``out`` in a tracked run of ten times full scale (2000 fC and
16000 fC), and the overload tail comes from the shaper's output in a 20 us tracked
run of the same charge. The charges of the clamp and the tail are brought within
2.1% of nominal by the injection of an earlier run at the corner, since the
injection capacitor follows the corner, and the clamp takes the charge that each
hold injected. The ENC of each range comes from ``.noise`` at ``out``. The
channel's baseline sigma, taken as that of the high-gain level, and the sigma of
the low-gain level less the high-gain one come from the tracked levels of 30
mismatch samples with seeds 101 to 130 (apart from the seeds 1 to 30 of the row
``baseline_sigma``). The second is far smaller, because the two ranges of a channel
share most of their offset.

The parameters fitted at tt (the sign-off's ``model`` bench, commit cd66ae6) are:

.. list-table::
   :header-rows: 1

   * - parameter
     - file names
     - high gain
     - low gain
     - unit
   * - gain at the shaper
     - ``hg_gain_v_per_fc``, ``lg_gain_v_per_fc``
     - -5.019
     - -0.6059
     - mV/fC
   * - baseline at the shaper
     - ``*_baseline_v``
     - 1.7753
     - 1.6671
     - V
   * - peaking time at the shaper
     - ``*_peaking_s``
     - 24.56
     - 24.04
     - ns
   * - onset delay
     - ``*_delay_s``
     - 3.43
     - 5.24
     - ns
   * - order n
     - ``*_order``
     - 2.88
     - 1.69
     -
   * - ENC
     - ``*_enc_e``
     - 1538
     - 3401
     - e rms
   * - output floor
     - ``*_output_floor_v``
     - 108.2
     - 177.4
     - mV
   * - overload tail 1 us after the hit, per fC beyond full scale
     - ``*_tail_v_per_fc``
     - -1.578
     - -3.136
     - uV/fC
   * - charge beyond which a hit leaves a tail (full scale)
     - ``*_tail_from_fc``
     - 200
     - 1600
     - fC
   * - time constant of the tail
     - ``*_tail_tau_s``
     - 1.35
     - 6.38
     - us
   * - aperture delay of the switch
     - ``*_aperture_s``
     - 0.440
     - 0.439
     - ns
   * - points of the clamp
     - ``*_clamp_points``
     - 9
     - 9
     -
   * - pedestal at the reference level
     - ``*_pedestal_v``
     - -0.168
     - +0.064
     - mV
   * - pedestal slope with the held level
     - ``*_pedestal_slope``
     - -0.000236
     - 0.000323
     - V/V
   * - reference level of the pedestal
     - ``*_pedestal_reference_v``
     - 1.77528
     - 1.66713
     - V

.. list-table::
   :header-rows: 1

   * - parameter
     - file name
     - both ranges
     - unit
   * - baseline sigma of the channel
     - ``spread_v``
     - 5.16
     - mV
   * - sigma of the low-gain offset less the high-gain one
     - ``range_spread_v``
     - 1.05
     - mV
   * - buffer gain
     - ``buffer_gain``
     - 0.99965
     -
   * - buffer offset
     - ``buffer_offset_v``
     - -0.145
     - mV
   * - track lag of the hold capacitor
     - ``track_tau_s``
     - 0.551
     - ns
   * - buffer lag
     - ``buffer_tau_s``
     - 1.334
     - ns
   * - droop in hold
     - ``droop_v_per_s``
     - 0.0037
     - V/s
   * - time of the tail's level after the hit
     - ``tail_reference_s``
     - 1
     - us

The clamp at tt, each drive being the linear pulse at the shaper (file names
``*_clamp_drive_K_v`` and ``*_clamp_level_K_v``, K from 1 to 9):

.. list-table::
   :header-rows: 1

   * - times full scale
     - high gain, drive (V)
     - high gain, level (V)
     - low gain, drive (V)
     - low gain, level (V)
   * - 1.5
     - 0.267
     - 0.339
     - 0.212
     - 0.348
   * - 1.7
     - 0.066
     - 0.376
     - 0.014
     - 0.349
   * - 1.9
     - -0.135
     - 0.331
     - -0.177
     - 0.286
   * - 2.2
     - -0.437
     - 0.237
     - -0.464
     - 0.384
   * - 2.6
     - -0.838
     - 0.208
     - -0.846
     - 0.331
   * - 3.2
     - -1.440
     - 0.207
     - -1.419
     - 0.271
   * - 4.5
     - -2.741
     - 0.072
     - -2.651
     - 0.269
   * - 6.5
     - -4.753
     - 0.099
     - -4.538
     - 0.224
   * - 10
     - -8.264
     - 0.106
     - -7.850
     - 0.199

The held level over full scale does not fall steadily with the charge. At tt it
rises from 1.5 to 1.7 times full scale in high gain and from 1.9 to 2.2 times in
low gain before it falls again, and it lies at 72 to 376 mV in high gain and 199 to
384 mV in low gain. The reference level of the pedestal is the range's baseline.
Over the five corners the output floor lies at 83 to 170 mV in high gain and 167 to
202 mV in low gain, the aperture delay at 0.34 to 0.57 ns, the buffer lag at 1.08
to 1.66 ns and the droop at -0.0029 V/s (ss_cold) to 5.46 V/s (ff_hot).

The model is fitted at the corner at which its bench runs, and it holds at the
corner at which it was fitted. The ``model`` bench runs at each of the five corners
and compares the model fitted there with the transistors at nine held points. Each
is held at the peak of a tracked pulse on the hold capacitor (20 fC in high gain,
1600 fC in low gain), 3 or 6 ns after it, or 1 us after the hit, and read 1 us later
against a baseline held at the same instant. 400 fC and 4000 fC are held at the
peak of 20 fC and of 1600 fC, which is where the channel's strobe falls. The charge
of each point on the transistors is set by up to three tries of its step, and every
point lay within 0.3% of its nominal charge (1597.6 to 1601.6 fC for 1600 fC).
The figures below are from the sign-off's ``model`` bench on commit cd66ae6, with
the extracted csa and the other cells as schematics. The errors are:

.. list-table::
   :header-rows: 1

   * - point
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - row, limit
   * - 20 fC, high gain (%)
     - 0.113
     - 0.129
     - 0.018
     - 0.102
     - 0.058
     - ``model_peak`` (tt only), 3
   * - 2 fC, high gain (%)
     - 0.120
     - 0.162
     - 0.020
     - 0.108
     - 0.066
     - ``model_small``, 3
   * - 1600 fC, low gain (%)
     - 0.015
     - 0.045
     - 0.164
     - 0.349
     - 0.102
     - ``model_full_scale``, 3
   * - 20 fC, high gain, 3 ns after the peak (%)
     - 0.244
     - 0.207
     - 0.057
     - 0.294
     - 0.048
     - ``model_late``, 3
   * - 400 fC, high gain, at the strobe (%)
     - 0.757
     - 0.616
     - 0.123
     - 0.350
     - 0.036
     - ``model_clipped_high``, 3
   * - 4000 fC, low gain, at the strobe (%)
     - 1.113
     - 0.294
     - 0.644
     - 0.381
     - 0.794
     - ``model_clipped_low``, 3
   * - 1 us after 2000 fC, high gain (of 10% or 1 mV)
     - 0.003
     - 0.012
     - 0.021
     - 0.013
     - 0.019
     - ``model_tail_high``, 1
   * - 1 us after 16000 fC, low gain (of 10% or 1 mV)
     - 0.021
     - 0.017
     - 0.015
     - 0.027
     - 0.020
     - ``model_tail_low``, 1
   * - 20 fC, high gain, 6 ns after the peak (%)
     - 0.409
     - 0.274
     - 0.089
     - 0.636
     - 0.064
     - none

A tail row divides the model's error by 10% of the transistors' level or by 1 mV,
whichever is larger. The held amplitudes over full scale and after an overload, in
mV, are:

.. list-table::
   :header-rows: 1

   * - point
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - 400 fC, high gain, transistors
     - 1484.2
     - 1291.5
     - 1211.0
     - 1598.1
     - 1229.2
   * - 400 fC, high gain, model
     - 1472.9
     - 1299.5
     - 1212.5
     - 1603.7
     - 1229.6
   * - 4000 fC, low gain, transistors
     - 1309.1
     - 1295.9
     - 1269.8
     - 1658.7
     - 1277.9
   * - 4000 fC, low gain, model
     - 1323.7
     - 1292.1
     - 1261.6
     - 1652.3
     - 1267.7
   * - 1 us after 2000 fC, high gain, transistors
     - 2.84
     - 2.17
     - 3.60
     - 3.16
     - 3.68
   * - 1 us after 2000 fC, high gain, model
     - 2.84
     - 2.16
     - 3.58
     - 3.15
     - 3.66
   * - 1 us after 16000 fC, low gain, transistors
     - 45.06
     - 30.57
     - 41.85
     - 53.38
     - 42.54
   * - 1 us after 16000 fC, low gain, model
     - 45.16
     - 30.62
     - 41.91
     - 53.52
     - 42.62

Between its points the clamp is a straight line, and the channel's held level
bends there, so the model's error over full scale comes from where 400 fC and
4000 fC fall between two holds of the fit. It is largest at tt in low gain, where
the model holds 14.6 mV (1.11%) more than the transistors. The tail is fitted at
ten times full scale and grows with the charge beyond full scale on the model. The
tail after a smaller overload was not compared with the transistors.

The model's pulse keeps the channel's shape near the peak. Held 3 and 6 ns after
the peak, it reads at most 0.29% and 0.64% off the transistors (ff_cold). Before
the aperture delay was fitted, the hold 3 ns late read 0.50% high at tt (``model``
bench at tt on commit cb1979b), because the channel's switch opens about 0.4 ns
after the edge of ``hold``. The baseline offsets
of the two ranges of one channel correlate at 0.978 to 0.992 on the model
(64 channels of the model's testbench) and at 0.979 to 0.992 on the 30 mismatch
samples of the fit.

The model leaves out what follows. The tail of an overload is one exponential a
range, fitted at ten times full scale, and the clamp is fitted at the strobe of a
mid-scale pulse, so a clipped pulse held well away from its peak, or tracked
through its clipped part, is modelled coarsely. Its noise lands only on the hold
capacitor at each hold, so track-mode noise is not modelled, and neither is
``powerdown``. The supply, the detector's capacitance and leakage, and the corner
are not inputs, since each is fixed by the fit.

On commit ff4a68a the bench took 3.6 to 4.3 minutes a corner with two corners at a
time on one thread each, and 11.5 minutes for the five corners.

Runs too long for CI use the model (``make model-records`` on the netlists of commit
73a7ee8, with the model fitted at tt, section Model records of the Verification
document). Over 100 charges a range with noise, held at the peak, the model gives
5.007 mV/fC with 0.35% of range INL in high gain and 0.6049 mV/fC with 0.076% in
low gain. The INL here is set by the noise, since the model is linear. The rms
spread of the held amplitude over 200 hits at each charge, against a noiseless held
baseline, is:

.. list-table::
   :header-rows: 1

   * - high gain (fC)
     - rms (%)
     - low gain (fC)
     - rms (%)
   * - 2
     - 12.2
     - 16
     - 3.29
   * - 5
     - 4.98
     - 40
     - 1.27
   * - 10
     - 2.36
     - 80
     - 0.729
   * - 20
     - 1.34
     - 160
     - 0.337
   * - 50
     - 0.519
     - 400
     - 0.149
   * - 100
     - 0.251
     - 800
     - 0.0644
   * - 200
     - 0.119
     - 1600
     - 0.0325

That is 1476 to 1672 e rms in high gain and 3178 to 3710 e rms in low gain. The
model's noise does not depend on the charge, so these scatter about the fitted ENC
(1538 and 3401 e rms) by about the 5% rms that 200 hits leave.

Plots
-----

The tracked pulses of both ranges at tt, from ``make plots`` on the netlists of
commit d1b010b (the run and commit are printed on each plot). The low-gain pulse
returns to its baseline more slowly, which the model's fit gives as a shape of
lower order (1.69 against 2.88 in high gain at tt, sign-off).

.. image:: pulses.png

The linearity residuals of both ranges at tt, from the ``linearity`` bench in the
same ``make plots`` run, whose largest residual is the INL (0.11% of range in low
gain):

.. image:: linearity.png

.. |VDS| replace:: \|VDS\|
.. |VGD| replace:: \|VGD\|
.. |VGS| replace:: \|VGS\|
