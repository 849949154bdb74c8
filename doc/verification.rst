Verification
============

The channel is signed off at the five corners of ``signoff/ishape.limits.toml`` by
``make check``. Four records are kept beside it and are made outside CI: runs at
the crossings of the supply, temperature, device and passive ranges that those five
corners miss (``make crossings``), fixed-seed mismatch runs at the corners
(``make mismatch``), runs with detector leakage (``make leakage``) and the ENC
against detector capacitance (``make enc-cdet``). Every
figure here is simulated in ngspice through ``signoff sim``, with the extracted csa
(its parallel fingers merged) and the other cells as schematics. None of these
targets is a sign-off, and none changes what ``make check`` judges.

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
At the five corners that condition gives the least margin of the first integrator
and is within 0.4 degree of the least for the second integrator and the buffer.
The CSA's least is at 0 pF in high gain, which the crossings do not run; at the
five corners it lies 0.8 to 2.2 degrees under the low-gain figure (sign-off run of
commit 9e8c3af).

Made by ``make crossings`` on the netlists of commit 9e8c3af.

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
     - 106.1
     - 106.3
     - 101.3
     - 101.6
     - 96.08
     - 94.34
     - 104.2
     - 101.8
     - 101.2
   * - ``peaking_high``
     - ns
     - 18 to 35
     - 21.2
     - 21
     - 23
     - 22.8
     - 26.8
     - 28.8
     - 21.8
     - 24.2
     - 24.4
   * - ``peaking_low``
     - ns
     - 18 to 35
     - 21.2
     - 20.8
     - 22.6
     - 22.2
     - 26.6
     - 28.6
     - 21.6
     - 24.2
     - 24.2
   * - ``peaking_match``
     - %
     - 10 at most
     - 0
     - 0.9524
     - 1.739
     - 2.632
     - 0.7463
     - 0.6944
     - 0.9174
     - 0
     - 0.8197
   * - ``pm_csa``
     - deg
     - 55 at least
     - 74.95
     - 75.29
     - 79.68
     - 79.93
     - 75.38
     - 71.55
     - 77.21
     - 72.83
     - 72.18
   * - ``pm_integrator1``
     - deg
     - 55 at least
     - 68.39
     - 69.6
     - 70.36
     - 71.42
     - 73.94
     - 74.58
     - 70.47
     - 70.54
     - 70.91
   * - ``pm_integrator2``
     - deg
     - 55 at least
     - 82.73
     - 82.12
     - 80.25
     - 80.14
     - 84.63
     - 90.25
     - 81.46
     - 87.19
     - 87.58
   * - ``pm_buffer``
     - deg
     - 55 at least
     - 72.49
     - 72.79
     - 68.64
     - 68.89
     - 74.27
     - 82.51
     - 71.08
     - 78.28
     - 79.19
   * - ``enc``
     - e rms
     - 2000 at most
     - 1382
     - 1384
     - 1729
     - 1729
     - 1623
     - 1352
     - 1536
     - 1276
     - 1286

Every row was met at every crossing. The least margins are the ENC at
``ff_bcs_hot_3v0`` and ``ff_bcs_hot_3v6`` (1729 e against 2000 e, the same at both
ends of the supply, as in the row ``enc_fast_hot``), the first integrator's margin
at ``ss_bcs_cold_3v0`` (68.4 degrees against 55) and the buffer's margin at
``ff_bcs_hot_3v0`` (68.6 degrees). The held amplitude is lowest at ``tt_wcs``
(94.3 mV), where the larger Cf of wcs capacitance lowers the gain, and highest at
``ss_bcs_cold_3v6`` (106.3 mV). Peaking stays within 20.8 to 28.8 ns, with the
ranges within 2.7% of each other.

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
     - tt, ff_cold
   * - ``pulse``
     - ``peaking_hg_ns``, ``peaking_lg_ns``
     - 10
     - tt, ss_hot

The held amplitude is run at ff_cold because there it comes nearest its limits at
the five corners (108.0 mV against 115 mV, where ss_hot gives 91.1 mV against
85 mV). The peaking times are run at ss_hot, where both ranges peak latest (31.0 and
30.8 ns against 35 ns), the least margin of any peaking row at the five corners
(sign-off run of commit 9e8c3af).

The row ``baseline_sigma`` judges the spread of ``baseline_mv`` at each of the five
corners. ``channel`` and ``pulse`` have no row with samples, so their samples are
recorded and not judged, while their nominal rows are judged at the same corners.
Sigma is taken over N - 1.

Made by ``make mismatch`` on the netlists of commit 9e8c3af.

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
     - 1769
     - 10.68
     - 1748
     - 1793
   * - ``baseline_mv``
     - ss_cold
     - 30
     - 1568
     - 9.166
     - 1550
     - 1589
   * - ``baseline_mv``
     - ss_hot
     - 30
     - 1603
     - 8.284
     - 1586
     - 1621
   * - ``baseline_mv``
     - ff_cold
     - 30
     - 1949
     - 13.15
     - 1924
     - 1979
   * - ``baseline_mv``
     - ff_hot
     - 30
     - 1618
     - 12
     - 1594
     - 1646
   * - ``held_mv``
     - tt
     - 10
     - 99.18
     - 0.3954
     - 98.51
     - 99.74
   * - ``held_mv``
     - ff_cold
     - 10
     - 108
     - 0.4216
     - 107.3
     - 108.6
   * - ``peaking_hg_ns``
     - tt
     - 10
     - 25.18
     - 0.1135
     - 25
     - 25.4
   * - ``peaking_hg_ns``
     - ss_hot
     - 10
     - 30.98
     - 0.1135
     - 30.8
     - 31.2
   * - ``peaking_lg_ns``
     - tt
     - 10
     - 24.9
     - 0.1054
     - 24.8
     - 25
   * - ``peaking_lg_ns``
     - ss_hot
     - 10
     - 30.76
     - 0.1265
     - 30.6
     - 31

The baseline sigma is 13.2 mV at most (ff_cold), against 40 mV. Every held
amplitude sample lies within 85 to 115 mV, and every peaking sample within 18 to
35 ns. The peaking times move on the 0.2 ns grid of the ``pulse`` bench's time step
(the high-gain samples at tt take only 25.0, 25.2 and 25.4 ns), so their sigma says
only that mismatch moves the peak by about one step or less.

Leakage
-------

A p-on-n pad's reverse current flows into ``in`` and through Rf to the CSA output,
so it moves the output down by Rf times the current, and a current drawn out of
``in`` moves it up towards the load's headroom. ``make leakage`` runs ``channel``
and ``linearity`` with a bench source ``ipad`` at the pad (positive into ``in``)
at tt, at ``ff_hot``, where the output sits closest to vdd, and at ``ss_cold``,
where the low-gain full scale comes nearest the bottom of the CSA's swing. The
values of 30, 100 and 300 nA each way come from ``make leakage`` and those of
200 nA from ``signoff sim signoff/ishape.toml channel --corner tt,ff_hot,ss_cold
--at ileak=-200n,200n`` and ``linearity --corner ff_hot,ss_cold --at
ileak=-200n,200n``, all on the netlists of commit d0dc003 with the extracted csa.
Compensation of the leakage is not built.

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
     - 91.35
     - 0.16
     - 51.78
     - 4.24
     - 74.13
     - 0.81
   * - -200 nA
     - 99.02
     - not run
     - 75.73
     - 0.66
     - 95.63
     - 0.12
   * - -100 nA
     - 99.18
     - 0.22
     - 91.89
     - 0.10
     - 95.73
     - 0.12
   * - -30 nA
     - 99.21
     - 0.16
     - 92.21
     - 0.07
     - 95.74
     - 0.07
   * - 0
     - 99.21
     - 0.17
     - 92.23
     - 0.14
     - 95.74
     - 0.12
   * - 30 nA
     - 99.21
     - 0.15
     - 92.25
     - 0.15
     - 95.75
     - 0.08
   * - 100 nA
     - 99.22
     - 0.16
     - 92.26
     - 0.15
     - 95.74
     - 0.10
   * - 200 nA
     - 99.21
     - not run
     - 92.26
     - 0.16
     - 95.73
     - 0.47
   * - 300 nA
     - 99.21
     - 0.16
     - 92.25
     - 0.16
     - 95.71
     - 2.41

Taking as tolerated a leakage that moves the held amplitude by 5% or less and
keeps the low-gain INL within 1%, the channel tolerates 100 nA drawn out of ``in``
at ``ff_hot`` (200 nA costs 17.9% of the amplitude there) and 200 nA at tt and
``ss_cold``. It tolerates 200 nA pushed into ``in`` at ``ss_cold``, where 300 nA
takes the low-gain INL to 2.41%, and 300 nA or more at tt and ``ff_hot``. Before
the CSA's load was moved into weak inversion, 15 nA drawn out already cost 5% at
ff, 3.0 V, 85 C. The high-gain INL stays under 0.4% wherever the amplitude holds,
and reads 1.14% at ``ff_hot`` with 200 nA drawn out.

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
     - 99.21 mV
     - 0.021 mV
   * - ``csa_feedback_via``
     - ``signoff/csa.toml``
     - In ``layout/csa.tcl`` the via stack from the last part of Rf stops at Metal5,
       one TopVia1 short of the top plate of Cf.
     - lvs
     - match
     - ``fb`` lacks an rhigh end
   * - ``shaper_ci2_decimal``
     - ``signoff/ishape.toml``
     - In ``shaper_rc`` the length of the second integrator capacitor Ci2 is typed
       193.7 um for 19.37 um, so Ci2 is ten times too large.
     - ``peaking_low``
     - 20.2 to 30.8 ns
     - 37.0 to 55.4 ns, outside at every corner

The figures of ``hold_switch_phase`` and ``csa_feedback_via`` are from the sign-off
run of commit 9e8c3af (``make check``), and those of ``shaper_ci2_decimal`` from
``signoff run signoff/ishape.toml`` on commit 665d3dc, whose circuits are those of
9e8c3af. With ``hold_switch_phase`` the tracked amplitude stays at 98.8 mV
(99.3 mV clean), because the PMOS half still tracks, so the slip shows only in hold.

``shaper_ci2_decimal`` is the fault that the model must see. It slows the second
integrator, and the model's fit follows it: in a run of the ``model`` bench at tt
on a copy of the project with the patch applied, the fitted peaking time went from
23.2 to 40.6 ns in high gain and from 23.1 to 43.5 ns in low gain, and the fitted
gain in high gain from 4.97 to 1.63 mV/fC. The model's held amplitude for 20 fC was
32.62 mV against 32.59 mV on the transistors, so ``model_peak`` stays met and the
pulse bench's ``peaking_low`` is the row that fails.

Records
-------

Both targets print their table with the line that names the command and the commit,
and leave it in ``build/crossings/record.rst`` and ``build/mismatch/record.rst``. The
tables above are those files. The commit line says so when ``xschem/``, ``spice/``
``bench/`` or ``layout/`` differ from the commit. ``verify/record.tcl`` formats them, the
crossings from the row lines that ``signoff sim`` prints and the mismatch from the
figure that ngspice prints in each sample's ``run.log``. It fails on a missing or
unreadable input, and a crossing with no figure is written as such and fails the
target. Its tests are in ``tests/record.test``.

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

Made by ``make model-records`` with the model fitted at tt on the netlists of commit dfa100b.

.. list-table::
   :header-rows: 1

   * - range
     - charges
     - gain (mV/fC)
     - INL (% of range)
   * - hg
     - 100
     - 4.961
     - 0.323
   * - lg
     - 100
     - 0.6072
     - 0.071

.. list-table::
   :header-rows: 1

   * - range
     - charge (fC)
     - mean (mV)
     - rms (mV)
     - rms (e)
     - rms (%)
   * - lg
     - 16
     - 9.702
     - 0.299
     - 3076
     - 3.08
   * - lg
     - 40
     - 24.27
     - 0.29
     - 2980
     - 1.19
   * - lg
     - 80
     - 48.58
     - 0.332
     - 3415
     - 0.684
   * - lg
     - 160
     - 97.15
     - 0.307
     - 3155
     - 0.316
   * - lg
     - 400
     - 242.9
     - 0.338
     - 3478
     - 0.139
   * - lg
     - 800
     - 485.7
     - 0.293
     - 3013
     - 0.0603
   * - lg
     - 1600
     - 971.5
     - 0.296
     - 3047
     - 0.0305
   * - hg
     - 2
     - 9.998
     - 1.14
     - 1419
     - 11.4
   * - hg
     - 5
     - 24.88
     - 1.15
     - 1443
     - 4.62
   * - hg
     - 10
     - 49.53
     - 1.09
     - 1369
     - 2.19
   * - hg
     - 20
     - 99.26
     - 1.23
     - 1551
     - 1.24
   * - hg
     - 50
     - 247.9
     - 1.19
     - 1503
     - 0.482
   * - hg
     - 100
     - 496.1
     - 1.16
     - 1453
     - 0.233
   * - hg
     - 200
     - 992
     - 1.09
     - 1377
     - 0.11

The high-gain INL with noise, 0.32% of range, is that of 1.1 mV rms of noise
against 1 V of range over 100 draws, since the model is linear. The rms in electrons
stays near the fitted ENC (1429 e in high gain, 3190 e in low gain) at every charge,
because the model's noise does not depend on the charge, and 200 hits set it to
about 5%.

ENC against detector capacitance
--------------------------------

``make enc-cdet`` runs the ``noise`` bench at detector capacitances of 0, 5, 10,
15, 22, 33, 42 and 52 pF, in high gain at the five corners with ``signoff sim
signoff/ishape.toml noise --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at
cdet=0,5p,10p,15p,22p,33p,42p,52p -j 2 --out build/enc_cdet``, and in low gain at
tt with the same sweep on ``verify/enc_low_gain.toml``. That configuration runs the
unchanged bench at a corner of its own, ``tt_low_gain`` (tt, 3.3 V, 27 C), whose
parameters set ``range`` to 1 and ``qfc`` to 160, so the peak per electron is taken
from 160 fC in low gain. Its single row ``enc_low_gain`` is a stretch row with no
limit, which prints the figure and judges nothing.

Each ENC is the output noise of ``.noise`` over the tracked peak per electron of the
same run, so it also carries the loss of signal with capacitance. For 20 fC in high
gain at tt the tracked peak is 127.1 mV at 0 pF, 99.3 mV at 33 pF and 87.5 mV at
52 pF. The slope is that of the least-squares line over the eight capacitances, fitted as in
the linearity measurement.

The high-gain run exits with a failure because the rows ``enc`` and
``enc_stretch``, whose limits hold at 33 pF, are judged at every capacitance and miss
at 42 and 52 pF. The target therefore takes the figures from ``spec/values.csv`` of
each run and fails only when a capacitance has no figure at a corner. The row
``enc_fast_hot`` makes the same run repeat every point at 85 C, and those runs are
not tabulated. At ff, 3.6 V, 85 C with bcs passives, the condition of that row, the
ENC is 1729 e at 33 pF and 2372 e at 52 pF.

Made by ``make enc-cdet`` on the netlists of commit ef8ee10.

.. list-table::
   :header-rows: 1

   * - cdet (pF)
     - ``tt``
     - ``ss_cold``
     - ``ss_hot``
     - ``ff_cold``
     - ``ff_hot``
     - ``tt_low_gain``
   * - 0
     - 612.9
     - 563
     - 689.9
     - 550.8
     - 690.7
     - 2325
   * - 5
     - 702.7
     - 631.4
     - 780.4
     - 642.5
     - 779.1
     - 2436
   * - 10
     - 816.1
     - 719.2
     - 896
     - 756.7
     - 891.6
     - 2558
   * - 15
     - 942.6
     - 819
     - 1026
     - 882.3
     - 1018
     - 2686
   * - 22
     - 1130
     - 969.5
     - 1221
     - 1066
     - 1209
     - 2874
   * - 33
     - 1433
     - 1217
     - 1539
     - 1361
     - 1519
     - 3195
   * - 42
     - 1682
     - 1422
     - 1800
     - 1601
     - 1775
     - 3463
   * - 52
     - 1955
     - 1649
     - 2089
     - 1865
     - 2058
     - 3766
   * - slope (e/pF)
     - 26.3
     - 21.3
     - 27.44
     - 25.73
     - 26.81
     - 27.91

At tt the ENC rises by 26.3 e/pF in high gain, from 613 e at 0 pF to 1955 e at
52 pF, and by 27.9 e/pF in low gain, from 2325 e to 3766 e. The slopes at the other
corners lie within 21.3 to 27.4 e/pF. The limit of 2000 e applies at 33 pF and is met there at every
corner, and at 52 pF it is exceeded at ``ss_hot`` (2089 e) and ``ff_hot`` (2058 e).
In low gain the ENC at 33 pF is 3195 e, 2.2 times that of high gain.

.. image:: enc_cdet.png
   :alt: ENC against detector capacitance at the five corners and in low gain at tt

The record is left in ``build/enc_cdet/record.rst`` with the plot's data in
``build/enc_cdet/enc.dat``, both written by ``verify/record.tcl``, whose tests are in
``tests/record.test``.
