Verification
============

The channel is signed off at the five corners of ``signoff/ishape.limits.toml`` by
``make check``. The records below are made outside CI: runs at the crossings of the
supply, temperature, device and passive ranges that those five corners miss
(``make crossings``), fixed-seed mismatch runs at the corners with three draws of
the baseline (``make mismatch``, ``make mismatch-draws``), runs with detector
leakage (``make leakage``, ``make leakage-noise``, ``make leakage-baseline``), the
runs that the datasheet needs beside the locked rows (``make characterisation``),
the long runs on the real-number model (``make model-records``), the ENC against
detector capacitance (``make enc-cdet``), each device's share of the noise (``make
noise-shares``), the output clamps in the netlists (``make clamp``) and the area
(``make area``), and the ``model`` bench at the five corners. None of these is a
sign-off, and none changes what ``make check`` judges.

Every transistor figure here is simulated in ngspice through ``signoff sim``, with
the other cells as schematics and the csa as drawn. Its netlist is Magic's
extraction with wire resistance, with the parallel fingers merged and the wires of
each terminal reduced to one resistor by ``layout/merge.tcl``, and its MOS devices
run with ``pre_layout=1``. Every record below was made on the netlists of commit
d1b010b, but for the model records, which were made on commit 73a7ee8. The two
have the same circuits, layout and channel benches, and 73a7ee8 has the later
model and its fit. Each record names its commit.

Crossings
---------

``verify/crossings.toml`` is a configuration of its own, of kind models, with the
cells, benches and simulator options of ``signoff/ishape.toml`` and the corners
below. It includes no locked file. Its rows are plain copies of the locked rows
``function``, ``enc``, ``peaking_high``, ``peaking_low``, ``peaking_match`` and the
four phase margins, with the same figures and limits, so ``signoff sim`` judges each
run against them.

.. list-table::
   :header-rows: 1

   * - crossing
     - devices
     - passives
     - vdd (V)
     - temp (C)
   * - ``ss_bcs_cold_3v0``
     - ss
     - bcs
     - 3.0
     - -20
   * - ``ss_bcs_cold_3v6``
     - ss
     - bcs
     - 3.6
     - -20
   * - ``ff_bcs_hot_3v0``
     - ff
     - bcs
     - 3.0
     - 85
   * - ``ff_bcs_hot_3v6``
     - ff
     - bcs
     - 3.6
     - 85
   * - ``tt_hot_3v0``
     - tt
     - typical
     - 3.0
     - 85
   * - ``tt_wcs``
     - tt
     - wcs
     - 3.3
     - 27
   * - ``tt_bcs``
     - tt
     - bcs
     - 3.3
     - 27
   * - ``sf_cold_3v0``
     - sf
     - typical
     - 3.0
     - -20
   * - ``fs_cold_3v0``
     - fs
     - typical
     - 3.0
     - -20

Res, cap and hbt always take the same passive corner. ``ff_bcs_hot_3v6`` is the
condition of the locked row ``enc_fast_hot``, and here every bench runs there, not
only ``noise``.

The target runs ``channel``, ``pulse``, ``stability`` and ``noise`` once at each
crossing, 36 simulations, two at a time. Each run is one ``signoff sim
verify/crossings.toml BENCH --corner CROSSING`` with its own folder
``build/crossings/CROSSING.BENCH``, and its printed figures and rows go to the
terminal and to ``build/crossings/CROSSING.BENCH.log``. A run that fails or misses a
row does not stop the others, and the target fails once all have ended.

The stability rows run at one condition, a detector capacitance of 0 in low gain.
Each margin is taken at every unity crossing of the loop gain, from its angle to
-1, and the second integrator and the buffer are judged both tracking and holding,
so each of their rows holds the lesser of two margins. At the five corners the
condition of the crossings gives the least margin of the first integrator, the
second integrator and the buffer (at ff_cold the buffer's margin at 33 pF is the
same to 0.01 degree). The CSA's least is at 0 pF in high gain, which the crossings
do not run. At the five corners it lies 3.7 to 9.3 degrees under the low-gain
figure (the sign-off on commit cd66ae6).

Made by ``make crossings`` on the netlists of commit d1b010b.

.. list-table::
   :header-rows: 1

   * - row
     - unit
     - limit
     - ss_bcs_cold_3v0
     - ss_bcs_cold_3v6
     - ff_bcs_hot_3v0
     - ff_bcs_hot_3v6
     - tt_hot_3v0
     - tt_wcs
     - tt_bcs
     - sf_cold_3v0
     - fs_cold_3v0
   * - ``function``
     - mV
     - 85 to 115
     - 107.1
     - 107.4
     - 102
     - 102.2
     - 96.89
     - 95.25
     - 105.1
     - 102.7
     - 102.2
   * - ``peaking_high``
     - ns
     - 18 to 35
     - 22.4
     - 22
     - 24.6
     - 24.2
     - 28.4
     - 30.2
     - 23
     - 25.4
     - 25.6
   * - ``peaking_low``
     - ns
     - 18 to 35
     - 22.2
     - 21.6
     - 23.8
     - 23.4
     - 27.79
     - 29.8
     - 22.6
     - 25.19
     - 25.4
   * - ``peaking_match``
     - %
     - 10 at most
     - 0.8929
     - 1.818
     - 3.252
     - 3.306
     - 2.161
     - 1.325
     - 1.739
     - 0.8212
     - 0.7812
   * - ``pm_csa``
     - deg
     - 55 at least
     - 96.61
     - 96.57
     - 104.2
     - 104
     - 96.33
     - 88.91
     - 99.86
     - 92.09
     - 90.89
   * - ``pm_integrator1``
     - deg
     - 55 at least
     - 58.27
     - 59.99
     - 61.39
     - 62.58
     - 64.44
     - 66.18
     - 61.06
     - 61.33
     - 61.66
   * - ``pm_integrator2``
     - deg
     - 55 at least
     - 75.34
     - 74.73
     - 73.09
     - 73.05
     - 77.59
     - 83
     - 74.18
     - 79.78
     - 80.2
   * - ``pm_buffer``
     - deg
     - 55 at least
     - 72.52
     - 72.77
     - 68.62
     - 68.84
     - 74.27
     - 82.46
     - 71.03
     - 78.28
     - 79.16
   * - ``enc``
     - e rms
     - 2000 at most
     - 1490
     - 1494
     - 1872
     - 1872
     - 1747
     - 1452
     - 1661
     - 1377
     - 1385

Every row was met at every crossing. The least margins are the first integrator's
at ``ss_bcs_cold_3v0`` (58.3 degrees against 55), since the op-amp's larger input
pair and output NMOS at their rated lengths cost A1 about 9 degrees, the ENC at
``ff_bcs_hot_3v0`` and ``ff_bcs_hot_3v6`` (1872 e against 2000 e, the same at both
ends of the supply, as in the row ``enc_fast_hot``) and the buffer's margin at
``ff_bcs_hot_3v0`` (68.6 degrees). The CSA's margin in low gain lies within 88.9
degrees (``tt_wcs``) and 104.2 degrees (``ff_bcs_hot_3v0``). The held amplitude is
lowest at ``tt_wcs`` (95.3 mV), where the larger Cf of wcs capacitance lowers the
gain, and highest at ``ss_bcs_cold_3v6`` (107.4 mV). Peaking stays within 21.6 to
30.2 ns, with the ranges within 3.3% of each other. The target took 297 s.

Mismatch
--------

The target runs ``signoff sim signoff/ishape.toml BENCH --samples N`` at the corners
below. Every sample uses the kit's mismatch libraries of its corner
(``mos_ss_mismatch``, ``res_wcs_mismatch`` and so on), and sample N always takes
ngspice seed N.

.. list-table::
   :header-rows: 1

   * - bench
     - figures
     - samples
     - corners
   * - ``baseline``
     - ``baseline_mv``
     - 30
     - tt, ss_cold, ss_hot, ff_cold, ff_hot
   * - ``channel``
     - ``held_mv``
     - 10
     - tt, ss_hot, ff_cold
   * - ``pulse``
     - ``peaking_hg_ns``, ``peaking_lg_ns``
     - 10
     - tt, ss_hot

The held amplitude is run at ss_hot, where it is lowest at the five corners
(92.0 mV against 85 mV), and at ff_cold, where it is highest (108.7 mV against
115 mV). The peaking times are run at ss_hot, where both ranges peak latest (32.6
and 32.2 ns against 35 ns), the least margin of any peaking row at the five
corners. These nominal figures are from ``signoff run signoff/ishape.toml -j 6`` on
commit cd66ae6, whose netlists are those of d1b010b.

The row ``baseline_sigma`` judges the spread of ``baseline_mv`` at each of the five
corners. ``channel`` and ``pulse`` have no row with samples, so their samples are
recorded and not judged, while their nominal rows are judged at the same corners.
Sigma is taken over N - 1.

Made by ``make mismatch`` on the netlists of commit d1b010b.

.. list-table::
   :header-rows: 1

   * - figure
     - corner
     - samples
     - mean
     - sigma
     - least
     - greatest
   * - ``baseline_mv``
     - tt
     - 30
     - 1774
     - 8.219
     - 1760
     - 1795
   * - ``baseline_mv``
     - ss_cold
     - 30
     - 1572
     - 7.23
     - 1559
     - 1590
   * - ``baseline_mv``
     - ss_hot
     - 30
     - 1608
     - 7.064
     - 1596
     - 1625
   * - ``baseline_mv``
     - ff_cold
     - 30
     - 1956
     - 9.437
     - 1939
     - 1979
   * - ``baseline_mv``
     - ff_hot
     - 30
     - 1624
     - 9.095
     - 1608
     - 1646
   * - ``held_mv``
     - tt
     - 10
     - 100.2
     - 0.623
     - 99.03
     - 101.1
   * - ``held_mv``
     - ss_hot
     - 10
     - 92.16
     - 0.5542
     - 91.15
     - 92.95
   * - ``held_mv``
     - ff_cold
     - 10
     - 108.9
     - 0.7123
     - 107.5
     - 109.8
   * - ``peaking_hg_ns``
     - tt
     - 10
     - 26.5
     - 0.1414
     - 26.2
     - 26.6
   * - ``peaking_hg_ns``
     - ss_hot
     - 10
     - 32.54
     - 0.135
     - 32.2
     - 32.6
   * - ``peaking_lg_ns``
     - tt
     - 10
     - 26.12
     - 0.1033
     - 26
     - 26.2
   * - ``peaking_lg_ns``
     - ss_hot
     - 10
     - 32.28
     - 0.1398
     - 32
     - 32.4

The baseline sigma is 9.4 mV at most (ff_cold), against 40 mV. It fell from
11.6 mV at tt (14.7 mV at ff_cold, the same target on the netlists of commit
9b75c70) when the op-amp's input pair was drawn at
0.5 um with its area 1.56 times as large. Every held amplitude sample lies within
85 to 115 mV (91.1 to 109.8 mV), and every peaking sample within 18 to 35 ns
(26.0 to 32.6 ns). The peaking times move on the 0.2 ns grid of the ``pulse``
bench's time step, so their sigma says only that mismatch moves the peak by about
one step or less. The target took 984 s with ``make mismatch-draws``.

Because sample N always takes seed N, the 30 samples of ``baseline_mv`` at a corner
are one draw of 30, and every run of the record or of the row ``baseline_sigma``
on the same netlists repeats that draw. A sigma from 30 samples is itself uncertain
by about 13% rms. A second draw of 30 comes from the ``model`` bench, which tracks
the baseline of both ranges in 30 mismatch samples of seeds 101 to 130 and fits
the spread of the high-gain level and of the low-gain level less the high-gain one
(the parameters ``spread_v`` and ``range_spread_v`` of its ``ishape.params``). The
first run below is ``make mismatch`` on the netlists of commit d1b010b, and the
second the fit of ``make model-records`` on commit 73a7ee8, whose channel is the
same.

.. list-table:: Baseline sigma at tt from two draws of 30 samples
   :header-rows: 1

   * - seeds
     - command
     - high gain (mV)
     - low gain less high gain (mV)
   * - 1 to 30
     - ``make mismatch``
     - 8.22
     - not run
   * - 101 to 130
     - ``signoff sim signoff/ishape.toml model --corner tt --out build/model/fit``
       (``make model-records``)
     - 5.16
     - 1.05

The two draws give 8.22 and 5.16 mV in high gain, 37% apart, which is about twice
what two draws of 30 from the same spread differ by (18% rms for two independent
estimates of 13% rms each), while the two further draws of ``baseline`` below lie
14 to 16% under the first at tt. On the netlists of commit 9b75c70, before the
op-amp's input pair was drawn at its rated length, the same two draws gave 11.65
and 9.54 mV. ``baseline`` averages ``out`` over 800 ns to 1 us of a run with a
1 ns step, and the ``model`` bench over 400 to 500 ns of a run with a 10 ns step.
The cause of the wider gap was not looked into, and the model's spread is taken as
fitted.

``make mismatch-draws``, which ``make mismatch`` also runs, takes three draws of 30
samples of ``baseline`` itself at tt, ss_cold and ff_cold: ``signoff sim
signoff/ishape.toml baseline --samples 30 --corner tt,ss_cold,ff_cold -j 2``, then
the same with ``--seed 2`` and ``--seed 3``, which give sample N the seeds
20000 + N and 30000 + N. Each draw has its own folder,
``build/mismatch_draws/seed1`` to ``seed3``. ``verify/record.tcl`` takes each draw's
sigma from the samples' ``run.log`` as the mismatch table does, and fails unless
every draw has the same number of samples at a corner. The spread is the greatest
sigma less the least, in % of the greatest.

Made by ``make mismatch-draws`` on the netlists of commit d1b010b.

.. list-table::
   :header-rows: 1

   * - corner
     - samples
     - sigma, seeds 1 to 30
     - sigma, seeds 20001 to 20030
     - sigma, seeds 30001 to 30030
     - least
     - greatest
     - spread (% of greatest)
   * - tt
     - 30
     - 8.219
     - 6.91
     - 7.064
     - 6.91
     - 8.219
     - 15.9
   * - ss_cold
     - 30
     - 7.23
     - 5.943
     - 6.33
     - 5.943
     - 7.23
     - 17.8
   * - ff_cold
     - 30
     - 9.437
     - 7.97
     - 7.954
     - 7.954
     - 9.437
     - 15.7

The two further draws lie 15.9 and 14.1% under the first at tt, 17.8 and 12.4% at
ss_cold and 15.5 and 15.7% at ff_cold. A draw takes the same seeds at every corner,
so the three corners do not give independent draws, and the first draw is the
largest at all three. Every draw meets the 40 mV of ``baseline_sigma``, by 30 mV at
least (ff_cold, seeds 1 to 30). The draws were not run at ss_hot and ff_hot, nor in
low gain.

Leakage
-------

A p-on-n pad's reverse current flows into ``in`` and through Rf to the CSA output,
so it moves the output down by Rf times the current, and a current drawn out of
``in`` moves it up towards the load's headroom. ``make leakage`` runs ``channel``
and ``linearity`` with a bench source ``ipad`` at the pad (positive into ``in``)
at tt, at ``ff_hot``, where the output sits closest to vdd, and at ``ss_cold``,
where the low-gain full scale comes nearest the bottom of the CSA's swing. It sweeps
-300, -200, -100, -30, 0, 30, 100, 200 and 300 nA. The tables below are from
``make leakage`` on the netlists of commit d1b010b, which took 2114 s. Compensation
of the leakage is not built.

.. list-table:: Held amplitude for 20 fC in high gain (mV) and low-gain INL (% of range)
   :header-rows: 1

   * - leakage into ``in``
     - tt, held
     - tt, INL
     - ff_hot, held
     - ff_hot, INL
     - ss_cold, held
     - ss_cold, INL
   * - -300 nA
     - 90.81
     - 0.21
     - 46.83
     - 5.41
     - 72.19
     - 1.02
   * - -200 nA
     - 99.83
     - 0.10
     - 74.11
     - 0.85
     - 96.60
     - 0.08
   * - -100 nA
     - 100.02
     - 0.13
     - 92.61
     - 0.06
     - 96.72
     - 0.07
   * - -30 nA
     - 100.04
     - 0.09
     - 92.99
     - 0.06
     - 96.73
     - 0.07
   * - 0
     - 100.05
     - 0.10
     - 93.02
     - 0.07
     - 96.74
     - 0.07
   * - 30 nA
     - 100.05
     - 0.16
     - 93.04
     - 0.05
     - 96.74
     - 0.11
   * - 100 nA
     - 100.06
     - 0.12
     - 93.05
     - 0.09
     - 96.73
     - 0.12
   * - 200 nA
     - 100.11
     - 0.12
     - 93.05
     - 0.09
     - 96.72
     - 0.53
   * - 300 nA
     - 100.11
     - 0.12
     - 93.04
     - 0.13
     - 96.67
     - 3.04

The target exits with a failure because the locked rows, whose limits hold with no
leakage, are judged at every point and miss at the largest currents. The misses
are listed below, each at its corner's own temperature except those of
``inl_high_fast_hot``, for which the ``linearity`` runs repeat every point at
85 C.

.. list-table:: Rows missed by ``make leakage``, commit d1b010b
   :header-rows: 1

   * - row
     - limit
     - missed at
   * - ``function``, ``function_typical``
     - 85 to 115 mV
     - ff_hot, -300 nA (46.83 mV) and -200 nA (74.11 mV). ss_cold, -300 nA
       (72.19 mV)
   * - ``gain_high``
     - 4.25 to 5.75 mV/fC
     - ff_hot, -300 nA (2.513) and -200 nA (4.108). ss_cold, -300 nA (4.129)
   * - ``gain_low``
     - 0.531 to 0.719 mV/fC
     - ff_hot, -300 nA (0.4846)
   * - ``inl_high``
     - 1% of range at most
     - ss_cold, -300 nA (1.85%). ff_hot, -200 nA (1.30%)
   * - ``inl_low``
     - 1% of range at most
     - ff_hot, -300 nA (5.41%). ss_cold, 300 nA (3.04%) and -300 nA (1.02%)
   * - ``inl_low_stretch``
     - 0.5% of range at most
     - those of ``inl_low``, and ff_hot, -200 nA (0.85%), and ss_cold, 200 nA
       (0.53%)
   * - ``inl_high_fast_hot``
     - 1% of range at most
     - each corner at 85 C: ss_cold, -300 nA (1.52%). ff_hot, -200 nA (1.30%).
       tt, -300 nA (1.11%)

The linearity at tt with 200 nA either way, from the same run:

.. list-table:: Linearity at tt with 200 nA of leakage
   :header-rows: 1

   * - leakage into ``in``
     - gain, high gain (mV/fC)
     - INL, high gain (% of range)
     - gain, low gain (mV/fC)
     - INL, low gain (% of range)
   * - -200 nA
     - 5.006
     - 0.033
     - 0.6027
     - 0.101
   * - 0
     - 5.011
     - 0.020
     - 0.6043
     - 0.105
   * - 200 nA
     - 5.012
     - 0.018
     - 0.6022
     - 0.120

With 200 nA either way the gains move by 0.35% or less and the INL stays at
0.12% of range or less in both ranges. The same run repeats each point at 85 C for
the row ``inl_high_fast_hot``, where the high-gain INL is 0.24% of range or less.

Taking as tolerated a leakage that moves the held amplitude by 5% or less and
keeps the low-gain INL within 1%, the channel tolerates 100 nA drawn out of ``in``
at ``ff_hot`` (200 nA costs 20.3% of the amplitude there) and 200 nA at tt and
``ss_cold`` (300 nA costs 9.2% and 25.4%). It tolerates 200 nA pushed into ``in``
at ``ss_cold``, where 300 nA takes the low-gain INL to 3.04%, and 300 nA or more at
tt and ``ff_hot``. The high-gain INL stays at 0.26% of range or less wherever the
amplitude holds, and reads 1.30% at ``ff_hot`` with 200 nA drawn out.

``make leakage`` runs three targets in turn. ``make leakage-amplitude`` makes the
tables above. ``make leakage-noise`` runs ``signoff sim signoff/ishape.toml noise
--corner tt,ff_hot,ss_cold --at ileak=...`` over the same nine currents, and ``make
leakage-baseline`` runs ``range_baseline`` of ``verify/characterisation.toml`` over
them at the same corners and over -20, 0, 27, 55 and 85 C at tt, ss_hot, ff_cold
and ff_hot, whose slopes ``verify/record.tcl`` fits by least squares. ss_cold is
left out of the temperature sweep because, with the temperature set, it is the
condition of ss_hot.

The bench's ``ipad`` is an ideal current source, which ``.noise`` treats as silent.
The fixture therefore gives the leakage its shot noise, 2q times the magnitude of
``ileak``, into ``in``. A resistor ``rshot`` whose thermal noise is that of 2q times
1 nA is shorted by the zero-volt source ``vshot``, and the current-controlled source
``fshot`` copies its current into ``in`` with a gain of the square root of the
magnitude of ``ileak`` over 1 nA. ``rshot`` has a first-order coefficient of
1/300.15 a kelvin about 27 C, so its resistance grows in step with the absolute
temperature and 4kT/R, its noise, is the same at every temperature. Neither source
carries DC current, and at ileak = 0 the gain is zero, so every row without leakage
reads as the sign-off and the mismatch record do: ENC 1544 e at tt and 1634 e at
ff_hot (``make leakage-noise``), and the baseline sigma of seeds 1 to 30 at tt
8.219 mV (``make mismatch-draws``). The three lines, driving a noiseless 1 ohm
load in ngspice at -20 and 85 C with ileak = -300 nA, give 3.1005e-13 A/rtHz, which
is the square root of 2q times 300 nA. That check was a deck of those lines alone
and is not kept.

The ENC is the ``noise`` bench's own, the output noise over the tracked peak per
electron of the same run, so it carries the gain that the leakage costs as well as
the shot noise. The shot noise is ``onoise_total_rshot`` of each run's ``run.log``,
1.0 to 2.8% of the output noise power at 300 nA either way at the three corners.
The ``noise`` runs exit with a failure because ``enc`` misses at ff_hot with 300 nA
drawn out. The rows ``enc_stretch`` and ``enc_fast_hot`` also repeat each point, the
latter at 85 C, and those runs are not tabulated.

Made by ``make leakage-noise`` on the netlists of commit d1b010b.

.. list-table::
   :header-rows: 1

   * - ileak (nA)
     - ``tt``
     - ``ff_hot``
     - ``ss_cold``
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

The ENC rises by 1.5% at most with 300 nA pushed in. Drawn out, the current also
lowers the gain, most at ff_hot, where 300 nA takes the ENC to 2177 e. The target
took 76 s.

The baseline is ``range_baseline``'s tracked ``out`` with no charge in each range.

Made by ``make leakage-baseline`` on the netlists of commit d1b010b.

``baseline_hg_mv`` against the leakage:

.. list-table::
   :header-rows: 1

   * - ileak (nA)
     - ``tt``
     - ``ff_hot``
     - ``ss_cold``
   * - -300
     - 1826
     - 1680
     - 1628
   * - -200
     - 1809
     - 1662
     - 1609
   * - -100
     - 1792
     - 1643
     - 1591
   * - -30
     - 1780
     - 1630
     - 1578
   * - 0
     - 1775
     - 1624
     - 1572
   * - 30
     - 1769
     - 1618
     - 1566
   * - 100
     - 1757
     - 1605
     - 1553
   * - 200
     - 1740
     - 1586
     - 1535
   * - 300
     - 1723
     - 1567
     - 1516
   * - slope per nA
     - -0.1705
     - -0.1892
     - -0.1864

``baseline_hg_mv`` against temperature:

.. list-table::
   :header-rows: 1

   * - temp (C)
     - ``tt``
     - ``ss_hot``
     - ``ff_cold``
     - ``ff_hot``
   * - -20
     - 1756
     - 1572
     - 1956
     - 1584
   * - 0
     - 1763
     - 1578
     - 1966
     - 1590
   * - 27
     - 1775
     - 1586
     - 1982
     - 1600
   * - 55
     - 1788
     - 1596
     - 2000
     - 1611
   * - 85
     - 1804
     - 1608
     - 2022
     - 1624
   * - slope per C
     - 0.455
     - 0.3421
     - 0.6245
     - 0.3761

``baseline_lg_mv`` against the leakage:

.. list-table::
   :header-rows: 1

   * - ileak (nA)
     - ``tt``
     - ``ff_hot``
     - ``ss_cold``
   * - -300
     - 1674
     - 1524
     - 1518
   * - -200
     - 1671
     - 1522
     - 1515
   * - -100
     - 1669
     - 1519
     - 1512
   * - -30
     - 1667
     - 1517
     - 1510
   * - 0
     - 1666
     - 1516
     - 1509
   * - 30
     - 1666
     - 1515
     - 1509
   * - 100
     - 1664
     - 1513
     - 1507
   * - 200
     - 1662
     - 1511
     - 1504
   * - 300
     - 1659
     - 1508
     - 1501
   * - slope per nA
     - -0.02426
     - -0.027
     - -0.02705

``baseline_lg_mv`` against temperature:

.. list-table::
   :header-rows: 1

   * - temp (C)
     - ``tt``
     - ``ss_hot``
     - ``ff_cold``
     - ``ff_hot``
   * - -20
     - 1663
     - 1509
     - 1820
     - 1510
   * - 0
     - 1665
     - 1510
     - 1821
     - 1511
   * - 27
     - 1666
     - 1512
     - 1824
     - 1512
   * - 55
     - 1669
     - 1514
     - 1826
     - 1514
   * - 85
     - 1671
     - 1516
     - 1830
     - 1516
   * - slope per C
     - 0.0735
     - 0.0582
     - 0.09718
     - 0.06002

In high gain the baseline falls by 17.1 mV a 100 nA into ``in`` at tt and by 18.9
and 18.6 mV at ff_hot and ss_cold, and in low gain by 2.4 to 2.7 mV. It rises with
temperature by 0.34 (ss_hot) to 0.62 mV/K (ff_cold) in high gain and by 0.06 to
0.10 mV/K in low gain. The fall with leakage is not quite linear, since 300 nA
moves the high-gain baseline at tt by -52 mV pushed in and +51 mV drawn out. The
target took 91 s.

Characterisation
----------------

``make characterisation`` runs the benches that the datasheet needs beside the
locked rows. They belong to ``verify/characterisation.toml``, which includes the
locked limits for their five corners and adds the cells, the simulator options and
seven benches. ``overload`` is the sign-off's own bench, whose rise above the
baseline the row ``overload_lobe`` of ``signoff/ishape.toml`` judges in CI, and it
is run here for its other figures and at ff, 3.6 V, 85 C with bcs passives. The other six are benches of the datasheet
alone. No locked row names one of these benches, so nothing is judged. Each run is
one ``signoff sim verify/characterisation.toml BENCH --corner CORNERS -j 2 --out
build/characterisation/NAME``, which the target prints before it starts it, and its
output goes to the terminal and to ``build/characterisation/NAME.log``. A run that
fails does not stop the others, and the target fails once all have ended.

.. list-table::
   :header-rows: 1

   * - bench
     - figures
     - corners
     - ``NAME``
   * - ``overload``
     - recovery from ten times full scale, the low-gain dip and A1's lowest output
     - tt, ss_cold, ss_hot, ff_cold, ff_hot, and ff_cold with ``--at temp=85``
     - ``overload``, ``overload_85``
   * - ``overload_probe``
     - a probe 1 us and 2 us after ten times full scale
     - tt, ss_cold, ss_hot, ff_cold, ff_hot
     - ``overload_probe``
   * - ``pileup``
     - two hits of half full scale, 200 ns and 500 ns apart
     - tt, ss_cold, ss_hot, ff_cold, ff_hot
     - ``pileup``
   * - ``strobe``
     - held amplitude for a hold 10 ns early to 10 ns late
     - tt, ss_hot, ff_cold
     - ``strobe``
   * - ``droop``
     - held ``out`` 50 us after the hold against 1 us after it
     - ss_hot, ff_hot, and ff_cold with ``--at temp=85``
     - ``droop``, ``droop_85``
   * - ``range_baseline``
     - tracked ``out`` with no charge, both ranges
     - tt with ``--at vdd=3.0,3.3,3.6``, and the five corners
     - ``supply``, ``baseline``
   * - ``wake``
     - supply current in power-down, the wake-up time after a long sleep and after
       a sleep of 200 us entered from an awake channel
     - tt, ss_cold, ss_hot, ff_cold, ff_hot
     - ``wake``

A pulse is held at its own peak, the instant at which the same pulse alone is
lowest on the hold capacitor (``held``), and ``out`` is read 1 us after the hold, as
in ``channel``. Its amplitude is taken against the held baseline, a run with no
charge held at the same instant. An error is the difference of that amplitude from
the amplitude of the same pulse alone, in % of the latter, and it is positive when
the pulse reads larger. The high-gain probe is 20 fC and the low-gain probe 160 fC.
Every deck checks each measure before it prints a figure, and prints
``NAME not measured`` in its place when a measure fails. ``verify/record.tcl``
writes such a figure as not measured and fails the target.

Made by ``make characterisation`` on the netlists of commit d1b010b. Every run
printed every figure, and the target exited with 0. The tables are those of its
``build/characterisation/record.rst``, formatted again from the same runs by
``verify/record.tcl`` once it quoted the run names. The target took 49 minutes on
two threads, 34 of them in the wake-up runs.

Overload
~~~~~~~~

A hit of 2000 fC in high gain or 16000 fC in low gain is injected at 50 ns. The rise
is the highest tracked ``out`` (``lobe``) or hold capacitor (``held_rise``) less its
level before the hit. The recovery time runs from the hit until the tracked ``out``
is back within 10 mV of its level before the hit (1% of the 1 V full-scale output),
or within 1 mV for ``recovery_1mv``, and stays there to the end of the 40 us run.
The bench searches the 1 mV crossing only once ``out`` is within 1 mV over 38 to
40.3 us, since a failed measure would void the run and with it ``lobe_mv``. The dip
is the level before the hit less the lowest ``out`` from 300 ns after the hit to the
end, once the pulse itself has passed. ``a1_low`` is the lowest output of A1 over
the run.

.. list-table::
   :header-rows: 1

   * - figure
     - ``tt``
     - ``ss_cold``
     - ``ss_hot``
     - ``ff_cold``
     - ``ff_hot``
     - ``ff_cold_temp_85.0``
   * - ``lobe_hg_mv``
     - 0.01
     - 0.007
     - 0.008
     - 0.016
     - 0.007
     - 0.022
   * - ``lobe_lg_mv``
     - 0.168
     - 0.186
     - 0.176
     - 0.166
     - 0.173
     - 0.18
   * - ``held_rise_hg_mv``
     - 0.051
     - 0.04
     - 0.034
     - 0.072
     - 0.046
     - 0.061
   * - ``held_rise_lg_mv``
     - 0.23
     - 0.335
     - 0.243
     - 0.253
     - 0.268
     - 0.186
   * - ``recovery_hg_us``
     - 0.1609
     - 0.5859
     - 0.438
     - 0.1477
     - 0.2177
     - 0.3368
   * - ``recovery_lg_us``
     - 7.628
     - 13.79
     - 10.94
     - 4.81
     - 10.23
     - 3.695
   * - ``recovery_1mv_hg_us``
     - 2.426
     - 2.536
     - 2.985
     - 2.123
     - 3.023
     - 2.115
   * - ``recovery_1mv_lg_us``
     - 7.855
     - 15.13
     - 11.53
     - 4.922
     - 10.7
     - 3.831
   * - ``dip_lg_mv``
     - 45.08
     - 30.82
     - 42.27
     - 52.85
     - 43.03
     - 70.87
   * - ``a1_low_hg_v``
     - 1.604
     - 1.471
     - 1.459
     - 1.744
     - 1.453
     - 1.722
   * - ``a1_low_lg_v``
     - 1.509
     - 1.391
     - 1.403
     - 1.686
     - 1.426
     - 1.705

In high gain the tracked ``out`` is back within 10 mV in 0.15 to 0.59 us, and
within 1 mV in 2.12 to 3.02 us. In low gain 16000 fC drives the CSA output to the
bottom of its swing, where it stays until Rf has drained the excess charge, so the
channel takes 3.7 us at ff, 3.6 V, 85 C to 13.8 us at ss_cold to recover within
10 mV and 3.8 to 15.1 us within 1 mV. While the CSA rests there ``out`` sits under
its level before the hit, by 30.8 mV (ss_cold) to 52.9 mV (ff_cold) at the five
corners and 70.9 mV at ff, 3.6 V, 85 C. A1's output falls no lower than 1.453 V
(ff_hot) in high gain and 1.391 V (ss_cold) in low gain.

The probe of ``overload_probe`` follows 1 us or 2 us after the same hit, and its
error includes whatever the overload still leaves on ``out`` at the hold.

.. list-table::
   :header-rows: 1

   * - figure
     - ``tt``
     - ``ss_cold``
     - ``ss_hot``
     - ``ff_cold``
     - ``ff_hot``
   * - ``probe_1us_hg_pct``
     - 2.706
     - 1.652
     - 3.572
     - 2.904
     - 3.749
   * - ``probe_2us_hg_pct``
     - 1.26
     - 0.98
     - 1.676
     - 1.108
     - 1.776
   * - ``probe_1us_lg_pct``
     - -52.61
     - -70.79
     - -57.6
     - -41.11
     - -56.13
   * - ``probe_2us_lg_pct``
     - -51.41
     - -70.52
     - -56.99
     - -38.4
     - -55.42

In high gain the tail of the overload adds 1.7 to 3.7% to a probe 1 us after the
hit and 1.0 to 1.8% 2 us after it. In low gain a probe that arrives while the CSA
is saturated is lost. The held value is then only what the overload leaves on
``out``, and the probe reads 38 to 71% low at 1 us and at 2 us alike. The cells are
left as they are.

Pile-up
~~~~~~~

Two equal hits of half full scale (100 fC in high gain, 800 fC in low gain) arrive
200 ns or 500 ns apart, and the second is held at its own peak. The second hit is
written as a second step of the fixture's ``vstep`` with ``alter @vstep[pwl]``
after each ``reset``, which restores the fixture's source. The step is 1 mV a fC,
as ``cinj_nominal`` of 1 pF gives. A source of its own would need a second injection
capacitor on ``in``, which would add about 1 pF to the pad. Through ``vstep`` both
hits take the same capacitor and the pad keeps its capacitance, so the second hit
carries exactly the charge of a lone hit. The probe of ``overload_probe`` is made
the same way.

.. list-table::
   :header-rows: 1

   * - figure
     - ``tt``
     - ``ss_cold``
     - ``ss_hot``
     - ``ff_cold``
     - ``ff_hot``
   * - ``pileup_200ns_hg_pct``
     - 0.09094
     - 0.061
     - 0.07829
     - 0.1119
     - 0.09873
   * - ``pileup_500ns_hg_pct``
     - 0.06527
     - 0.04509
     - 0.05921
     - 0.07449
     - 0.07692
   * - ``pileup_200ns_lg_pct``
     - 0.02058
     - -0.1176
     - -0.07177
     - 0.05976
     - -0.001596
   * - ``pileup_500ns_lg_pct``
     - 0.01235
     - -0.1019
     - -0.06076
     - 0.03991
     - -0.005387

Every error is under 0.12%, so the first hit leaves next to nothing on the
second by 200 ns.

Strobe
~~~~~~

The pulse is held at its peak and 2 to 10 ns before and after it. Each figure is
the held amplitude for a hold the named time early or late, in % of the amplitude
held at the peak.

.. list-table::
   :header-rows: 1

   * - figure
     - ``tt``
     - ``ss_hot``
     - ``ff_cold``
   * - ``strobe_hg_early_10ns_pct``
     - 65.03
     - 77.33
     - 45.43
   * - ``strobe_hg_early_8ns_pct``
     - 78.36
     - 86.16
     - 64.63
   * - ``strobe_hg_early_6ns_pct``
     - 88.69
     - 92.81
     - 80.82
   * - ``strobe_hg_early_4ns_pct``
     - 95.65
     - 97.24
     - 92.3
   * - ``strobe_hg_early_2ns_pct``
     - 99.31
     - 99.57
     - 98.57
   * - ``strobe_hg_late_10ns_pct``
     - 76.23
     - 82.94
     - 67.56
   * - ``strobe_hg_late_8ns_pct``
     - 82.98
     - 88.03
     - 76.25
   * - ``strobe_hg_late_6ns_pct``
     - 89.18
     - 92.53
     - 84.63
   * - ``strobe_hg_late_4ns_pct``
     - 94.4
     - 96.2
     - 92
   * - ``strobe_hg_late_2ns_pct``
     - 98.19
     - 98.78
     - 97.46
   * - ``strobe_lg_early_10ns_pct``
     - 70.14
     - 81.77
     - 53.38
   * - ``strobe_lg_early_8ns_pct``
     - 81.92
     - 89.07
     - 71.47
   * - ``strobe_lg_early_6ns_pct``
     - 90.64
     - 94.4
     - 85.3
   * - ``strobe_lg_early_4ns_pct``
     - 96.34
     - 97.86
     - 94.37
   * - ``strobe_lg_early_2ns_pct``
     - 99.33
     - 99.66
     - 99.03
   * - ``strobe_lg_late_10ns_pct``
     - 82.49
     - 87.27
     - 75.91
   * - ``strobe_lg_late_8ns_pct``
     - 87.62
     - 91.1
     - 82.55
   * - ``strobe_lg_late_6ns_pct``
     - 92.23
     - 94.47
     - 88.77
   * - ``strobe_lg_late_4ns_pct``
     - 96.06
     - 97.2
     - 94.14
   * - ``strobe_lg_late_2ns_pct``
     - 98.77
     - 99.11
     - 98.11

The amplitude falls faster for an early hold than for a late one. It stays at 97.5%
or more within 2 ns of the peak and at 92.0% or more within 4 ns. ff_cold, which
peaks soonest, is the steepest, with 45.4% in high gain for a hold 10 ns early.

Droop
~~~~~

A 200 fC pulse in high gain is held at its peak, about 1 V under the baseline, and
a second run holds with no charge. The figure is ``out`` 50 us after the hold less
``out`` 1 us after it, so a positive droop moves the held value towards the
baseline. The runs take a largest step of 20 ns. Both readings come from the same
run with the same step, so the step's effect on the held value does not enter the
difference.

.. list-table::
   :header-rows: 1

   * - figure
     - ``ss_hot``
     - ``ff_hot``
     - ``ff_cold_temp_85.0``
   * - ``droop_200fc_mv``
     - 0.3437
     - 1.32
     - 1.971
   * - ``droop_0fc_mv``
     - 0.219
     - 0.268
     - 0.398

Over 49 us the held 200 fC pulse loses at most 1.97 mV (ff_cold at 85 C), about
0.2% of its amplitude, and the held baseline moves by 0.40 mV at most.

Baseline
~~~~~~~~

The baseline is the tracked ``out`` with no charge, averaged over 800 ns to 1 us
as in ``baseline``. The supply runs are at tt process and 27 C, and each run's
``run.sp`` sets ``.param vdd`` and its title to the ``--at`` value.

.. list-table::
   :header-rows: 1

   * - figure
     - ``tt_vdd_3.0``
     - ``tt_vdd_3.3``
     - ``tt_vdd_3.6``
   * - ``baseline_hg_mv``
     - 1606
     - 1775
     - 1943
   * - ``baseline_lg_mv``
     - 1514
     - 1666
     - 1819

From 3.0 to 3.6 V the high-gain baseline rises from 1605.8 to 1943.3 mV, by
337.5 mV (563 mV/V), and the low-gain baseline from 1514.2 to 1818.7 mV, by 304.5 mV
(508 mV/V), in two equal steps (the figures as the runs' logs print them). The
shaper's reference vref is half the supply.

.. list-table::
   :header-rows: 1

   * - figure
     - ``tt``
     - ``ss_cold``
     - ``ss_hot``
     - ``ff_cold``
     - ``ff_hot``
   * - ``baseline_hg_mv``
     - 1775
     - 1572
     - 1608
     - 1956
     - 1624
   * - ``baseline_lg_mv``
     - 1666
     - 1509
     - 1516
     - 1820
     - 1516

The low-gain baseline lies 63 mV (ss_cold) to 136 mV (ff_cold) under the high-gain
one.

Power-down and wake-up
~~~~~~~~~~~~~~~~~~~~~~

The channel starts awake, is powered down at 1 us and released at 201 us, a sleep
of 200 us entered from an awake channel, with no charge and ``hold`` low. From the
entry on, the csa's clamp holds ``in`` at vdd, so the pad sleeps in the same state
however long the sleep and whatever its leakage, and the runs are made with 100 nA
drawn out of ``in`` (``ileak`` = -100n), none, and 100 nA pushed in. The figures
are read from the waveform of the tracked ``out`` against the level of an
always-awake channel, so that no failed measure voids the run: the greatest rise
above that level and fall under it after the release, the time from the release
to the last instant more than 100 mV off (``wake_range_us``, a tenth of the
1 V range) and more than 1 mV off (``wake_baseline_us``), each not measured when
that instant lies more than 150 us after the release. For the pulse, 20 fC arrives
a delay after the release and is held at the awake peak delay after it. It is
awake once its held value differs from that of an always-awake channel by 1% of
the awake amplitude or less. The delay is searched on a grid of 10 us from 0 to
90 us and narrowed by five halvings to 0.3125 us, and ``wake_pulse_us`` is the
earliest delay known to pass after the last one that missed. The search assumes no
miss between grid points after that one. The waking runs take a largest step of
20 ns, and the awake reference is run with the same step, because the step itself
moves the held value by a share comparable to the 1% criterion.

With ileak = -100n:

.. list-table::
   :header-rows: 1

   * - figure
     - ``tt_ileak_-100n``
     - ``ss_cold_ileak_-100n``
     - ``ss_hot_ileak_-100n``
     - ``ff_cold_ileak_-100n``
     - ``ff_hot_ileak_-100n``
   * - ``wake_baseline_us``
     - 25.27
     - 26.3
     - 30.99
     - 20.76
     - 31.61
   * - ``wake_range_us``
     - 12.75
     - 22.76
     - 15.37
     - 9.232
     - 10.57
   * - ``wake_rise_mv``
     - 1425
     - 1301
     - 1297
     - 1547
     - 1267
   * - ``wake_fall_mv``
     - 1462
     - 1301
     - 1272
     - 1666
     - 1316
   * - ``wake_pulse_us``
     - 23.44
     - 24.69
     - 28.75
     - 19.38
     - 30.94

With no leakage:

.. list-table::
   :header-rows: 1

   * - figure
     - ``tt_ileak_0.0``
     - ``ss_cold_ileak_0.0``
     - ``ss_hot_ileak_0.0``
     - ``ff_cold_ileak_0.0``
     - ``ff_hot_ileak_0.0``
   * - ``wake_baseline_us``
     - 25.03
     - 26.99
     - 30.69
     - 20.66
     - 31.52
   * - ``wake_range_us``
     - 13.35
     - 24.21
     - 16.27
     - 9.591
     - 11.1
   * - ``wake_rise_mv``
     - 1442
     - 1320
     - 1316
     - 1562
     - 1286
   * - ``wake_fall_mv``
     - 1445
     - 1283
     - 1253
     - 1651
     - 1298
   * - ``wake_pulse_us``
     - 23.44
     - 26.88
     - 28.75
     - 19.06
     - 29.69

With ileak = 100n:

.. list-table::
   :header-rows: 1

   * - figure
     - ``tt_ileak_100n``
     - ``ss_cold_ileak_100n``
     - ``ss_hot_ileak_100n``
     - ``ff_cold_ileak_100n``
     - ``ff_hot_ileak_100n``
   * - ``wake_baseline_us``
     - 24.71
     - 29.46
     - 30.25
     - 20.53
     - 31.44
   * - ``wake_range_us``
     - 14.01
     - 25.52
     - 17.29
     - 9.973
     - 11.62
   * - ``wake_rise_mv``
     - 1459
     - 1339
     - 1335
     - 1578
     - 1305
   * - ``wake_fall_mv``
     - 1428
     - 1264
     - 1234
     - 1636
     - 1279
   * - ``wake_pulse_us``
     - 22.81
     - 29.06
     - 28.12
     - 18.75
     - 29.69

As the bias lines come back, ``out`` first swings 1.23 to 1.67 V off its level,
above and below it, and it stays more than 100 mV off for 9.2 us (ff_cold) to
25.5 us (ss_cold). The baseline is within 1 mV of the awake level 20.5 to 31.6 us
after the release, and a 20 fC pulse within 1% 18.8 to 30.9 us after it. The pad
current of 100 nA either way moves these times by 4.4 us at most (the pulse at
ss_cold).

The row ``powerdown`` of the sign-off (1 uA at most) judges the supply current of
the ``power`` bench, which enters power-down from an awake channel and takes the
largest of three means: 90 to 100 us after the entry, the same with ``hold``
strobed every 2 us, and 580 to 600 us after the entry. ``power`` prints no wake-up
time, and the row ``sleep_input`` judges the input device's |VGS| in power-down.

Not run: the droop, strobe and wake-up in low gain, the strobe at ss_cold and
ff_hot, probes later than 2 us after an overload, other spacings of the pile-up,
the supply sweep at other corners, sleeps of other lengths than 200 us, and any of
these benches over mismatch.

Planted faults
--------------

Each fault is a patch under ``tests/faults/`` that the faults check of its
configuration applies to a copy of the project before it rebuilds what the patch
touches and runs the check that must catch it.

.. list-table::
   :header-rows: 1

   * - fault
     - configuration
     - slip
     - caught by
     - clean
     - with the fault
   * - ``hold_switch_phase``
     - ``signoff/ishape.toml``
     - In ``track_hold`` the gates of the NMOS hold switch M1 and its dummy M3 are
       swapped, so the NMOS half conducts in hold and the held voltage follows the
       shaper back to its baseline.
     - ``function_typical``
     - 100.05 mV
     - 0.037 mV
   * - ``csa_feedback_via``
     - ``signoff/csa.toml``
     - In ``layout/csa.tcl`` the via stack of the feedback node stops at Metal5, one
       TopVia1 short of TopMetal1, so the top plate of Cf is no longer joined to the
       feedback node.
     - lvs
     - match
     - ``fb`` lacks a cap_cmim top plate, which lies on a net of its own
   * - ``shaper_ci2_decimal``
     - ``signoff/ishape.toml``
     - In ``shaper_rc`` the length of the second integrator capacitor Ci2 is typed
       193.7 um for 19.37 um, so Ci2 is ten times too large.
     - ``peaking_low``
     - 21.2 to 32.2 ns
     - 39.0 to 58 ns, outside at every corner

The figures are from the sign-off on commit cd66ae6 (``signoff run
signoff/ishape.toml -j 6`` and ``signoff run signoff/csa.toml -j 6``, the runs of
``make check``), where the faults check took 31 s and 6 s. With ``hold_switch_phase`` the tracked
amplitude stays near its clean value, because the PMOS half still tracks, so the
slip shows only in hold.

``shaper_ci2_decimal`` is the fault that the model must see. It slows the second
integrator, and the model's fit follows it: in a run of the ``model`` bench at tt
on a copy of the project with the patch applied, on commit 665d3dc, the fitted
peaking time went from 23.2 to 40.6 ns in high gain and from 23.1 to 43.5 ns in
low gain, and the fitted gain in high gain from 4.97 to 1.63 mV/fC. The model's
held amplitude for 20 fC was 32.62 mV against 32.59 mV on the transistors, so
``model_peak`` stays met and the pulse bench's ``peaking_low`` is the row that
fails. On the repaired model of commit a6f813f the same run gave 32.596 mV against
32.586 mV.

Records
-------

The crossings, mismatch and characterisation targets print their tables with the
line that names the command and the commit, and leave them in
``build/crossings/record.rst``, ``build/mismatch/record.rst`` and
``build/characterisation/record.rst``. The tables above are those files, except
the crossings, whose file holds only the commit line (see Crossings). The commit
line says so when ``xschem/``, ``spice/``, ``bench/``, ``layout/`` or ``model/``
differ from the commit. ``verify/record.tcl`` formats them, the crossings from the
row lines that ``signoff sim`` prints, the mismatch from the figure that ngspice
prints in each sample's ``run.log`` and the characterisation from the figures in
each run's ``run.log``. The sweeps of the leakage and temperature take one figure
from the ``run.log`` of each run of the sweep, the draws the figure of each sample,
and the noise shares the ENC of ``run.log`` with the shares of ``post.log``. It
fails on a missing or unreadable input and on a row line with more than one value,
and a crossing or a run with no figure is written as such and fails the target. The
records of the draws, the leakage's noise and baseline and the noise shares are
left in ``record.rst`` of ``build/mismatch_draws``, ``build/leakage_noise``,
``build/leakage_baseline`` and ``build/noise_shares``. Its tests are in
``tests/record.test``.

Model records
-------------

Runs too long for CI use the real-number model. ``make model-records`` runs the
``model`` bench at tt (``signoff sim signoff/ishape.toml model --corner tt --out
build/model/fit``), which fits the model from its block runs, and then runs
``model/records_tb.sv`` on that fit in Icarus Verilog. The testbench holds one
channel a range, with noise and without baseline spread, at the peak time that a
quiet channel gives for a tenth of full scale, and reads ``out`` 500 ns after each
hold. Hits come every 1 us. It holds 100 charges evenly spaced up to full scale in
each range, whose gain and INL ``measure/linearity.tcl`` fits as the ``linearity``
bench's, and then 200 hits at each of seven charges a range, whose amplitude is
taken against the held baseline of the quiet channel. ``model/records.tcl`` formats
both tables (tests in ``tests/records.test``). The spread in electrons divides the
rms by each point's own amplitude per fC.

The fit run also compares the model with the transistors at eight held points, the
amplitudes judged at 3% at most and the tails at 10% of the transistors' level or
1 mV, whichever is larger.

.. list-table:: Model against transistors at tt, fit run of ``make model-records``, commit 73a7ee8
   :header-rows: 1

   * - row
     - point
     - model (mV)
     - transistors (mV)
     - error
   * - ``model_peak``
     - 20 fC, high gain, at the peak
     - 100.16
     - 100.05
     - 0.113%
   * - ``model_small``
     - 2 fC, high gain
     - 10.016
     - 10.004
     - 0.120%
   * - ``model_late``
     - 20 fC, high gain, held 3 ns after the peak
     - 96.79
     - 96.56
     - 0.244%
   * - ``model_full_scale``
     - 1600 fC, low gain
     - 968.1
     - 968.0
     - 0.015%
   * - ``model_clipped_high``
     - 400 fC, high gain, at the strobe
     - 1472.9
     - 1484.2
     - 0.757%
   * - ``model_clipped_low``
     - 4000 fC, low gain, at the strobe
     - 1323.7
     - 1309.1
     - 1.113%
   * - ``model_tail_high``
     - held 1 us after 2000 fC, high gain
     - 2.838
     - 2.841
     - 0.003 of 1 mV
   * - ``model_tail_low``
     - held 1 us after 16000 fC, low gain
     - 45.16
     - 45.07
     - 0.021 of 4.5 mV

Made by ``make model-records`` with the model fitted at tt on the netlists of commit 73a7ee8.

.. list-table::
   :header-rows: 1

   * - range
     - charges
     - gain (mV/fC)
     - INL (% of range)
   * - hg
     - 100
     - 5.007
     - 0.348
   * - lg
     - 100
     - 0.6049
     - 0.0758

.. list-table::
   :header-rows: 1

   * - range
     - charge (fC)
     - mean (mV)
     - rms (mV)
     - rms (e)
     - rms (%)
   * - hg
     - 2
     - 10.1
     - 1.24
     - 1529
     - 12.2
   * - hg
     - 5
     - 25.11
     - 1.25
     - 1555
     - 4.98
   * - hg
     - 10
     - 49.99
     - 1.18
     - 1476
     - 2.36
   * - hg
     - 20
     - 100.2
     - 1.34
     - 1672
     - 1.34
   * - hg
     - 50
     - 250.2
     - 1.3
     - 1620
     - 0.519
   * - hg
     - 100
     - 500.7
     - 1.26
     - 1566
     - 0.251
   * - hg
     - 200
     - 1001
     - 1.19
     - 1484
     - 0.119
   * - lg
     - 16
     - 9.665
     - 0.318
     - 3281
     - 3.29
   * - lg
     - 40
     - 24.18
     - 0.308
     - 3178
     - 1.27
   * - lg
     - 80
     - 48.4
     - 0.353
     - 3642
     - 0.729
   * - lg
     - 160
     - 96.79
     - 0.326
     - 3365
     - 0.337
   * - lg
     - 400
     - 242
     - 0.36
     - 3710
     - 0.149
   * - lg
     - 800
     - 483.9
     - 0.311
     - 3214
     - 0.0644
   * - lg
     - 1600
     - 967.9
     - 0.315
     - 3250
     - 0.0325

The high-gain INL with noise, 0.35% of range, is that of 1.2 mV rms of noise
against 1 V of range over 100 draws, since the model is linear. The rms in electrons
stays near the fitted ENC (1538 e in high gain, 3401 e in low gain) at every charge,
because the model's noise does not depend on the charge, and 200 hits set it to
about 5%. The target took 748 s.

Model at the five corners
-------------------------

The ``model`` bench fits the model at its corner and compares it with the
transistors there. These figures are from the ``model`` bench of the sign-off on
commit cd66ae6 (``signoff run signoff/ishape.toml -j 6``), with the extracted csa
and the other cells as schematics. Every row of the bench was met at
every corner. Each cell gives the model's held amplitude, then the transistors', in
mV.

.. list-table::
   :header-rows: 1

   * - point
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - 20 fC, high gain, at the peak
     - 100.16, 100.05
     - 96.856, 96.732
     - 92.048, 92.032
     - 108.82, 108.71
     - 93.072, 93.018
   * - 2 fC, high gain, at the peak
     - 10.016, 10.004
     - 9.6856, 9.67
     - 9.2048, 9.203
     - 10.882, 10.87
     - 9.3072, 9.301
   * - 20 fC, high gain, 3 ns after the peak
     - 96.791, 96.555
     - 94.411, 94.216
     - 89.816, 89.867
     - 103.61, 103.3
     - 90.892, 90.848
   * - 20 fC, high gain, 6 ns after the peak
     - 89.584, 89.219
     - 89.013, 88.77
     - 85.08, 85.156
     - 92.586, 92.001
     - 86.089, 86.034
   * - 1600 fC, low gain, at the peak
     - 968.1, 967.96
     - 957.23, 957.66
     - 920.41, 921.91
     - 1027.7, 1024.1
     - 907.83, 908.76
   * - 400 fC, high gain, at the peak of 20 fC
     - 1472.9, 1484.2
     - 1299.5, 1291.5
     - 1212.5, 1211
     - 1603.7, 1598.1
     - 1229.6, 1229.2
   * - 4000 fC, low gain, at the peak of 1600 fC
     - 1323.7, 1309.1
     - 1292.1, 1295.9
     - 1261.6, 1269.8
     - 1652.3, 1658.7
     - 1267.7, 1277.9
   * - 2000 fC, high gain, held 1 us after the hit
     - 2.8381, 2.841
     - 2.1578, 2.17
     - 3.5786, 3.6
     - 3.1468, 3.16
     - 3.6612, 3.68
   * - 16000 fC, low gain, held 1 us after the hit
     - 45.16, 45.065
     - 30.621, 30.569
     - 41.914, 41.85
     - 53.52, 53.377
     - 42.62, 42.536

The errors, in % for the held amplitudes and as a share of 10% of the transistors'
level or 1 mV, whichever is larger, for the two tails:

.. list-table::
   :header-rows: 1

   * - point
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - row
   * - 20 fC, high gain, at the peak
     - 0.1129
     - 0.1286
     - 0.01757
     - 0.1018
     - 0.0576
     - ``model_peak`` (tt)
   * - 2 fC, high gain, at the peak
     - 0.1199
     - 0.1617
     - 0.01974
     - 0.1083
     - 0.06621
     - ``model_small``
   * - 20 fC, high gain, 3 ns after the peak
     - 0.2439
     - 0.2069
     - 0.05682
     - 0.294
     - 0.04834
     - ``model_late``
   * - 20 fC, high gain, 6 ns after the peak
     - 0.4095
     - 0.2737
     - 0.08889
     - 0.6362
     - 0.06437
     - none
   * - 1600 fC, low gain, at the peak
     - 0.01535
     - 0.04453
     - 0.1636
     - 0.3487
     - 0.1018
     - ``model_full_scale``
   * - 400 fC, high gain, at the peak of 20 fC
     - 0.7573
     - 0.6158
     - 0.1233
     - 0.3502
     - 0.03628
     - ``model_clipped_high``
   * - 4000 fC, low gain, at the peak of 1600 fC
     - 1.113
     - 0.2943
     - 0.6442
     - 0.3814
     - 0.794
     - ``model_clipped_low``
   * - 2000 fC, high gain, held 1 us after the hit
     - 0.002863
     - 0.01217
     - 0.02137
     - 0.01318
     - 0.01877
     - ``model_tail_high``
   * - 16000 fC, low gain, held 1 us after the hit
     - 0.02109
     - 0.01693
     - 0.01534
     - 0.0268
     - 0.01985
     - ``model_tail_low``

The charge that each point injected on the transistors, in fC, set by up to three
tries of its step:

.. list-table::
   :header-rows: 1

   * - point
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - 2 fC
     - 2.00002
     - 2
     - 2.00001
     - 2.00002
     - 2.00001
   * - 1600 fC
     - 1601.04
     - 1600.46
     - 1601.44
     - 1597.58
     - 1601.57
   * - 400 fC
     - 400.779
     - 401.107
     - 401.009
     - 400.313
     - 401.052
   * - 4000 fC
     - 3994.05
     - 3999.92
     - 3992.92
     - 3995.33
     - 3993.69
   * - 2000 fC
     - 2000.09
     - 2000.21
     - 2000.16
     - 2000.56
     - 2000.09
   * - 16000 fC
     - 15999.9
     - 16013.5
     - 15999.7
     - 15999.8
     - 16002.9

On commit ff4a68a, before the tail was taken beyond full scale, the bench took
240, 255, 225, 219 and 218 s at tt, ss_cold, ss_hot, ff_cold and ff_hot, two
corners at a time on one thread each, and 11 min 28 s for the five, and its rows
differed from these by 0.004 points at most. The same run on commit eb382fb, before
the shaper's R2 was changed, met every row as well, with at most 0.91% over full
scale and 0.028 for a tail.

ENC against detector capacitance
--------------------------------

``make enc-cdet`` runs the ``noise`` bench at detector capacitances of 0, 5, 10,
15, 22, 33, 42 and 52 pF, in high gain at the five corners with ``signoff sim
signoff/ishape.toml noise --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at
cdet=0,5p,10p,15p,22p,33p,42p,52p -j 2 --out build/enc_cdet``, in high gain at ff,
3.6 V, 85 C with bcs passives, the condition of the row ``enc_fast_hot``, with
``signoff sim signoff/ishape.toml noise --corner ff_cold --at temp=85 --at
cdet=... -j 2 --out build/enc_cdet_hot``, and in low gain at tt with the same sweep
on ``verify/enc_low_gain.toml``. That configuration runs the unchanged bench at a
corner of its own, ``tt_low_gain`` (tt, 3.3 V, 27 C), whose parameters set
``range`` to 1 and ``qfc`` to 160, so the peak per electron is taken from 160 fC in
low gain. Its single row ``enc_low_gain`` is a stretch row with no limit, which
prints the figure and judges nothing.

Each ENC is the output noise of ``.noise`` over the tracked peak per electron of the
same run, so it also carries the loss of signal with capacitance. For 20 fC in high
gain at tt the tracked peak is 128.1 mV at 0 pF, 100.2 mV at 33 pF and 88.4 mV at
52 pF. The slope is that of the least-squares line over the eight capacitances,
fitted as in the linearity measurement. The last line gives the capacitance at
which each column first reaches 2000 e, interpolated linearly between the two
capacitances around it, or the end of the sweep that it stays on the near side of.

The high-gain runs exit with a failure because the rows ``enc``, ``enc_stretch``
and ``enc_fast_hot``, whose limits hold at 33 pF, are judged at every capacitance.
The target therefore takes the figures from ``spec/values.csv`` of each run and
fails only when a capacitance has no figure in a column. The row ``enc_fast_hot``
also makes the run at the five corners repeat every point at 85 C, and those runs
are not tabulated. The column at 85 C is the row ``enc_fast_hot`` of its own run.

Made by ``make enc-cdet`` on the netlists of commit d1b010b.

.. list-table::
   :header-rows: 1

   * - cdet (pF)
     - ``tt``
     - ``ss_cold``
     - ``ss_hot``
     - ``ff_cold``
     - ``ff_hot``
     - ``ff_cold temp=85.0``
     - ``tt_low_gain``
   * - 0
     - 702.3
     - 629.2
     - 776.4
     - 646.2
     - 782.8
     - 804.4
     - 2497
   * - 5
     - 802.2
     - 706.2
     - 877.4
     - 747.6
     - 881.8
     - 936.7
     - 2617
   * - 10
     - 920.7
     - 799.2
     - 998.5
     - 866.2
     - 999.9
     - 1090
     - 2745
   * - 15
     - 1050
     - 902
     - 1132
     - 993.8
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
     - 26.71
     - 21.72
     - 27.84
     - 26.13
     - 27.22
     - 33.46
     - 29.21
   * - 2000 e reached at (pF)
     - 49.4
     - above 52
     - 45.1
     - above 52
     - 45.8
     - 36.7
     - at 0 or below

At tt the ENC rises by 26.7 e/pF in high gain, from 702 e at 0 pF to 2071 e at
52 pF, and by 29.2 e/pF in low gain, from 2497 e to 4006 e. The slopes at the other
corners lie within 21.7 to 27.8 e/pF, and at ff, 3.6 V, 85 C with bcs passives the
slope is 33.5 e/pF. The limit of 2000 e applies at 33 pF in high gain and is met
there in every column (1872 e at most, at 85 C). The ENC reaches 2000 e at 36.7 pF
at ff, 3.6 V, 85 C, at 45.1 pF at ss_hot, 45.8 pF at ff_hot and 49.4 pF at tt, and
not by 52 pF at ss_cold and ff_cold. In low gain, which has no limit, the ENC at
33 pF is 3414 e, 2.2 times that of high gain. The low-gain column's last line reads
``at 0 or below`` because it lies above 2000 e from the first point.

.. image:: enc_cdet.png
   :alt: ENC against detector capacitance at the five corners, at ff, 3.6 V, 85 C and in low gain at tt

The plot is drawn by ``make plots`` from the record's data, after it has run ``make
enc-cdet`` itself (on the netlists of commit d1b010b, 233 s with the other plots).
The record is left in ``build/enc_cdet/record.rst`` with the plot's
data in ``build/enc_cdet/enc.dat``, both written by ``verify/record.tcl``, whose
tests are in ``tests/record.test``.

Noise shares
------------

``make noise-shares`` runs the ``noise`` bench at tt and ss_hot on the extracted
csa (``signoff sim signoff/ishape.toml noise --corner tt,ss_hot -j 2``) and on its
schematic (the same with ``--schematic``). After each run ``measure/noise_shares.tcl``
sums the powers of each device's noise components, checks that they add up to
``onoise_total`` within 1%, and prints the largest shares in ``post.log``.
``verify/record.tcl`` tabulates the ENC of each run and its eight largest shares.
In the extracted netlist the input device is ``x0``, the CSA's sink degeneration R2
is ``x363`` and its load degeneration R4 is ``x413``, which are ``xm1``, ``xr2``
and ``xr4`` of the schematic. R1, Rf1 and R2 of the shaper are ``xr1``, ``xrf1`` and
``xr2`` of ``xrc``, and ``xm1`` and ``xm2`` of ``xa1`` are A1's input pair. The
rows ``enc_fast_hot`` and ``enc_stretch`` make the same runs repeat at 85 C, and
those runs are not tabulated.

Made by ``make noise-shares`` on the netlists of commit d1b010b.

.. list-table::
   :header-rows: 1

   * - run
     - ENC (e rms)
     - device
     - share (%)
   * - tt, extracted
     - 1544
     - ``xchannel.xcore.xcsa.x0``
     - 66.11
   * -
     -
     - ``xchannel.xcore.xcsa.x363``
     - 5.86
   * -
     -
     - ``xchannel.xcore.xshaper.xrc.xr1``
     - 3.63
   * -
     -
     - ``xchannel.xcore.xshaper.xa1.xm1``
     - 3.58
   * -
     -
     - ``xchannel.xcore.xshaper.xrc.xrf1``
     - 2.87
   * -
     -
     - ``xchannel.xcore.xcsa.x413``
     - 2.74
   * -
     -
     - ``xchannel.xcore.xshaper.xa1.xm2``
     - 1.89
   * -
     -
     - ``xchannel.xcore.xshaper.xrc.xr2``
     - 1.21
   * - tt, schematic
     - 1506
     - ``xchannel.xcore.xcsa.xm1``
     - 67.73
   * -
     -
     - ``xchannel.xcore.xcsa.xr2``
     - 6.05
   * -
     -
     - ``xchannel.xcore.xshaper.xrc.xr1``
     - 3.74
   * -
     -
     - ``xchannel.xcore.xshaper.xa1.xm1``
     - 3.64
   * -
     -
     - ``xchannel.xcore.xshaper.xrc.xrf1``
     - 2.89
   * -
     -
     - ``xchannel.xcore.xcsa.xr4``
     - 2.69
   * -
     -
     - ``xchannel.xcore.xshaper.xa1.xm2``
     - 1.94
   * -
     -
     - ``xchannel.xcore.xshaper.xrc.xr2``
     - 1.21
   * - ss_hot, extracted
     - 1648
     - ``xchannel.xcore.xcsa.x0``
     - 65.07
   * -
     -
     - ``xchannel.xcore.xcsa.x363``
     - 5.79
   * -
     -
     - ``xchannel.xcore.xshaper.xrc.xr1``
     - 4.03
   * -
     -
     - ``xchannel.xcore.xshaper.xa1.xm1``
     - 3.63
   * -
     -
     - ``xchannel.xcore.xshaper.xrc.xrf1``
     - 3.13
   * -
     -
     - ``xchannel.xcore.xcsa.x413``
     - 2.68
   * -
     -
     - ``xchannel.xcore.xshaper.xa1.xm2``
     - 2.12
   * -
     -
     - ``xchannel.xcore.xshaper.xrc.xr2``
     - 1.30
   * - ss_hot, schematic
     - 1609
     - ``xchannel.xcore.xcsa.xm1``
     - 66.47
   * -
     -
     - ``xchannel.xcore.xcsa.xr2``
     - 5.95
   * -
     -
     - ``xchannel.xcore.xshaper.xrc.xr1``
     - 4.15
   * -
     -
     - ``xchannel.xcore.xshaper.xa1.xm1``
     - 3.69
   * -
     -
     - ``xchannel.xcore.xshaper.xrc.xrf1``
     - 3.15
   * -
     -
     - ``xchannel.xcore.xcsa.xr4``
     - 2.63
   * -
     -
     - ``xchannel.xcore.xshaper.xa1.xm2``
     - 2.16
   * -
     -
     - ``xchannel.xcore.xshaper.xrc.xr2``
     - 1.30

The extracted ENC is 2.5% above the schematic's at tt (1544 against 1506 e) and
2.4% at ss_hot (1648 against 1609 e). The shares are alike on both netlists, within
1.7 points of the schematic's, with the input device at 65 to 68% of the noise
power, the CSA's R2 next at about 6% and A1's input pair at 5.5 to 5.9% for its two
devices together. The target took 14 s.

Output clamp
------------

``make clamp`` lists, in the netlists of the op-amp and of the buffer, every device
whose drain and source are the cell's inverting input ``inn`` and its output
``out``, and prints ``none`` for a cell without one.

Made by ``make clamp`` on the netlists of commit d1b010b.

.. list-table::
   :header-rows: 1

   * - cell
     - clamp
     - model
     - drain, gate, source
     - size
   * - opamp
     - XM8
     - sg13_hv_nmos
     - inn, iref, out
     - w=53.3u l=0.6u
   * - buffer
     - none
     -
     -
     -

Only the op-amp cell, which is A1 and A2, has the clamp M8, and the buffer A3 has
none. The lowest output of A1 in each overload (``a1_low_hg_v`` and
``a1_low_lg_v``, section Characterisation) is 1.453 V in high gain and 1.391 V in
low gain, so A1's output stays above 1.45 V in high gain only.

Area
----

Only the CSA is drawn. ``make area`` takes its area from ``signoff run
signoff/csa.toml --only lvs,pex,goals`` and estimates every other cell as the sum
of its device areas from the kit's instance parameters, times the ratio of the drawn
CSA's area to its own device area (17,781 / 5693 = 3.12). The factor comes from a
cell that is mostly transistors, while the other cells are mostly MIM capacitors
(88% of their device area), so the estimate likely overstates them, csa_bias most.
Wiring between the blocks is not included. The same run reports 1786 fF of wiring
capacitance in the drawn csa.

Made by ``make area`` on the netlists of commit d1b010b.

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

.. |VGS| replace:: \|VGS\|
