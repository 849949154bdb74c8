Verification
============

The channel is signed off at the five corners of ``signoff/ishape.limits.toml`` by
``make check``. Two records are kept beside it and are made outside CI: runs at the
crossings of the supply, temperature, device and passive ranges that those five
corners miss (``make crossings``), and fixed-seed mismatch runs at the corners
(``make mismatch``). Every figure here is from the schematic netlists, simulated in
ngspice through ``signoff sim``. Neither target is a sign-off, and neither changes
what ``make check`` judges.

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
At the five corners (``signoff sim signoff/ishape.toml stability`` at each, commit
86bac2c) that condition gave the least margin of the first integrator, within
0.05 degree of the least for the second integrator and the buffer, and within
1 degree of the least for the CSA, whose least is at 0 pF in high gain.

Made by ``make crossings`` on the schematic netlists of commit 86bac2c.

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
     - 108.7
     - 108.9
     - 105.4
     - 105.6
     - 97.74
     - 92.92
     - 107.4
     - 101.6
     - 101
   * - ``peaking_high``
     - ns
     - 18 to 35
     - 21.6
     - 21.4
     - 23.8
     - 23.4
     - 27.4
     - 29.2
     - 22.4
     - 24.6
     - 24.6
   * - ``peaking_low``
     - ns
     - 18 to 35
     - 21.91
     - 21.71
     - 23.52
     - 23.13
     - 27.72
     - 30.12
     - 22.33
     - 25.31
     - 25.31
   * - ``peaking_match``
     - %
     - 10 at most
     - 1.453
     - 1.449
     - 1.189
     - 1.143
     - 1.163
     - 3.159
     - 0.3136
     - 2.866
     - 2.873
   * - ``pm_csa``
     - deg
     - 55 at least
     - 79.31
     - 79.57
     - 83.22
     - 83.4
     - 79.81
     - 77.23
     - 81.21
     - 78.46
     - 77.51
   * - ``pm_integrator1``
     - deg
     - 55 at least
     - 61.12
     - 62.8
     - 61.35
     - 62.59
     - 64.72
     - 70.66
     - 62.44
     - 65.96
     - 66.81
   * - ``pm_integrator2``
     - deg
     - 55 at least
     - 71.54
     - 70.22
     - 68.8
     - 68.29
     - 73.07
     - 77.95
     - 69.81
     - 75.34
     - 75.88
   * - ``pm_buffer``
     - deg
     - 55 at least
     - 66.29
     - 65.89
     - 62.47
     - 62.52
     - 70.19
     - 76.98
     - 64.68
     - 71.92
     - 72.04
   * - ``enc``
     - e rms
     - 2000 at most
     - 1543
     - 1544
     - 1942
     - 1940
     - 1817
     - 1520
     - 1719
     - 1432
     - 1440

Every row was met at every crossing. The least margins are the ENC at
``ff_bcs_hot_3v0`` (1942 e against 2000 e), the first integrator's margin at
``ss_bcs_cold_3v0`` (61.1 degrees against 55) and the buffer's margin at
``ff_bcs_hot_3v0`` (62.5 degrees). The ENC at ff, 85 C with bcs passives is 1942 e at
3.0 V and 1940 e at 3.6 V, so the low end of the supply comes as close to the limit
as the condition of ``enc_fast_hot``. The held amplitude is lowest at ``tt_wcs``
(92.9 mV), where the larger Cf of wcs capacitance lowers the gain, and highest with
bcs passives (108.9 mV at ``ss_bcs_cold_3v6``).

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
the five corners (109.9 mV against 115 mV, where ss_hot gives 91.0 mV against 85 mV),
and because its strobe slope is the steepest there (-0.44 %/ns), so a shift of the
peak with mismatch costs the most amplitude. The peaking times are run at ss_hot,
where both ranges peak latest (31.4 and 32.3 ns against 35 ns). The low-gain figure
there is the least margin of any peaking row at the five corners (``signoff sim
signoff/ishape.toml channel`` and ``pulse`` at the five corners, commit 86bac2c).

The row ``baseline_sigma`` judges the spread of ``baseline_mv`` at each of the five
corners. ``channel`` and ``pulse`` have no row with samples, so their samples are
recorded and not judged, while their nominal rows are judged at the same corners.
Sigma is taken over N - 1.

Made by ``make mismatch`` on the schematic netlists of commit 86bac2c.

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
     - 1759
     - 9.794
     - 1738
     - 1776
   * - ``baseline_mv``
     - ss_cold
     - 30
     - 1562
     - 8.352
     - 1545
     - 1576
   * - ``baseline_mv``
     - ss_hot
     - 30
     - 1594
     - 7.361
     - 1580
     - 1607
   * - ``baseline_mv``
     - ff_cold
     - 30
     - 1937
     - 12.22
     - 1909
     - 1959
   * - ``baseline_mv``
     - ff_hot
     - 30
     - 1608
     - 11.08
     - 1583
     - 1628
   * - ``held_mv``
     - tt
     - 10
     - 99.5
     - 0.4221
     - 99.04
     - 100.4
   * - ``held_mv``
     - ff_cold
     - 10
     - 109.6
     - 0.4724
     - 109.1
     - 110.7
   * - ``peaking_hg_ns``
     - tt
     - 10
     - 25.62
     - 0.1135
     - 25.4
     - 25.8
   * - ``peaking_hg_ns``
     - ss_hot
     - 10
     - 31.44
     - 0.1265
     - 31.2
     - 31.6
   * - ``peaking_lg_ns``
     - tt
     - 10
     - 26.11
     - 0.1482
     - 25.93
     - 26.33
   * - ``peaking_lg_ns``
     - ss_hot
     - 10
     - 32.23
     - 0.1574
     - 32.07
     - 32.47

The baseline sigma is 12.2 mV at most (ff_cold), against 40 mV. Every held
amplitude sample lies within 85 to 115 mV, and every peaking sample within 18 to
35 ns. The peaking times move on the 0.2 ns grid of the ``pulse`` bench's time step
(the high-gain samples at tt take only 25.4, 25.6 and 25.8 ns), so their sigma says
only that mismatch moves the peak by about one step or less.

Planted faults
--------------

Each fault is a patch under ``tests/faults/`` that ``signoff run signoff/ishape.toml
--only faults`` applies to a copy of the project before it rebuilds the netlists with
``make netlists`` and simulates the named row.

.. list-table::
   :header-rows: 1

   * - fault
     - cell
     - slip
     - row
     - clean
     - with the fault
   * - ``hold_switch_phase``
     - ``track_hold``
     - The gates of the NMOS hold switch M1 and its dummy M3 are swapped, so the
       NMOS half conducts in hold and the held voltage follows the shaper back to
       its baseline.
     - ``function_typical``
     - 99.83 mV
     - 0.023 mV

The clean figure is from ``signoff sim signoff/ishape.toml channel`` at tt and the
faulted one from the faults check, both at commit 86bac2c. The tracked amplitude
with the fault is 98.9 mV (99.3 mV clean), because the PMOS half still tracks, so
the slip shows only in hold.

Records
-------

Both targets print their table with the line that names the command and the commit,
and leave it in ``build/crossings/record.rst`` and ``build/mismatch/record.rst``. The
tables above are those files. The commit line says so when ``xschem/``, ``spice/``
or ``bench/`` differ from the commit. ``verify/record.tcl`` formats them, the
crossings from the row lines that ``signoff sim`` prints and the mismatch from the
figure that ngspice prints in each sample's ``run.log``. It fails on a missing or
unreadable input, and a crossing with no figure is written as such and fails the
target. Its tests are in ``tests/record.test``.
