Design notes
============

These notes keep what went wrong while the channel was built, why, and what was
changed. Figures are from the schematic netlists, except in the section on the
layout of the CSA, where each figure names its netlist. A figure marked *sign-off run*
comes from ``signoff run signoff/ishape.toml`` on the netlists of the same commit,
and one marked *bench at a corner* from ``signoff sim signoff/ishape.toml BENCH
--corner CORNER``. Figures marked *hand run* come from the same bench decks run by
ngspice on a copy of the netlist with the one change named, outside the sign-off.
Figures marked *block run* come from a testbench of that cell alone, with the loads
of its neighbours, run when the cell was first built and not kept in the project.

First cut of the channel
------------------------

The channel follows the plan: a folded-cascode CSA, a pole-zero differentiator
into two active-RC integrators, a complementary hold switch onto Ch and a buffer
for 2 pF. The first netlist of every block together worked at tt at once, with the
loops stable and the held amplitude for 20 fC at 117.5 mV (bench ``channel`` at
tt). The shaper was then resized for noise, and the gain was set last.

Departures from the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 25 25 50

   * - item
     - plan
     - built, and why
   * - CSA input device
     - one device, 1.3 mA, L 0.4 to 0.5 um, 6 to 11 pF
     - 125 instances of 5 fingers (5000 um), L 0.4 um, 1.8 mA, about 4.5 pF. The
       kit's model puts one gate contact and one bulk network on each instance, so
       875 fingers in one instance tripled the simulated noise of the device
       (block run). The current rose to the plan's 1.8 mA because the ``noise``
       bench showed the need (see below), and the width is the ENC minimum over
       4000 to 8000 um (hand runs of ``noise`` at ff, 85 C).
   * - Cf and Rf
     - 2 pF of cap_cmim, 1 to 2 MΩ of rhigh
     - 1.6 pF and 1.25 MΩ. The smaller Cf lowers the weight of every noise source
       after the CSA. At ss_cold 1600 fC takes the CSA output from 2.25 V to about
       1.38 V, which leaves the cascode about 0.35 V over the folding node (hand run
       of ``pulse``), and the low-gain INL there is 0.14% (sign-off run).
   * - CSA output load
     - about 2 pF
     - 0.5 pF. A stability run of the ``csa`` alone (with Cf of 2 pF) gave 78
       degrees at cdet = 0 without any load and 88 degrees with 2 pF, so the
       folding node's pole is not near crossover, and 2 pF cost 5 ns of CSA rise
       time. The channel's ``pm_csa`` is 73.3 degrees or more (sign-off run).
   * - CSA cascode current
     - 0.3 to 0.6 mA
     - 0.3 mA, so that the load's degeneration gets 0.3 V of its small headroom
   * - buffer input
     - PMOS pair
     - complementary pairs into a folded cascode, because a PMOS pair does not reach
       2.2 V at 3.0 V
   * - hold switch dummies
     - half size
     - NMOS dummy half of the switch, PMOS dummy 0.55 of it. Exactly half left the
       PMOS charge 13% under-compensated (+2.2 to +2.7 mV at high input, block
       run).
   * - time constants
     - near 8 ns each
     - τd near 11 ns, τ1 and τ2 near 6 ns, set from the loaded chain for 25.2 ns at
       tt (sign-off run)

Design failures
---------------

Gate and bulk resistance of the input device
   Cause: one instance of 875 fingers has a single gate contact and bulk network in
   the model. Its gate resistance gave 38% of the channel noise of the device
   (block run).
   Fix: the device is many instances of few fingers (``m``). It is no matched pair,
   so the shared mismatch draw of ``m`` does no harm.

CSA operating point with 500 kΩ gate filters
   Cause: an ideal current into ``iref`` with 500 kΩ filter resistors let the node
   run away and ngspice returned a wrong operating point without a warning. Fix:
   200 kΩ with larger filter capacitors, and ``iref`` is always fed by the PMOS
   mirror of ``bias``, whose compliance bounds the node.

Op-amp input pair too weak
   Cause: 1200 um of HV PMOS gave 3.8 mS at ss_hot, under the 4 mS that A1 needs.
   Fix: 1600 um, 4.07 mS at ss_hot (block runs).

Op-amp offset
   Cause: the output NMOS ran at a lower current density than the mirror, for
   -2.4 mV of systematic offset. Fix: a 60 um mirror, -1.1 to -1.6 mV (block
   runs).

Bias noise through the op-amp tail and output source
   Cause: the op-amps' PMOS gate line carried the noise of their mirrors and of
   ``bias`` to the tail and the output source, about 7% of the channel's noise
   (``noise`` at tt, bench at a corner).
   Fix: 100 kΩ of rppd and 5 pF of cap_cmim on that line.

Hold pedestal
   Cause: the pass gate that matches the NMOS phase was 50 to 115 ps early, and an
   exactly half-size PMOS dummy under-compensated (block runs). Fix: a smaller pass
   gate (skew
   within ±35 ps), a PMOS dummy of 0.55, Ch of 1.5 pF. In a run of ``track_hold``
   alone the spread of the pedestal over 0.6 to 2.2 V is 1.1 mV at tt and 2.5 mV at
   ff_cold, over the 2 mV budget at ff_cold, yet the high-gain INL of the held
   output there is 0.15% (sign-off run).

Held amplitude 17% high
   Cause: the first shaper was sized from an ideal chain, and gave 117.5 mV
   (``channel`` at tt, bench at a corner). Fix: gains set from the loaded chain,
   last by Rf2.

Peaking of the two ranges 12% apart
   Cause: raising Rf1 for noise raised A1's noise gain in high gain to 16, so its
   closed-loop pole slowed high gain by 3 to 4 ns (the plan's finding R7, made
   worse), for 10 to 13.5% over the corners (sign-off run). Fix: Rf1 back to a
   stage gain near 7, and Cx trimmed. The ranges now agree within 4% (sign-off
   run).

High-gain INL of 1.3% at ss_hot
   Cause (sign-off run, then hand runs of ``pulse`` at ss_hot that showed A1's
   output compressing by 3.7% at 200 fC while the CSA stayed linear): the smaller
   Cf raised A1's swing by a quarter, and A1's input pair, in
   weak inversion for gm, compresses once its loop gain falls in the shaper's band.
   Fix: Rf1 from 31 to 24.6 kΩ and Rf2 up to keep the gain. The INL is 0.20%
   (sign-off run).

Linearity sweep beyond full scale
   Cause: the steps were sized for a nominal 1 pF injection capacitor, which is 10%
   larger with wcs capacitance, so 219 fC was injected and the last point clipped
   (sign-off run).
   Fix: the ``linearity`` bench measures the injection capacitor in its first track
   run and scales every step to it.

Loop phase 360 degrees off
   Cause: ngspice's continuous phase of A1's loop gain reached +250 degrees at the
   crossover (``stability`` at tt, bench at a corner). Fix: the ``stability`` bench folds the phase into (-360, 0] degrees
   before taking the margin.

Time step too small at the end of a transient
   Cause: ngspice stopped with a time step of 2.5e-22 s exactly at a stop time that
   was a whole multiple of the largest step. Fix: the benches stop at odd times
   (263 ns, 657 ns, 1153 ns).

Low-gain margin of A1 at ss_cold
   Cause: with Ci1 and Cx near 2.9 pF the feedback factor stays high up to A1's
   second pole, for 56 degrees at ss_cold (sign-off run). Fix: the op-amp's zero
   resistor from
   0.8 kΩ to 540 Ω, for 68.6 degrees there (sign-off run).

Low DC gain of the CSA
   Cause: the folding sink sat near triode, for 62 dB of loop gain at 1 kHz (block
   run). Raising the folding node would cost the swing at ss_cold. Fix: the load at
   L 2 um and the folding node kept near 1 V, for 66 dB.

Noise of the CSA's bias lines
   Cause: the cascode gate with 2 pF gave about 7% of the output noise, and the
   reference devices behind 80 kHz filters about 7% more (block runs). Fix: 10 pF on
   the cascode gate and 20 pF on each filter (40 kHz), each source under 0.5%.

Bias mirror headroom and matching
   Cause: with a 15 kΩ resistor the PMOS mirror of ``bias`` had only 0.21 V across
   it, and a 10u/2u NMOS mirror pair gave 1.6% sigma of error shared by all outputs
   (block runs). Fix: 20 kΩ (0.28 V), and the pair at 20u/4u (0.9% sigma).

Slow hold phase
   Cause: the first inverter of the hold driver (0.6u/1.5u) was overloaded. Fix:
   2u/5u, for edges of 88 to 209 ps on the switch gates (block runs).

Buffer cascode headroom
   Cause: at the ends of the input range a cascode of the buffer sat at its
   saturation voltage, and a wider bias diode starved the mirror at 0.6 V. Fix: the
   diode at 1.5 um (block runs).

Gain-bandwidth read as the unity-gain frequency
   Cause: with the zero resistor above 1/gm2 the open-loop gain flattens above
   1/(Rz·Cc) and crosses unity past 1 GHz, a false figure. Fix: the op-amps' GBW is
   taken as the gain times the frequency at 10 MHz.

ENC figure of the first noise run missing
   Cause: the ``noise`` bench kept its peak per electron in a vector of one element,
   which ngspice treats as a scalar, so indexing it stopped the run. A value kept
   in the current plot is also lost after ``reset``. Fix: every bench keeps its
   carried values in a vector of two or more elements made before the first
   analysis, which lives in the constant plot.

Open behaviour of the op-amps
   The buffer overshoots by 17 to 22% on rising steps of 0.5 to 1 V, because its
   class-A output device cuts off while slewing. It still settles to 0.1% within
   25 ns (block runs), and the held value is read 1 us after the hold edge, so it
   is left as it is. The ``opamp`` cell has only 18 to 34 degrees as a plain follower
   with 0.5 to 2 pF on its output (block runs). It is stable in both integrators,
   where its own input capacitance keeps the feedback factor under one, and it
   must not be reused as a follower.

ENC attempts
------------

The first channel gave 2676 e rms at tt (``noise`` at tt, bench at a corner),
against 2000 e at every corner, and after the first fixes the row
``enc_fast_hot`` (ff, 3.6 V, 85 C with bcs passives) missed at 2228 e (sign-off
run). The attempts are listed in order. The input device stayed the
largest single source (about 60% of the noise power at the end, sign-off run).
Every figure in the table is from the schematic netlists.

.. list-table::
   :header-rows: 1
   :widths: 5 55 20 20

   * - no.
     - change
     - figure
     - run
   * - 1
     - Rf1 raised 1.5 times and the second stage's gain lowered, so Rf1 and A1 weigh
       less
     - 2619 e at tt
     - ``noise``, hand run
   * - 2
     - τd raised from 6.5 to 9 ns with shorter integrators, then the CSA input
       device from 1.3 to 1.8 mA
     - 2524 e, then 2386 e at tt
     - ``noise``, hand run
   * - 3
     - R1 from 5 to 3.5 kΩ with a larger Cd, the op-amps' bias line filtered, all
       time constants scaled for 24 ns at tt
     - 1830 e at tt, 1977 e at ss_hot, 2228 e in ``enc_fast_hot``
     - sign-off run
   * - 4
     - input device as 175 instances of 5 fingers, R1 from 3.5 to 2.5 kΩ with Cd
       raised to keep τd
     - 2107 e in ``enc_fast_hot``
     - ``noise`` at ff_cold
   * - 5
     - input device at L 0.4 um, width swept from 4000 to 8000 um, 5000 um kept
     - 2037 e in ``enc_fast_hot``
     - ``noise``, hand runs at ff, 85 C
   * - 6
     - Cf from 2 to 1.6 pF with Rf at 1.25 MΩ and the second stage's gain lowered to
       match
     - 1920 e in ``enc_fast_hot``
     - ``noise``, hand run at ff, 85 C

With the later fixes for INL and margin the row read 1980 e. The sink's
degeneration was then raised from 0.58 to 0.7 V (its reference and cascode bias
resistors with it), which left the low-gain INL at ss_cold at 0.14% (hand run of
``linearity``). The sign-off run now gives 1727 e at ss_hot and 1958 e in
``enc_fast_hot``. That margin of 2% is thin, since extraction of the CSA will add
capacitance at the input. The next sources to attack are R1 and A1's input pair,
each near 7% of the noise power at ff, 85 C.

Layout of the CSA
-----------------

The ``csa`` is drawn by ``layout/csa.tcl`` (``make layout``) from the kit's Magic
generators, and ``doc/csa_layout.png`` is written from the built GDS by
``make picture``. From the bottom up, the folding sink is one row of 98 fingers in a
p-tap ring with its degeneration beside it. The input device above it is an array of
identical units, two rows of five, each of 20 fingers of 25 um, in one n-tap ring
with a tap strip between the rows to keep every P+ diffusion within the latch-up
distance of a tie. Its gates are strapped between every pair of units and its drains
run down to the sink on Metal3. The cascode sits on the sink's ring beside the input
device, with Cf (four units of 16.3 um) and CL above it on Metal5 and TopMetal1. Rf is
five series parts of 84.5 um across the top of the input device, and the load is one
row of 120 fingers at the top in its own n-tap ring, with its degeneration beside
it. Every port is labelled on metal in the top cell.

The configuration ``signoff/csa.toml`` judges the drawn cell alone. Its stability
bench ``bench/csa_stability.spice`` opens the CSA loop between ``fb`` and ``in`` and
loads the CSA with the shaper, at a detector capacitance of 0 and 33 pF, in both
ranges. In ``signoff/ishape.toml`` the csa has its layout key, so every bench of the
channel simulates its extracted netlist. The figures of the drawn cell are these.

.. list-table::
   :header-rows: 1
   :widths: 40 35 25

   * - figure
     - value
     - run
   * - area
     - 16,451 um²
     - sign-off run of ``signoff/csa.toml``
   * - wiring capacitance
     - 1700 fF in all, 547 fF of it on ``in`` and 705 fF on ``fold`` (the 172 fF
       between the two counted in both)
     - the same run
   * - DRC, LVS
     - no violation, match
     - the same run
   * - extracted devices
     - 320 sg13_hv_pmos, 118 sg13_hv_nmos, 5 rhigh, 2 rppd, 5 cap_cmim, one finger
       to each transistor
     - ``signoff extract signoff/csa.toml``
   * - CSA phase margin, least of the corners
     - 59.5 degrees high gain, 59.4 degrees low gain (ss_cold, cdet 0)
     - sign-off run of ``signoff/csa.toml``, extracted
   * - ENC at ff, 3.6 V, 85 C, bcs passives
     - 1863 e rms (1940 e rms on the schematic)
     - ``signoff sim signoff/ishape.toml noise --corner ff_cold --at temp=85``
   * - held amplitude for 20 fC at tt
     - 102.3 mV (99.8 mV on the schematic)
     - ``signoff sim signoff/ishape.toml channel --corner tt``
   * - time of those two runs
     - 18 s and 3 min 39 s (3 s and 29 s on the schematic)
     - the same runs, one ngspice thread each
   * - ``pm_csa`` of the channel at ss_cold
     - 62.2 degrees (73.3 degrees in the sign-off run on the schematic)
     - ``signoff sim signoff/ishape.toml stability --corner ss_cold``

Each finger of the extracted netlist is a device of its own, and the kit's model
gives each its own gate contact and bulk network, so the width of a finger trades
noise against simulation time. Hand runs of ``noise`` at ff_cold, 85 C, on a copy
of the schematic csa with the input device as single-finger devices in the
extracted form (``pre_layout=0``), gave 1832 e with 8 um fingers, 1844 e with
20 um, 1850 e with 25 um and 1874 e with 40 um. 25 um keeps the input device at 200
devices. The sink, cascode and load add 238 more, one a finger.

Of the wiring capacitance, ``in`` has 373 fF to ``vdd`` and 172 fF to ``fold``. The
extracted devices run with ``pre_layout=0``, which shortens the model's gate overlap
(by 24 nm in sg13_hv_pmos). The ENC and the margin at cdet = 0 both fell, as they
do for less capacitance at the input: the margin went from 77.3 to 62.4 degrees at
tt (``stability`` of ``signoff/csa.toml`` at tt, schematic and extracted). Hand runs
of that bench at tt with the wiring capacitance of one net taken out of the
extracted netlist gave 54.7 degrees without that of ``in``, 61.2 without ``fold``
and 61.8 without ``out``, so the margin is set at the input and not at the folded
node.

Magic writes rppd and rhigh without EXTBlock (111/0) and rhigh without nSD (7/0).
The script writes those shapes, each equal to the device's pSD, into a GDS cell of
its own and reads it back with ``gds readonly``, so that Magic copies it into the
output unchanged.

Failures met while the layout was drawn:

Sources shorted to drains
   Cause: Tcl's ``expr`` returns ``+40`` as 40, so the generator centred the source
   vias of the sink and the load instead of putting them at the bottom of each
   contact, and the source band touched them (first LVS run).
   Fix: the via coverage is set as a string.

Feedback node open
   Cause: the via stack from the last part of Rf stopped at Metal5, one TopVia1
   short of the top plate of Cf (LVS: ``fb`` lacks an rhigh end).
   Fix: the stack reaches TopMetal1. The slip is kept as the planted fault
   ``tests/faults/csa_feedback_via.patch``, which the lvs check of
   ``signoff/csa.toml`` catches.
