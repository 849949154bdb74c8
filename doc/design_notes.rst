Design notes
============

These notes keep what went wrong while the channel was built, why, and what was
changed. Each note gives the figures of the runs made when the failure was met, and
later changes have moved many of them, so the figures of the present design are
those of the README and of the verification record. Figures are from the schematic
netlists up to the section on the drawn CSA, and from the extracted csa with the
rest schematic after it, where each figure names its netlist. A figure marked
*sign-off run* comes from ``signoff run signoff/ishape.toml`` on the netlists of its
time, and one marked *bench at a corner* from ``signoff sim signoff/ishape.toml BENCH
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
     - 200 single fingers of 25 um (5000 um), L 0.4 um, 1.8 mA, 4.7 pF of gate
       capacitance at tt (the channel's operating point on the schematic netlists of
       commit b007a49), in the schematic as in the layout. The kit's model puts one
       gate contact and one bulk network on each instance, so 875 fingers in one
       instance tripled the simulated noise of the device (block run). The current
       rose to the plan's 1.8 mA because the ``noise`` bench showed the need (see
       below), and the width is the ENC minimum over 4000 to 8000 um (hand runs of
       ``noise`` at ff, 85 C).
   * - Cf and Rf
     - 2 pF of cap_cmim, 1 to 2 MΩ of rhigh
     - 1.6 pF and 1.25 MΩ as drawn, which the kit models as 1.37 MΩ at 27 C and
       1.20 MΩ at 85 C (operating points of Rf alone, commit b007a49). The smaller
       Cf lowers the weight of every noise source after the CSA. At ss_cold 1600 fC
       takes the CSA output from 2.25 V to about 1.38 V, which leaves the cascode
       about 0.35 V over the folding node (hand run of ``pulse``), and the low-gain
       INL there is 0.14% (sign-off run).
   * - CSA output load
     - about 2 pF
     - 0.5 pF. A stability run of the ``csa`` alone (with Cf of 2 pF) gave 78
       degrees at cdet = 0 without any load and 88 degrees with 2 pF, so the
       folding node's pole is not near crossover, and 2 pF cost 5 ns of CSA rise
       time. The channel's ``pm_csa`` is 83.5 degrees or more (sign-off run of
       commit 491efe4, extracted csa with wire resistance).
   * - CSA cascode current
     - 0.3 to 0.6 mA
     - 0.15 mA, with the load in weak inversion. The load's noise is set by its
       1 kΩ degeneration, so half the current halves the drop and leaves the load
       0.34 V at ff, 3.0 V, 85 C (see the load's failure below). The CSA margin is
       82.3 degrees or more with the drawn csa alone (``signoff run
       signoff/csa.toml`` on commit 491efe4).
   * - R1 against the CSA output resistance
     - at least five times, near 5 to 6 kΩ
     - 1 kΩ, about equal to it, for noise (ENC attempts 10 to 12). Because R1 is
       no larger, whatever lowers the input device's transconductance lands in the
       gain and the peaking: each ohm in the device's source takes about 1% off the
       gain (see the gain's sensitivity under the layout of the CSA). The spread
       stays inside the rows with the supply path as drawn (0.04 Ω): high gain 4.55
       to 5.33 mV/fC and peaking 21.0 to 31.8 ns over the five corners, with R2 of
       the shaper re-centring the gain (sign-off run of commit 491efe4).
   * - op-amp current
     - 1.0 mA for each of A1 and A2
     - 1.3 mA each, 0.5 mA in the tail and 0.8 mA in the output stage, because A1
       must source the pole-zero current of a low-gain full scale into a 1 kΩ R1.
       A2 shares the cell. Power is 18.0 mW at tt (sign-off run).
   * - buffer input
     - PMOS pair
     - a PMOS pair into an NMOS mirror, as planned. The first cut had complementary
       pairs into a folded cascode for an input range to 2.2 V at 3.0 V, but the
       held signal does not rise above its baseline (1.56 to 1.61 V at 3.0 V,
       ``baseline`` at ss_cold, ss_hot and ff_hot) by more than 0.5 mV, even after
       ten times full scale in either range now that the op-amps are clamped
       (``overload`` at the five corners in the sign-off run of commit 491efe4, see
       the overload lobe below), and the PMOS
       pair follows within 1 mV up to 2.06 V at ss_cold (block run). See the
       buffer's failure below.
   * - hold switch dummies
     - half size
     - NMOS dummy half of the switch, PMOS dummy 0.55 of it. Exactly half left the
       PMOS charge 13% under-compensated (+2.2 to +2.7 mV at high input, block
       run).
   * - time constants
     - near 8 ns each
     - τd near 13 ns, τ1 and τ2 near 6.5 ns, set from the loaded chain for 25.8 ns
       at tt (sign-off run of commit 491efe4, extracted csa)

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
   Fix: 1600 um, 4.07 mS at ss_hot (block runs). The pair was later drawn at the
   rated 0.5 um with W/L kept, 2000 um (Op-amp devices above the gate rating).

Op-amp offset
   Cause: the output NMOS ran at a lower current density than the mirror, for
   -2.4 mV of systematic offset. Fix: a 60 um mirror, -1.1 to -1.6 mV (block
   runs).

Bias noise through the op-amp tail and output source
   Cause: the op-amps' PMOS gate line carried the noise of their mirrors and of
   ``bias`` to the tail and the output source, about 7% of the channel's noise
   (``noise`` at tt, bench at a corner).
   Fix: 97 kΩ of rppd and 5 pF of cap_cmim on that line (as the kit models them at
   tt, operating points of each device alone).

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
   Fix: Rf1 from 31 to 24.6 kΩ and Rf2 up to keep the gain. The INL is 0.09%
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
   diode at 1.5 um (block runs). That folded cascode was later replaced, see below.

Buffer slewing, pair handover and kickback onto Ch
   Cause (hand runs of the ``channel`` deck tracking 200 fC in high gain and 1600 fC
   in low gain at tt, and of the ``linearity`` deck at ff_cold with temp 85): the
   fastest falling edge of a full-scale pulse is about 0.09 V/ns. On a falling
   input the folded cascode could drive only the 100 uA of one top current source
   into 1.3 pF of Cc (77 V/us), so the buffer slewed, with out up to 146 mV above Ch
   at tt and 166 mV at ff, 85 C. The slewing ended near the bottom of the pulse,
   close to 0.8 V, where the NMOS pair's tail also left saturation, so the loop
   recovered on the PMOS pair alone while the cascode bias lines were still 70 to
   120 mV off. Against a linear model of the buffer's lag (two poles fitted to each
   run) the tracked out departed by 29 mV near 0.81 V in high gain and by 27 mV
   near 0.80 V in low gain. At ff, 85 C this recovery fell on the hold edge, and the
   gates of the input pairs (290 fF for each PMOS and 100 fF for each NMOS device)
   took charge from Ch as the pairs rebalanced. Relative to 0.4 fC, the hold and the
   buffer moved the held value by -2.7 mV at 130 fC, -2.9 mV at 170 fC and +0.5 mV
   at 200 fC, and the high-gain INL read 1.10%.
   Fix: a PMOS pair of 40u/0.5u (58 fF of gate each) with a 180 uA tail into an NMOS
   mirror, the class-A output stage kept, and Cc reduced to 0.8 pF. The slew rate is
   230 V/us in both directions, the pair's overdrive of 0.24 V keeps it linear at
   the tracking error of the fastest edge, and there is neither a handover nor a
   cascode bias line. The tracked out now stays within 3.2 mV (high gain) and
   2.0 mV (low gain) of the linear model, and the hold and the buffer move the held
   value by -0.2, -0.7 and -0.8 mV at 130, 170 and 200 fC (the same hand runs). The
   DC gain falls from 97 dB to 63 to 68 dB, for a follower error that varies by 0.3
   to 0.5 mV over the signal range at each corner (block runs).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 30

   * - figure
     - folded cascode
     - PMOS pair
     - run
   * - INL, high gain, ff_cold at 85 C
     - 1.10%
     - 0.82%
     - ``linearity`` at ff_cold with ``--at temp=85``
   * - INL, low gain, ff_cold at 85 C
     - 0.15%
     - 0.06%
     - the same
   * - INL, high gain and low gain, tt
     - 0.20%, 0.17%
     - 0.22%, 0.17%
     - ``linearity`` at tt
   * - held amplitude for 20 fC, tt
     - 99.83 mV
     - 99.48 mV
     - ``channel`` at tt
   * - held amplitude change with the strobe, tt
     - -0.25%/ns
     - -0.13%/ns
     - ``channel`` at tt
   * - ``pm_buffer``, least over the corners
     - 64.5 deg (ff_cold)
     - 73.0 deg (ff_cold)
     - ``stability`` at all five corners
   * - ``pm_buffer``, ff_cold at 85 C
     - not run
     - 68.7 deg
     - ``stability`` at ff_cold with ``--at temp=85``
   * - buffer crossover, tt
     - 140 MHz
     - 118 MHz
     - ``stability`` at tt
   * - power, tt
     - 16.15 mW
     - 15.68 mW
     - ``power`` at tt
   * - ENC, ff_cold at 85 C and ss_hot
     - 1940 e, 1722 e
     - 1937 e, 1721 e
     - ``noise`` at each corner

Every run in the table is a bench at a corner on the schematic netlists. The
figures of the folded cascode come from the same benches run before the change, or
on a copy with the earlier ``buffer`` cell. The remaining high-gain INL at ff, 85 C
is the shaper's own. With an ideal follower in place of the buffer and a fixed
300 Ω and 1.5 pF in place of the hold switch (a hand run of the ``linearity``
sequence on a copy), the A2 output at the hold instant alone reads 0.83%, with
residuals of -7.0 mV at 130 fC and +8.6 mV at 200 fC. A1's output peak bends in
step (+1.8 mV at 130 fC, -1.8 mV at 200 fC), while the CSA output stays within
0.2 mV of a line. With the op-amp's output stage at 0.8 mA and R1 at 1 kΩ (ENC
attempt 12) the row ``inl_high_fast_hot`` reads 0.52% (sign-off run, extracted
csa).

Stability bench on its own copy of the top level
   Cause: ``bench/stability.spice`` restated the top level and the shaper
   (``ishape_loops``, ``shaper_loops``) to open the loops, so a change to
   ``spice/ishape.spice`` did not reach the margins. Fix: ``spice/ishape_core.spice``
   holds every block of the channel with both ends of each loop as ports,
   ``spice/ishape.spice`` closes each loop by passing one node twice, and the
   ``stability`` bench instantiates ``ishape_core`` with its probes between the
   ends. The margins at tt were the same to the last printed digit before and after
   (``stability`` at tt), and 1 pF added to out inside the core moved ``pm_buffer``
   at tt from 71.6 to 65.0 degrees (``stability`` at tt on a copy).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - loop
     - amplifier end
     - network end
   * - CSA
     - ``in``
     - ``fb``
   * - A1
     - ``inn1``
     - ``sum1``
   * - A2
     - ``inn2``
     - ``sum2``
   * - buffer
     - ``inn3``
     - ``out``

The core also brings out ``held``, the hold capacitor, on which the benches time
the peak.

Noise shares read from one line of each device
   Cause: for the kit's compiled models (PSP MOS and r3_cmc resistors) ngspice
   prints after ``.noise`` one line for each noise component of a device and one
   more line with no component in its name. That line is not the device's total
   (it repeats another value, and for the buffer's devices it read tens of volts),
   and the shares quoted at first were read from it. Fix: ``measure/noise_shares.tcl``
   runs after every ``noise`` run, sums the powers of each device's components,
   fails unless they add up to ``onoise_total`` within 1%, and prints the largest
   shares as plain lines in ``post.log`` beside ``run.log``. It splits a name at the
   model's inner instance (``nsg13_hv_pmos``, ``nsg13_hv_nmos``, ``nr1``, ``r1``)
   because ``xcsa`` is a prefix of ``xcsa_bias``. In the runs of this commit the
   components add up to 100.00% of the total. The shares quoted for circuits that
   have since changed (the gate resistance of one large input device, the op-amps'
   bias line before its filter, the CSA's bias lines before theirs) were read the
   old way and cannot be rerun. At ff, 85 C the op-amps' bias lines, tails and
   output sources now give 0.43% of the noise power (A1's tail 0.33%), the
   ``csa_bias`` cell 0.62% with no device over 0.21%, and ``bias`` 0.81% (``noise``
   at ff_cold with ``--at temp=85``).

CSA load out of headroom when fast and hot
   Cause: the CSA output rests Vsg of the input device under vdd, 0.50 V at ff and
   85 C. The load (600 um, L 2 um, 0.3 mA) sat 0.25 V above its threshold with a
   vdsat of 0.24 V, and its 1 kΩ degeneration took 0.32 V, which left it 0.19 V, so
   it ran in triode (gds 0.47 mS) and charge was lost to the pad. The held amplitude
   for 20 fC was 81.6 mV at ff, 3.0 V, 85 C with wcs passives (bench at a corner,
   ``ff_hot``). Fix: the load at 1200 um, L 1 um and 0.15 mA, in weak inversion
   (vdsat 0.14 V), with its 1 kΩ kept, so its noise is unchanged and its drop
   halves. It has 0.34 V at ``ff_hot`` (gds 5.5 uS), and the held amplitude there
   read 90.8 mV (bench at a corner). The sink follows at 1.95 mA.

A1 out of current at a low-gain full scale
   Cause: with R1 at 1 kΩ (ENC attempt 12) a 1600 fC step of the CSA output drives
   about 0.45 mA through Cd and R1 into A1's summing node. A1's output stage sourced
   only its 0.46 mA bias, so its summing node swung 281 mV at 1600 fC and the
   low-gain INL read 1.41% at ff_cold (bench at a corner, and a hand run of the
   ``linearity`` deck printing each stage). Fix: the op-amp's output source from
   230 to 400 um (0.8 mA) with the NMOS output device scaled to keep its current
   density, for 0.21% (bench at a corner). A2 shares the cell, and power rose from
   16.6 to 18.5 mW at tt (``power`` at tt, bench at a corner).

Low-gain swing at ss_cold after the ranges were matched again
   Cause: with Cx trimmed alone after the change of R1, the low-gain gain rose 10%
   to 0.69 mV/fC at ss_cold, and a full scale took the output to 0.54 V, for 0.95%
   INL (hand run of ``linearity`` at ss_cold). Fix: Rx and Cx trimmed together, so
   the ratio of the ranges stays near eight and the ranges peak within 1% (hand runs
   of ``pulse`` and ``linearity`` at tt, ss_hot, ss_cold and ff_cold). With the
   smaller Rx the range switches were widened 1.5 times, so that they stay a small
   part of it: the Rx switch is 310 Ω and the Cx switch 78 Ω at ss, 3.0 V, 85 C,
   which puts Rsw·Cx near 0.32 ns (block run of the two switches at 1.5 V).

Layout fault no longer built
   Cause: the planted layout fault rebuilt the csa with ``make layout``, which now
   also extracts and merges the netlist, and the extraction of the faulted layout
   failed, so the build failed and signoff counted no catch (``signoff run
   signoff/csa.toml``). Fix: the fault builds only the GDS
   (``make build/layout/csa.gds``), and lvs catches it.

Hold instant taken on the tracked output
   Cause: the benches held at the peak of ``out``, which lags the hold capacitor by
   the buffer, 1.6 ns for a small pulse and 0.1 ns for a large one at ff, 3.6 V,
   85 C (hand run of the ``pulse`` deck printing each stage), so the hold instant
   moved with the buffer's delay. Fix: ``channel`` and ``linearity`` take the peak
   on ``held``. ``channel`` also holds 2 ns early and 2 ns late and prints the
   amplitude's slope against the strobe time. At tt the held amplitude is 99.2 mV
   at the peak, 98.4 mV 2 ns early and 97.6 mV 2 ns late, a slope of -0.18%/ns, and
   at ff_cold -0.20%/ns, so the hold instant sits within a nanosecond of the best
   one (sign-off run, extracted csa).

Benches 7.5 times slower on the extracted csa
   Cause: Magic extracts one instance a finger, 438 transistors in all, and
   ``channel`` at tt took 3 min 39 s against 29 s on the schematic, so a whole
   sign-off run would no longer fit CI (``signoff sim``, one thread). Fix:
   ``layout/merge.tcl`` merges the fingers that are in parallel (same model, gate,
   bulk, drain and source in either order, w and l) into one instance with m, with
   each junction summed on the net that it sits on, and ``signoff/ishape.toml``
   names that netlist as the csa's ``extracted``, so signoff checks it against the
   schematic and Magic's capacitance. The kit scales each instance's mismatch by
   1/sqrt(m), so the array keeps its spread. ENC at ff, 3.6 V, 85 C read 1727.72 e
   merged and 1727.71 e unmerged (``noise`` at ff_cold with ``--at temp=85``), and
   a whole ``make check`` takes 2 min 49 s on 8 cores.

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
   The buffer overshoots by 6 to 27% on rising steps of 0.5 and 1 V at tt, ff_cold
   and ss_hot, because its NMOS output device cuts off while the 400 uA source
   charges the load, and not on falling steps. It still settles to 0.1% within
   24 ns (block runs), and the held value is read 1 us after the hold edge, so it
   is left as it is. The ``opamp`` cell has only 18 to 34 degrees as a plain follower
   with 0.5 to 2 pF on its output (block runs). It is stable in both integrators,
   where its own input capacitance keeps the feedback factor under one, and it
   must not be reused as a follower.

High-gain overload lobe
   Cause: a hit of 2000 fC in high gain, ten times full scale, holds A1's output
   at its rail (3.24 V at tt) from about 10 to 60 ns after the hit. A2 integrates
   that to its own rail at 0.08 V and leaves its loop. Its summing node climbs to
   2.58 V, its input pair and tail are pulled up to 3.16 V, and through the gate
   capacitance of its input device they lift vref, which A1 shares and which only
   12 pF holds, from 1.65 to 1.81 V. When the charge has passed, A1 leaves its rail
   and undershoots its baseline by 0.48 V while vref falls back, and A2, the last
   to leave its rail, turns that undershoot into a positive lobe. The tracked
   ``out`` rose 1011 mV above its baseline at tt and 1224 mV at ss_cold, 107 and
   132 ns after the hit, and ``held`` reached 2.63 V at tt and 2.44 V at ss_cold,
   beyond the buffer's input range. Low gain showed no lobe. The rises are from
   ``overload`` at each corner, and the inner nodes and times from a hand run of its
   high-gain sequence at tt and ss_cold with the waveforms written, both on the
   netlists of commit bdf4d0e.

   Fix: the op-amp has an output clamp, M8, an NMOS of 40 um at L 0.45 um (now
   53.3 um at 0.6 um, see Op-amp devices above the gate rating) from the inverting
   input to the output, with its gate on the op-amp's iref diode. It
   carries less than 1 uA while the output stays above 0.5 V (a hand run of one
   such device with its gate on A2's iref node in the channel, at the five
   corners). As A2's output nears vss the clamp carries the current that R2 brings
   from A1 at its rail, about 0.4 mA, with ``out`` near 0.2 V, so A2 stays in its
   loop, its summing node stays within 0.2 V of vref, and vref moves by 66 mV at
   most (the same hand runs at the five corners on the netlists of commit
   9afe478). A1's clamp stays off too. Its output falls no lower than 1.453 V in
   high gain and 1.391 V in low gain (ff_hot and ss_cold, ``a1_low_hg_v`` and
   ``a1_low_lg_v`` of ``overload`` in ``make characterisation`` on the netlists of
   commit d1b010b). A1 still reaches its rail in high gain, and leaves it without
   an undershoot once vref holds. The buffer has no clamp (``make clamp``). An NMOS
   diode of 20 um from out1 to sum1, which lowered A1's highest output by 0.05 to
   0.36 V, was also tried on a copy and left the lobe where the
   clamp alone puts it (0.003 to 0.006 mV in high gain, ``overload`` at the five
   corners, hand run), so it was not kept.

The ``overload`` bench, one of the sign-off benches, tracks 2000 fC in high gain and
16000 fC in low gain for 40.3 us each. It prints the rise of ``out`` above its level
before the hit in each range and their larger (``lobe_mv``, which the row
``overload_lobe`` holds to 50 mV at every corner), the rise of ``held``, and the
time until ``out`` is back within 10 mV of that level. The rise is taken from the
start of the window that gives the level, so that it cannot fall below zero. The
probes 1 us and 2 us after the overload, which the bench of ``make
characterisation`` also made, are now the bench ``overload_probe`` of that target.
The five corners take 35 s on two threads. Before the fix, the figures are those of
the deck of commit 9a90791 on the netlists of commit bdf4d0e, or for the probes of
the verification record (``make characterisation`` at commit 4119faf, whose
circuits are those of bdf4d0e). After it, they are from ``signoff sim
signoff/ishape.toml overload`` and ``signoff sim verify/characterisation.toml
overload_probe`` at the five corners on commit 9a90791.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - figure, before / after
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - rise of ``out``, high gain (mV)
     - 1010.6 / 0.004
     - 1223.7 / 0.003
     - 923.1 / 0.003
     - 804.2 / 0.006
     - 779.6 / 0.003
   * - rise of ``out``, low gain (mV)
     - 0.128 / 0.128
     - 0.139 / 0.139
     - 0.135 / 0.135
     - 0.123 / 0.123
     - 0.135 / 0.135
   * - rise of ``held``, high gain (mV)
     - 858.3 / 0.023
     - 868.7 / 0.020
     - 564.6 / 0.018
     - 1206.6 / 0.025
     - 554.5 / 0.020
   * - recovery, high gain (us)
     - 0.43 / 0.13
     - 0.66 / 0.47
     - 0.42 / 0.30
     - 0.43 / 0.12
     - 0.24 / 0.14
   * - recovery, low gain (us)
     - 7.34 / 7.34
     - 13.34 / 13.34
     - 10.47 / 10.47
     - 4.68 / 4.68
     - 9.75 / 9.75
   * - probe 1 us after, high gain (%)
     - +5.1 / +1.4
     - +5.0 / +0.6
     - +4.2 / +1.9
     - +4.6 / +1.6
     - +4.4 / +2.0
   * - probe 2 us after, high gain (%)
     - +1.9 / +0.9
     - +2.1 / +0.6
     - +1.9 / +1.1
     - +1.5 / +0.8
     - +2.0 / +1.2
   * - probe 1 us after, low gain (%)
     - -54.3 / -54.6
     - -71.5 / -71.9
     - -58.9 / -59.4
     - -43.7 / -44.0
     - -57.4 / -58.0

The clamp leaves the locked rows nearly where they were. Each figure below is the
worst over the five corners, from the bench at each corner on the netlists of
commit bdf4d0e and of commit 9afe478, and the baseline from 30 mismatch samples at
tt.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - before
     - after
     - where
   * - held amplitude, 20 fC, high gain
     - 91.12 mV
     - 91.20 mV
     - ss_hot
   * - gain, high gain
     - 4.544 mV/fC
     - 4.548 mV/fC
     - ss_hot
   * - gain, low gain
     - 0.5662 mV/fC
     - 0.5664 mV/fC
     - ff_hot
   * - INL, high gain
     - 0.324%
     - 0.324%
     - ff_hot
   * - INL, high gain, ff_cold at 85 C
     - 0.523%
     - 0.525%
     - ``--at temp=85``
   * - INL, low gain
     - 0.212%
     - 0.212%
     - ff_cold
   * - peaking, high gain, longest
     - 31.0 ns
     - 31.0 ns
     - ss_hot
   * - peaking difference of the ranges
     - 1.94%
     - 1.97%
     - ff_cold, then ff_hot
   * - ENC at 33 pF
     - 1538.7 e
     - 1539.1 e
     - ss_hot
   * - ENC, ff_cold at 85 C
     - 1728.6 e
     - 1729.0 e
     - ``--at temp=85``
   * - ``pm_integrator1``, least
     - 69.94 deg
     - 69.67 deg
     - ff_cold
   * - ``pm_integrator2``, least
     - 82.60 deg
     - 82.48 deg
     - ff_cold
   * - ``pm_csa`` and ``pm_buffer``, least
     - 68.76 and 73.17 deg
     - 68.77 and 73.17 deg
     - ss_cold and ff_cold
   * - power
     - 17.99 mW
     - 17.99 mW
     - tt
   * - untrimmed baseline sigma
     - 10.68 mV
     - 12.27 mV
     - tt, 30 samples
   * - ``model_peak``
     - 0.009%
     - 0.012%
     - tt

The peaking in high gain at ff_hot moved from 30.2 to 30.4 ns, one step of the
bench's 0.2 ns grid, and that step alone moved the difference of the ranges there.
The baseline sigma moved because the two new instances shift the kit's mismatch
draws of every device netlisted after them, so the 30 samples are another set. With
M8's gate tied to vss on a copy, so that the clamp carries no current, the same
30 samples give 12.27 mV to the last digit (``baseline`` with ``--samples 30`` at
tt, hand run).

Supply current in power-down
   Cause: the vref divider of ``bias`` (two rppd of 41 kΩ from vdd to vss) was
   left on in power-down so that the integrators kept their bias point, and drew
   32.8 to 48.9 uA. With every block's supply split out at ff_hot, the divider
   took 32.76 uA and all the other blocks together 36 nA (hand run of the
   ``power`` deck with a supply source for each block). Cutting the divider alone was not enough once power-down was
   entered from an awake channel. The reference lines of the blocks were only
   turned off, not emptied, so the gate filters of ``csa_bias`` (20 pF) and of the
   op-amps (5 pF) discharged through their diodes with a current falling as 1/t,
   mirrored 7.5 to 98 times into the CSA and the output stages. The supply still
   drew 1.26 uA at tt and 2.09 uA at ff_hot 80 us after the entry (hand runs).
   Fix: an NMOS switch (20u/0.45u, about 70 Ω) at the foot of the divider, driven
   by ``enable``, with R4 shortened by the switch's resistance, so vref rises to
   vdd in power-down and stays within 0.3 mV of its old level when awake. Four
   small NMOS switches pull ``iref_csa``, ``iref_a1``, ``iref_a2`` and
   ``iref_a3`` to vss in power-down, which empties the ``csa_bias`` filters
   through their 200 kΩ resistors within about 20 us. The op-amps' own 5 pF
   filters, inside ``opamp``, still discharge through a diode, and they and the
   CSA load charging the pad towards vdd make the remaining tail.

   The ``power`` bench now enters power-down at 1 us on an awake channel and
   averages the supply from 90 to 100 us later, and also runs from an operating
   point solved in power-down, the settled state. ``powerdown_ua`` is the larger
   of the two. ngspice solves a transient's operating point with the value of the
   pwl at time 0, although its note says that the dc value is used, so the
   ``wake`` bench's run from the start of power-down begins in that settled state,
   not awake as its comment said. The ``wake`` bench now also releases a channel
   after 200 us of power-down entered from an awake one (``wake_entered_us``).
   In the settled state the pad rests where the leakage takes it, 0.33 to 1.61 V
   after the change against 0.42 to 1.65 V before (the initial solutions of the
   ``wake`` runs below). After 200 us entered from an awake channel it is at 2.7
   to 3.2 V against 1.7 to 1.8 V before, much nearer its awake level (hand runs of
   the same sequence at tt, ss_cold and ff_hot).

   The locked rows read the same at all five corners before and after the change,
   within 0.02 e of ENC, 0.001 mV of held amplitude, 0.001% of range of INL and
   0.001 degree of margin
   (``channel``, ``pulse``, ``noise``, ``stability``, ``linearity`` and ``power``
   at all five corners). ``baseline_sigma`` moved from 10.68 to 9.74 mV because the
   five new devices shift the order of the mismatch draws: the old bias with five
   unconnected devices in the same places of its netlist gives 9.75 mV
   (``baseline`` with 30 samples at tt on that netlist).

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - ``powerdown_ua`` before (uA)
     - 42.89
     - 36.30
     - 36.43
     - 51.18
     - 36.33
   * - ``powerdown_ua`` after (uA)
     - 0.327
     - 0.311
     - 0.328
     - 0.254
     - 0.246
   * - ``powerdown_settled_ua`` after (uA)
     - 0.0002
     - 0.074
     - 0.0018
     - 0.0028
     - 0.013
   * - ``powerdown_entry_us`` after, time to fall under 1 uA (us)
     - 37.9
     - 39.0
     - 40.7
     - 30.4
     - 25.7
   * - ``wake_baseline_us`` before and after (us)
     - 61.5, 93.5
     - 105.4, 105.6
     - 59.7, 54.4
     - 84.0, 86.7
     - 76.0, 107.0
   * - ``wake_pulse_us`` before and after (us)
     - 61.9, 93.8
     - 105.6, 106.3
     - 60.0, 55.0
     - 84.4, 86.9
     - 76.9, 107.5
   * - ``wake_entered_us`` before and after (us)
     - 52.4, 25.4
     - 42.1, 29.4
     - 47.0, 30.7
     - 53.2, 20.9
     - 63.0, 30.6
   * - ``power_mw`` after (mW)
     - 17.99
     - 16.21
     - 16.22
     - 19.83
     - 16.33

The ``power`` figures come from ``signoff sim signoff/ishape.toml power --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot`` with the bench of commit f15944c, and the
``wake`` figures from ``signoff sim verify/characterisation.toml wake`` at the
same corners with the bench of commit cba6950. The figures after the change are on
the netlists of commit 341bf94, and those before on the same benches with ``bias``
as it was at commit bdf4d0e. Idle power did not change. The wake-up from the
settled state is longest at ff_hot (107.5 us for a pulse) against 105.6 us at
ss_cold before, and it is shorter than before after a sleep of 200 us. Sleeps of
other lengths were not run.

Phase margin read from a folded phase
   Cause: the stability benches folded the loop's phase into one turn and took the
   last unity crossing, so a phase that wrapped, or a second crossing later than
   the first, could read as margin. Fix: the phase is followed without wrapping
   from 100 Hz, every unity crossing is judged by the angle between the loop gain
   and -1 there, the least angle is the margin, and each loop prints its number of
   crossings, its unwrapped phase at the crossing that sets the margin and that
   crossing's frequency. A2 and the buffer are judged holding as well as tracking,
   with 1 Gohm keeping the held node at its tracked level, which nothing else sets
   at dc. Every loop crosses unity once at every corner and condition (sign-off run
   of commit 491efe4). The integrators' unwrapped phase rises by about half a turn
   between 30 kHz and 1 MHz, where their loop gain is still several hundred, and is
   250 to 292 degrees at crossover, so their margins, read as the angle from -1,
   equal what the folded phase gave. Holding, A2's least margin is 92.7 degrees against 83.1
   tracking (ff_cold), because Ch no longer loads it, and the buffer's is within a
   degree of its tracking figure.

Hold asserted at dc
   Cause: the first stability bench in hold set ``@vhold[dc]``, which ngspice
   accepted without changing the source, so ``hold`` stayed at 0 V and the hold
   mode ran tracking (the operating point printed in a hand run). With hold then
   asserted from the start, the held node settled at 0.14 V, where leakage takes
   it. Fix: the fixture's parameter ``holding`` asserts ``hold`` from time zero,
   and the stability bench keeps the held node at its tracked level through
   1 Gohm.

Crossings record stopped by the tracking and holding margins
   Cause: ``verify/record.tcl`` took one value a row and failed on the two values
   that ``pm_integrator2`` and ``pm_buffer`` now print in one run, so ``make
   crossings`` wrote no table on commit ab47941. Fix: a spread of values within one
   run gives the row's worst, and a spread over several runs still fails, with a
   test of each.

Wake-up tables of the characterisation
   Cause: the target named the wake-up runs with no leakage ``CORNER_ileak_0``,
   where ``signoff sim --at ileak=0`` writes ``CORNER_ileak_0.0``, so the record
   found no ``run.log`` for that table and ``make characterisation`` failed on
   commit 1e8c285 after every run had printed its figures. Fix: the Makefile names
   the folders as written, and the run on commit d1b010b exited with 0.

Record tables read as links
   Cause: ``verify/record.tcl`` wrote each run's name bare as a column heading, and
   rst reads a name such as ``tt_ileak_-100n`` as a link to a target that does not
   exist (docutils 0.19, five errors in the Verification document). Fix: the
   record quotes every run name as literal text, with its test.

Mismatch of merged arrays
   Cause: ``layout/merge.tcl`` said that a merged array keeps the mismatch spread of
   the array. The kit scales an instance's Vt and mobility draws by 1/sqrt(m), as
   for m separate fingers, but draws its W and L once for all m, so a merged array
   overstates the geometric part of its spread by sqrt(m). Fix: the script says so.
   The baseline sigma of the channel comes from the merged netlist, so its
   geometric part is an upper bound.

Sleeping input
   Cause: in power-down the CSA's load, sink and cascode are off, so nothing held
   ``in`` and the pad current, or ngspice's gmin, decided where it rested. On the
   netlists of commit b2dfddc, powered down from an awake channel with 300 nA drawn
   out of ``in`` (the ``sleep`` bench, hand run), ``in`` was still falling 600 us
   after the entry, by 0.2 V every 50 us, and stood at 1.06 V at tt and 0.44 V at
   ss_cold, so the input device's |VGS| passed 2.2 V and kept rising. The wake-up
   then depended on where the pad had slept.
   First fix: a PMOS that holds the CSA output at vdd, so that ``in`` rests near
   vdd through Rf (|VGS| 0.34 to 0.57 V at the five corners). It failed on power:
   the CSA output also feeds the pole-zero network, whose far end reaches the idle
   op-amps' output stages, and these are not cut off in power-down. At ss_cold the
   clamp carried 0.66 uA 90 to 100 us after the entry and still 0.43 uA 580 to
   600 us after it, with A1's output at 2.72 V, and the supply current 90 to 100 us
   after the entry rose from 0.31 to 0.87 uA (hand run of ``power`` with a
   zero-volt source in the clamp's source).
   Fix: the clamp M5 holds ``in`` itself at vdd, gated by the bias cell's
   ``enable``, and the CSA output floats as before. It is 4 um at the rated 0.5 um,
   its drain joins the gate trunk on Metal4, and the extraction adds 0.5 fF from
   ``enable`` to ``in``. The ``sleep`` bench reads |VGS| of 0.7 mV at most at the
   five corners with 300 nA either way, and ENC at tt moved from 1520.5 to 1520.8 e
   (``noise``, bench at a corner, commit fc5c16c).

Operating point in power-down
   Cause: ngspice's operating point with ``powerdown`` high fails at ss_cold, where
   gmin and source stepping both give up, and its transient fallback stops with
   ``in`` at 0.93 V and still rising through Rf. A first ``sleep`` deck that read
   the solved state gave 2.1 V of |VGS| at ss_cold, and the ``power`` bench's
   settled current, read from the same solved state, gave 5.3 uA at ss_cold and
   10.5 uA at ff_cold with the clamp on the CSA output, and 0.41, 2.1 and 1.2 uA at
   ss_cold, ff_cold and ff_hot with the clamp on ``in``.
   Fix: both benches enter power-down from an awake channel and read a transient.
   ``sleep`` reads ``in`` 580 to 600 us after the entry and prints no figure when it
   moved by more than 2 mV in the 50 us before, and ``power`` takes its settled
   current 580 to 600 us after the entry (31 to 145 nA at the five corners, commit
   fc5c16c).

Hold drivers strobed in power-down
   Cause: with ``hold`` strobed every 2 us in power-down the hold drivers draw the
   charge of their gates from vdd at each edge. On the merged netlists of commit
   7cf9ec3, with the drivers at their rated lengths, the supply current 90 to
   100 us after the entry was 0.73 to 1.02 uA strobed against 0.22 to 0.41 uA
   static, over the 1 uA of the row at ff_cold (``power`` at the five corners).
   Fix: the first driver stage of ``track_hold`` is a NAND of ``hold`` and
   ``enable`` (M5 and M15 in parallel, M6 and M16 in series at twice the inverter's
   width), so in power-down ``hold_n`` stays high and the switch tracks whatever
   ``hold`` does. Strobed, the current is 0.363 uA at tt and 0.356 uA at ff_cold,
   within 2 nA of the static figure, and the held amplitude at tt is 98.60 mV
   (``power`` and ``channel``, bench at a corner, commit 6c8b837).

Cascode gate in power-down
   Cause: in power-down the cascode's gate line falls to vss while the clamp holds
   ``in`` at vdd, so the floating CSA output and folded node rise towards vdd. The
   cascode (0.45 um, short of the rated 0.6 um) then met 3.34 V of |VGS| at ff_cold
   and 3.47 V at 85 C (``stress``, commit c648336).
   Fix: the cascode is 266.7 um at 0.6 um, W/L as before, and its replica M9 in
   ``csa_bias`` follows at 36 um. No device shorter than rated then meets more
   than 3.00 V of |VGS| at ff_cold or 3.02 V at 85 C. The CSA's least margin is 82.2 degrees at ss_cold (``stability``), ENC at
   ff_cold is 1448 e and 1835 e at 85 C (``noise``), bench at a corner, commit
   7cf9ec3.

Op-amp devices above the gate rating
   Cause: three devices of the op-amp cell were drawn shorter than rated. The
   output NMOS M6 (0.45 um) met 3.43 V of |VGD| at ff_cold while 2000 fC in high
   gain held A1's output at its top rail, and the input device M2 of A2 (0.4 um) met
   3.30 V at ff_cold and 85 C in power-down, where ``vref`` rises to vdd while the
   pair's drains fall towards vss (``stress``, commit 7cf9ec3).
   First fix: M6 at 0.6 um with W/L kept, and three NMOS diodes from ``inp`` to
   ``stage1`` that hold the pair's gate-to-drain voltage under 3 V in power-down.
   With the diodes in, the supply current in power-down was 3.3 to 3.7 uA against
   the row's 1 uA (``power`` on that netlist, which was not kept).
   Fix: the pair at 0.5 um, 2000 um each (W/L of 1600 / 0.4 kept), and M6 at 0.6 um,
   226.7 um. The output clamp M8 (0.45 um) then met 3.57 V of |VGS| and |VGD| at
   85 C in power-down in both op-amps, because the output now floats to vdd with
   the clamp's gate at vss, so M8 is 53.3 um at 0.6 um as well. No device shorter
   than rated then meets more than 3.15 V at ff_cold or 3.23 V at 85 C, the CSA's
   input device being the largest (``stress``, commit 7fea710).
   The larger pair loads A1's summing node and raises the held amplitude at tt from
   98.60 to 103.01 mV and the high-gain peaking time from 25.8 to 26.6 ns, and the
   larger M6 lowers the second pole, so A1's least margin at tt falls from 73.6 to
   64.4 degrees (60.8 at ff_cold, 62.2 at ss_cold). Run separately, the pair alone
   gives 102.59 mV and 69.9 degrees at tt, and M6 alone 98.89 mV and 67.7 degrees
   (``channel`` and ``stability``, bench at a corner on commit f0da913 with each
   change applied). Over the five corners the held amplitude is 94.7 to 111.9 mV,
   the high-gain gain at most 5.618 mV/fC (ff_cold, limit 5.75), the peaking time
   at most 32.6 ns (ss_hot), A1's least margin 60.7 degrees (ff_cold) and the ENC
   1303 to 1645 e, 1.4% above the figures before the change (1542 against 1520 e at
   tt, 1869 against 1837 e at ff, 3.6 V, 85 C). The larger pair lowers the
   baseline sigma at tt from 11.6 to 8.4 mV. Every row is met (``signoff run
   signoff/ishape.toml -j 4`` on commit 1e8c285, whose netlists are those of
   7fea710).

Gain off centre after the rated op-amp
   Cause: the op-amp's larger input pair raised the held amplitude for 20 fC by
   4.4%, to 103.01 mV at tt and 111.93 mV at ff_cold, 2.7% under the limit of
   115 mV, while ss_hot kept 11% above 85 mV (commit 1e8c285).
   Fix: R2 of the shaper, the input resistor of A2, from 14.05 to 14.48 um (3.7 to
   3.8 kohm). The held amplitude is then 100.05 mV at tt, 108.70 mV at ff_cold and
   92.03 mV at ss_hot, and the peaking times are unchanged (``channel`` and
   ``pulse``, bench at a corner, commit d1b010b).

Poly resistor warnings
----------------------

Every run of ``channel`` at tt prints, for most rppd and rhigh resistors (among them
the zero resistors of the op-amps and the buffer, R2 and Rf2 of the shaper, and R2,
R4 and Rf of the CSA), the warning of the r3_cmc model that V(i1,c) or V(i2,c) is
greater than specified by vmax. In r3_cmc, vmax is the largest voltage of either
end of the body with respect to the control node (the body terminal), and it serves
only to print this warning. The kit's cards for rppd, rhigh and rsil leave it at the
model's default of 9.9e9 V. The process specification rates these resistors for
current density (1.2 mA/um for rppd and 0.6 mA/um for rhigh, 11 years at 105 C) and
gives no voltage rating. A hand run of one rppd and one rhigh with the body at 0 V
printed no warning with both ends at 3.6 V, 1 kV or 1 GV, and printed it at 20 GV.

In the channel the warnings appear only while ngspice solves the initial operating
point, before its gmin stepping converges (117 lines before each transient of
``channel`` at tt), so they come from the iterates, and none is printed once the
solution is found. In the converged operating points of the five corners (hand runs
of the ``stability`` decks, whose operating point prints no warning) no end of a
resistor is more than vdd from its body, the largest being the resistors tied to
vdd (3.6 V at ff_cold). Every body is tied to vss, the substrate under the field
oxide on which the resistors lie, so no body is moved. The largest current density
is 0.19 mA/um, in R2 of the CSA (1.9 mA in 10 um at tt).

ENC attempts
------------

The first channel gave 2676 e rms at tt (``noise`` at tt, bench at a corner),
against 2000 e at every corner, and after the first fixes the row
``enc_fast_hot`` (ff, 3.6 V, 85 C with bcs passives) missed at 2228 e (sign-off
run). The attempts are listed in order. Attempts 7 to 13 were made to bring that row
to about 1850 e on the schematic before the csa was drawn, because the extracted
wiring of the input was expected to add about 35 e for each pF. Every figure in the
table is from the schematic netlists but the last.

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
     - Cf from 2 to 1.6 pF with Rf drawn at 1.25 MΩ and the second stage's gain
       lowered to match
     - 1920 e in ``enc_fast_hot``
     - ``noise``, hand run at ff, 85 C
   * - 7
     - CSA load at 0.15 mA in weak inversion and the sink at 1.95 mA (the load's
       failure above)
     - 1940 e in ``enc_fast_hot``
     - ``noise`` at ff_cold, 85 C
   * - 8
     - A1 and A2 tails from 0.5 to 0.8 mA. The op-amps' delay fell, so peaking fell
       1.4 ns and the ranges moved 6% apart. Not kept.
     - 1955 e
     - ``noise``, hand run at ff, 85 C
   * - 9
     - every capacitor of the shaper 5% larger
     - 1901 e, peaking 1 ns longer at ss_hot
     - ``noise`` and ``pulse``, hand runs
   * - 10
     - R1 from 2.5 to 1.2 kΩ with Cd raised to keep τd, so A1's gain rose 1.6
       times, and then 1.25 times with Rf1 lowered to match. A1's input pair
       compressed at a high-gain full scale, for 6.3% and then 1.2% INL at ss_hot.
       Not kept.
     - 1823 e, then 1868 e
     - ``noise`` and ``linearity``, hand runs
   * - 11
     - R1 at 1.2 and then 1 kΩ with A1's gain kept (Rf1, Ci1, Rx and Cx scaled) and
       Rpz scaled with Cd, so that Rpz·Cd still equals Rf·Cf
     - 1877 e, then 1863 e
     - ``noise``, hand runs at ff, 85 C
   * - 12
     - attempt 11 at 1 kΩ with every time constant 5% longer, the gain set again by
       R2, and Rx and Cx trimmed for the low-gain ratio and the range match. The
       op-amp's output stage then rose to 0.8 mA (the failure of A1 above).
     - 1821 e, then 1803 e
     - ``noise``, hand run, then ``noise`` at ff_cold, 85 C
   * - 13
     - the drawn csa, its extraction in place of the schematic, the gain centred
       by R2 (3.6% lower)
     - 1729 e
     - sign-off run, extracted csa

Between attempts 6 and 7 the later fixes for INL and margin took the row to
1980 e, and the sink's degeneration was raised from 0.58 to 0.7 V (its reference
and cascode bias resistors with it), for 1958 e.

Attempts 10 to 12 were the ones that worked: R1's thermal noise is in series with
the CSA's output, so its share falls with R1 whatever Cd is. On the extracted csa,
whose transistors keep their gate overlap (``pre_layout=1``), the input device gives
66.1% of the output noise power at tt and 65.1% at ss_hot. The next shares are the
CSA's sink degeneration R2 (5.9% and 5.8%), A1's input pair (5.5% and 5.8% for its
two devices together), R1 (3.6% and 4.0%), Rf1 (2.9% and 3.1%) and the CSA's load
degeneration R4 (2.7% at both). The schematic gives the same order and shares
within 1.7 points (the input device 67.7% and 66.5%). In the extracted netlist the
input device is ``x0``, R2 ``x363`` and R4 ``x413``, which are ``xm1``, ``xr2`` and
``xr4`` of the schematic. The extracted ENC is above the schematic's, 1544 against
1506 e at tt and 1648 against 1609 e at ss_hot, because the extraction adds its
wiring at the input to the same devices. These figures are from ``make
noise-shares`` on the netlists of commit d1b010b, which runs the ``noise`` bench at
tt and ss_hot on the extracted csa and with ``--schematic`` and tabulates the ENC
and the largest shares that ``measure/noise_shares.tcl`` prints for each run (section
Noise shares of the Verification document). The CSA's least margin is higher on the
extraction, 83.5 against 80.3 degrees at ss_cold with cdet = 0, as more capacitance
at the input gives at zero detector capacitance (the comparison of the extracted csa
with its schematic under Layout of the CSA).

Layout of the CSA
-----------------

The ``csa`` is drawn by ``layout/csa.tcl`` (``make layout``) from the kit's Magic
generators, and ``doc/csa_layout.png`` is written from the built GDS by
``make picture``. From the bottom up, the folding sink is one row of 98 fingers in a
p-tap ring with its degeneration R2 beside it. The input device above it is an array
of identical units, two rows of five, each of 20 fingers of 25 um, in one n-tap ring
with a tap strip between the rows to keep every P+ diffusion within the latch-up
distance of a tie. Its drains are collected over the lowest 16% of each finger and
run down to the sink on Metal3. The cascode sits on the sink's ring to the right of
the input device, with Cf (four units of 16.3 um) and CL above it on Metal5 and
TopMetal1. Rf is five series parts of 84.5 um across the top of the input device,
inside a p-tap guard ring of its own, and the load is one row of 120 fingers at the
top in its own n-tap ring, with its degeneration R4 beside it. Every port is labelled
on metal in the top cell, and ``in`` and ``fb`` lie side by side at the right edge of
the input device, 0.6 um apart.

The paths that carry current are drawn for well under an ohm:

- the input device's sources reach the ``vdd`` pin through via arrays from each
  row's source band to Metal3 and Metal4 plates, and through stacks to two TopMetal1
  strips over the array, joined by two columns, which hold the pin. TopMetal1 wider
  than 30 um needs slits, hence strips rather than one sheet;
- its gates are fed from ``in`` by a gate bus on Metal4 and Metal5 across the middle
  of each row, which reaches the Metal1 gate straps through via stacks at every gap
  between units and at both ends, and by a trunk beside the array that joins the two
  rows' buses;
- the sink's sources leave on Metal2 and a Metal3 band under the row, with via
  arrays along it and onto R2, and R2's other end holds the ``vss`` pin on a via
  array;
- the load is fed by a TopMetal1 strip along its ring down to the supply end of R4.

Widths and via counts are held to the maximum current densities of the SG13G2
Process Specification (section 2.15, 11 years at 105 C): Metal1 1 mA/um (0.36 mA
for widths up to 0.36 um), Metal2 to Metal5 2 mA/um (0.6 mA for widths up to
0.3 um), TopMetal1 15 mA/um, 0.3 mA a contact, 0.4 mA a via from Via1 to Via4 and
1.4 mA a TopVia1. The currents are those of an operating point of the channel at
ff_cold and at ff_cold with 85 C, extracted csa, netlists of commit 0ec7952 (hand
run of the ``stress`` deck with ``op`` in place of its transients): 1.77 mA in the
input device, 1.92 mA in the sink and 0.15 mA in the cascode and the load. The
paths were checked by hand against the widths of ``layout/csa.tcl``, with via counts
taken from the drawn cut areas and the kit's via width and space (Via1 to Via4
0.19 um at 0.22 um, 0.29 um in one direction in arrays larger than three by three,
TopVia1 0.42 um at 0.42 um).

.. list-table::
   :header-rows: 1

   * - path
     - current (mA)
     - narrowest part as drawn
     - capacity (mA)
   * - input device sources, each row's Metal2 band
     - 0.89 a row
     - 9.8 um of Metal2
     - 19.5
   * - input device, Metal4 plates to TopMetal1
     - 0.89 a row
     - ten TopVia1 arrays of about 4 by 7.8 um a row, over 100 vias
     - 140
   * - TopMetal1 strips and columns to the ``vdd`` pin
     - 1.77
     - 10 um column
     - 150
   * - folded node, Metal3 column of each unit column down to the sink
     - 0.35
     - 1.2 um of Metal3, and a Via2 array of 0.9 by 1.4 um (about 4 vias) on the sink's drain band
     - 1.6
   * - sink sources, Metal2 band and Metal3 band to R2
     - 1.92
     - 8.4 um of Metal2 and Metal3 together
     - 16.8
   * - load supply, Via2 to TopVia1 stack at the supply end of R4
     - 0.15
     - about 1.4 by 2.4 um, two TopVia1 or more
     - 2.8
   * - load supply, TopMetal1 strip along the load's ring
     - 0.15
     - 2 um of TopMetal1
     - 30
   * - cascode drains to the output, Via2 to Via4
     - 0.15
     - three arrays of 1 by 3.2 um, about 14 vias each
     - 16.8

Every path carries less than a quarter of its capacity, the folded node's columns
coming closest (0.35 mA against 1.6 mA). Not checked: the Metal1 and contacts
inside the kit's generated transistors and resistors, which carry 9 uA a finger in
the input device, 20 uA a finger in the sink and 1.3 uA a finger in the load, and the
contacts of R2's and R4's heads (R2 carries 1.92 mA, 6.4 contacts' worth). The via
counts were not counted in the GDS, and the other cells are not drawn yet.

The configuration ``signoff/csa.toml`` judges the drawn cell alone. Its stability
bench ``bench/csa_stability.spice`` opens the CSA loop between ``fb`` and ``in`` and
loads the CSA with the shaper, at a detector capacitance of 0 and 33 pF, in both
ranges. Both that configuration and ``signoff/ishape.toml`` simulate Magic's
extraction with wire resistance (``layout/extract.toml``), reduced by
``layout/merge.tcl``: parallel fingers become one instance with ``m``, each
terminal of each device reaches its net through one resistor, the mean voltage that
the net's wires put on the terminal's pieces when its current enters its fingers in
equal parts, and the MOS run with ``pre_layout=1``. A net with a port is measured
from the port, and an inner net from the terminal with the most fingers. The
reduction is exact to first order in the product of a finger's transconductance and
its wire resistance, which is small once the paths are as drawn: on the netlists of
commit 2eec6a8 with R2 of the shaper at its former 14.84 um, the held amplitude at tt was
93.49 mV with the full network of 6362 wire resistors and 450 fingers and 93.46 mV
with the reduced netlist, and ENC at tt 1519.8 and 1520.5 e with R2 of 14.05 um
(``channel`` and ``noise`` at tt through ``signoff sim`` on a copy of the
configuration naming each netlist). The full network takes 8 to 9 minutes for
``channel``, the reduced one 27 s.

.. list-table::
   :header-rows: 1
   :widths: 40 35 25

   * - figure
     - value
     - run
   * - area
     - 17,781 um²
     - ``signoff run signoff/csa.toml``, commit 491efe4
   * - wiring capacitance
     - 1764 fF in all, 584 fF of it on ``in`` (414 fF to ``vdd``, 158 fF to
       ``fold``) and 686 fF on ``fold``
     - the same run, and the reduced netlist
   * - DRC, LVS
     - no violation, match
     - the same run
   * - extracted devices
     - 320 sg13_hv_pmos, 118 sg13_hv_nmos, 5 rhigh, 2 rppd, 5 cap_cmim, one finger
       to each transistor, and 6362 wire resistors
     - ``signoff extract layout/extract.toml csa``
   * - wire resistance of the input device
     - 0.04 Ω to its sources, 0.75 Ω to its gates, 0.23 Ω to its well
     - the reduced netlist, commit 491efe4
   * - wire resistance of R2's return
     - 1.9 Ω on its sink side, 1.3 Ω on its ``vss`` side, including R2's own head
       contacts, against 356 Ω of R2
     - the same
   * - CSA phase margin, least of the corners
     - 82.3 degrees high gain, 85.8 degrees low gain (ss_cold, cdet 0)
     - ``signoff run signoff/csa.toml``, commit 491efe4
   * - ``pm_csa`` of the channel, least of the corners
     - 83.5 degrees (ss_cold, cdet 0, high gain)
     - ``signoff run signoff/ishape.toml --only spec``, commit 491efe4
   * - ENC at ff, 3.6 V, 85 C, bcs passives
     - 1837 e rms
     - the same
   * - held amplitude for 20 fC at tt
     - 98.5 mV
     - the same

Each finger of the extracted netlist is a device of its own, and the kit's model
gives each its own gate contact and bulk network, so the width of a finger trades
noise against simulation time. Hand runs of ``noise`` at ff_cold, 85 C, on a copy
of the schematic csa with the input device as single-finger devices in the
extracted form (``pre_layout=0``), gave 1832 e with 8 um fingers, 1844 e with
20 um, 1850 e with 25 um and 1874 e with 40 um. 25 um keeps the input device at 200
devices. The sink, cascode and load add 238 more, one a finger. The schematic has
the same single fingers (``m`` of one-finger instances), so that it and the
extraction model the gates alike.

The gain falls by about 1% for each ohm in the input device's source, because R1
is about the CSA's closed-loop output resistance and the resistance lowers the
device's transconductance. The figures below are from ``channel``, ``linearity``,
``pulse`` and ``noise`` at tt on copies of the reduced netlist of commit 2eec6a8
with the source's resistor set to each value (hand runs through ``signoff sim``).

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - source resistance
     - held, 20 fC (mV)
     - gain, high gain (mV/fC)
     - peaking, high gain (ns)
     - ENC (e rms)
   * - 0.04 Ω, as drawn
     - 98.49
     - 4.936
     - 25.8
     - 1520
   * - 1 Ω
     - 97.57
     - 4.888
     - not run
     - 1551
   * - 5 Ω
     - 93.97
     - 4.709
     - 26.4
     - 1671
   * - 39 Ω, the first layout's path
     - 71.39
     - 3.576
     - 28.8 (30.0 in low gain)
     - 2443

The extracted csa and its schematic are compared below, each figure from a run of
every bench at the five corners on the netlists of commit ab47941, whose circuits
are those of commit 2265566 (``signoff sim signoff/ishape.toml BENCH`` with and
without ``--schematic``). With the gate overlap kept and the wire resistance in,
the extraction lowers the gain by about 2% and raises the ENC by 2.4 to 2.7%, as
its 584 fF of wiring at the input does, and raises the CSA's least margin by 2.5
to 3.3 degrees, as more capacitance at the input does at zero detector
capacitance.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - figure, extracted / schematic
     - unit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - held amplitude, 20 fC
     - mV
     - 98.49 / 100.6
     - 96.11 / 97.96
     - 91.02 / 92.83
     - 106.2 / 108.7
     - 91.85 / 93.67
   * - gain, high gain
     - mV/fC
     - 4.935 / 5.041
     - 4.811 / 4.910
     - 4.550 / 4.634
     - 5.332 / 5.460
     - 4.589 / 4.674
   * - ENC at 33 pF
     - e rms
     - 1520 / 1482
     - 1289 / 1257
     - 1626 / 1587
     - 1450 / 1412
     - 1610 / 1572
   * - peaking, high gain
     - ns
     - 25.8 / 25.8
     - 28.8 / 28.8
     - 31.8 / 31.6
     - 21.2 / 21.0
     - 31.2 / 31.0
   * - ``pm_csa``, least
     - deg
     - 87.1 / 84.3
     - 83.5 / 80.3
     - 85.1 / 81.8
     - 89.6 / 87.2
     - 86.7 / 84.1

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

Output shorted to the supply, and TopMetal1 too wide
   Cause: the first run of the re-laid script placed a via stack of the load's
   supply on the Metal2 that joins Rf's output end to the load's drains, and
   another under the Metal5 of the output, and drew the supply over the input
   device as one TopMetal1 sheet of 85 by 55 um (LVS: ``out`` and ``vdd``
   shorted; DRC: Slt.c.TM1, TopMetal1 over 30 um wide without a slit, from
   ``signoff run signoff/csa.toml --only drc,lvs``). Fix: the stacks start 6 um
   in from the ring's corner and skip the output's column, and the sheet is two
   strips and two columns, none wider than 30 um.

Supply, gate and sink-return paths hidden by the extraction
   Cause: the first layout fed the input device's n-tap ring (Metal1, 0.5 um) from
   the load's ring, where the only ``vdd`` pin was, through one Via1 and Via2 stack
   at each end of a 0.42 um Metal3 strap, reached the gates from ``in`` through two
   Via1 on one end of the gate straps, and joined R2's ground end to the sink's ring
   through one Via1 and about 100 um of 0.5 um Metal1. The capacitance-only
   extraction merged each of these nets into one node. Extracted with wire
   resistance and reduced, the paths were 40.6 Ω to the input device's sources,
   6.7 Ω to its gates and 15.1 Ω on R2's ground side with 12 Ω more on its sink
   side, which R2's replica in ``csa_bias`` does not copy. With ``pre_layout=1`` the
   held amplitude at tt fell from 93.6 to 66.4 mV and ENC rose from 1510 to
   2579 e (``channel`` and ``noise`` at tt on the netlists of commit bdf4d0e, hand
   runs naming each netlist). Fix: the paths above, which give 0.04, 0.75 and
   3.2 Ω, so R2's return adds 0.9% to R2 and lowers the sink current and the input
   device's current by about 0.8%, and the held amplitude at tt is 93.5 mV with
   the same R2 of the shaper (``channel`` at tt on commit 2eec6a8 with R2 of the
   shaper at 14.84 um).

Gate overlap missing from the extracted transistors
   Cause: the command's extraction runs the MOS with ``pre_layout=0``, which
   shortens the model's gate overlap and drops its fringe capacitance, leaving them
   to an extraction that Magic does not make. At the input device's operating point
   that is about 2.5 pF of gate capacitance over its 200 fingers. Earlier notes read
   the resulting 4% lower ENC and the margin's change as effects of the layout. On
   the capacitance-only netlist of commit bdf4d0e, ``pre_layout=1`` moved the held
   amplitude at tt from 99.2 to 93.6 mV, ENC at tt from 1433 to 1510 e, and the
   least ``pm_csa`` (ss_cold, cdet 0) from 68.8 to 83.5 degrees: the added gate
   capacitance lowers the CSA's feedback factor at zero detector capacitance and so
   its crossover (hand runs of ``channel``, ``noise`` and ``stability``). Fix:
   ``layout/merge.tcl`` sets ``pre_layout=1`` on every extracted MOS, and both
   configurations name its netlist as the csa's ``extracted``. The gain, now 5.8%
   lower, was re-centred by R2 of the shaper, from 14.84 to 14.05 um: the held
   amplitude went from 93.5 to 98.5 mV at tt, 86.4 to 91.0 mV at ss_hot and 100.8
   to 106.2 mV at ff_cold (``channel`` at the three corners on commit 2eec6a8
   with the former R2, and on commit 491efe4).

Input coupled to the folded node
   Cause: the extraction holds 172 fF between ``in`` and ``fold``, and the cascode
   gives ``fold`` a gain of about 13 from ``in``, so the coupling acts as about 2 pF
   at the input. An extraction of a copy of the layout without the Metal3 drain
   verticals still gave 170 fF, so the coupling lies between the drain contacts'
   metal and the gate poly beside it inside each finger, not where the verticals
   cross the gate straps (Magic's extraction of the copy, by hand). Fix: the drain
   band covers 16% of each finger rather than 40%, which gives 158 fF. The rest is
   part of the device as drawn and stays in every run, since the extraction holds
   it.

Feedback resistor on open substrate
   Cause: Rf lay beside the input device with no tie near it, and its ``fb`` end is
   the input node, so substrate noise reached the input through Rf's capacitance to
   the substrate. Fix: a p-tap guard ring around the five parts, tied to ``vss`` by
   Metal3 down the left edge to the sink's ring.

Feedback join in no netlist
   Cause: ``fb`` was on TopMetal1 over Cf and ``in`` on Metal2 at the far edge of the
   array, about 100 um apart, and the wire that joins them in the level above was in
   no netlist. Fix: the two pins lie side by side, 0.6 um apart. The join, 1.6 um of
   Metal2 between them, is in ``spice/ishape_core.spice`` as 0.19 fF to ground and
   0.01 fF to the CSA output, from the kit's Metal2 area and fringe capacitance in
   Magic's extraction rules and the 2.5 um to the output's Metal5 on Cf.

Real-number model
-----------------

``model/ishape.sv`` holds one channel as its equations: the sum of the CR-RC²
responses of the hits, with the gain, peaking time, onset delay and order of each
range, onto the baseline of the range; the hold capacitor following that through a
first-order lag in track and drooping in hold; the pedestal and one Gaussian noise
draw landing on it as the switch opens; and the buffer following it through a
second lag, with its gain, offset and the channel's own baseline draw. The model
steps every 0.1 ns. The shape is u^n exp(n (1 - u)), u being the time since the
hit less the delay over the peaking time less the delay, whose peak is exactly 1.
The fit takes the order from how much of the half-height width lies before the peak
and the delay from that width, so a pulse of the shape is fitted exactly, and the
textbook CR-RC² with equal time constants fits order 2 with no delay (tests in
``tests/fit.test``).

The model bench (``bench/model.tcl``) runs four decks at signoff's corner. The
front end is taken at the shaper's output in a tracked run of the whole channel, so
that the shaper sees the CSA's output resistance and the track-and-hold as its load.
It is taken at mid scale, 100 fC in high gain and 800 fC in low gain, so that the
model stands for the whole range and the comparison at 20 fC also weighs the
channel's own non-linearity. The track-and-hold and its buffer run alone, driven from
the bias cell's vref through 50 ohm with steps of -0.1 and -0.6 V, which give the
buffer gain and offset, the pedestal and its slope with the level, the two lags and
the droop. ``.noise`` at ``out`` in each range gives the ENC, and ten mismatch
samples of the tracked output level (seeds 1 to 10, the corner's libraries with
their mismatch sections) give the baseline spread of each range. The channel bench
then gives the transistors' held amplitude for 20 fC in high gain.

Every figure of this section is on the extracted csa with the other cells as
schematics. At tt the first fit met ``model_peak``: the model holds 99.20 mV against 99.21 mV
on the transistors, an error of 0.009% (bench ``model`` at tt). The fitted peaking
at the shaper's output is 23.2 ns in high gain and 23.1 ns in low gain, of orders
2.57 and 1.81, against 25.2 and 25.0 ns at ``out``, so the two lags of the
track-and-hold (0.58 and 1.73 ns) carry the rest. The fit's ENC is 1429 e in high
gain, within 0.3% of the ``noise`` bench's 1433 e, and 3190 e in low gain. The
spread of ten samples is 9.7 mV in high gain against 10.7 mV from the 30 samples of
``baseline_sigma``. The bench takes 69 s at tt on one thread.

Failures met while it was built:

- Icarus Verilog 13 elaborates neither associative arrays with string keys nor a
  ``case`` on a string, and its run stops with an operand width error on the latter.
  The parameter file is read by a function that scans it for one name at a time,
  and compares names with ``==``.
- The first draws of ``$random`` from nearby seeds lie close together, so 64
  channels of seeds 1 to 64 gave a baseline spread of 26.7 mV from a parameter
  file of 10 mV. Each channel now throws away eight draws first, and the spread
  came to 10.4 mV.
- ngspice's ``echo`` keeps six significant digits, which left the pedestal with
  three. The hold deck now takes the differences (spans, pedestal, droop, delays)
  before it prints them.
- Over 900 ns of hold the droop at tt was below the simulator's resolution (0 and
  1 uV in the two runs). The hold run now lasts 10.4 us and the droop is taken over
  9.9 us.
- A hold at the low-gain peak was timed before that at the high-gain peak, and the
  negative delay stalled the testbench after five of its checks. Each read now has
  its own branch.
- The textbook CR-RC² with no delay fitted a delay of -3e-13 s, which the fit
  refused as outside the peaking time. A delay within 1% of the peaking time below
  zero is now taken as rounding and set to zero.
- The records formatter took the amplitude per fC of a point as an integer
  quotient when both numbers were whole, and gave an infinite spread in electrons
  for 100 mV at 160 fC (its test). The quotient is now taken in floating point.

The model was checked against four planted slips before one was chosen as the
circuit fault that it must see. Each is a hand run of bench ``model`` at tt on a copy
with the one change.

.. list-table::
   :header-rows: 1

   * - slip
     - model (mV)
     - transistors (mV)
     - ``peak_error_pct``
     - what moved
   * - op-amp tail M5 25 um for 250 um
     - no fit
     - not run
     - not measured
     - the pulse rings and peaks at 45 ns, outside the shape
   * - op-amp output source M7 40 um for 400 um
     - 105.81
     - 104.16
     - 1.58
     - the low-gain fit at 800 fC peaks at 43.9 ns, because A1 can no longer
       source the current of full scale
   * - Rpz 10.449 um for 104.49 um
     - 100.77
     - 101.71
     - 0.93
     - the baseline spread rises from 9.7 to 37 mV
   * - Ch 3.16 um wide for 31.6 um
     - 97.39
     - 99.09
     - 1.71
     - the pedestal grows, and differs between the 50 ohm source and A2
   * - Ci2 193.7 um long for 19.37 um
     - 32.62
     - 32.59
     - 0.11
     - peaking 40.6 and 43.5 ns, gain 1.63 and 0.214 mV/fC

No single slip moved the model against the transistors by 3%, because the model is
refitted at each run and follows a slip of any block. The fault kept,
``shaper_ci2_decimal``, is the last. It moves the model's peaking time and gain,
and the row ``peaking_low`` of the short ``pulse`` bench catches it (45.2 ns at tt
and 37.0 ns at ff_cold, against 35 ns, bench ``pulse`` at both corners on the copy).

Four repairs were made to the model and its bench afterwards. Every figure of the
notes below is from ``signoff sim signoff/ishape.toml model --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2`` on commit a6f813f (bench at a corner,
extracted csa), unless it names another run.

No clipping over full scale
   Cause: the model added the shaped pulse of any charge to the baseline, so a hit
   over full scale held a level far below what the channel reaches. Driven at ten
   times full scale, the shaper's output stops at 8.2 mV in high gain and 9.4 mV
   in low gain at tt, and ``out`` at 75.2 and 75.8 mV, the bottom of the buffer's
   swing.
   Fix: ``bench/model_swing.spice`` tracks the channel for 2000 fC in high gain and
   16000 fC in low gain, and the fit takes the lowest level of the shaper's output
   and of ``out`` after the hit as the range's two floors. A run whose swing
   exceeds 80% of the fitted gain times its charge did not clip, and the fit stops
   on it. The model keeps the shaper's sum at or above the shaper floor and the
   buffer's target at or above the output floor, so a hit of 2000 fC in high gain
   holds 1695.7 mV at tt. The floors follow the shaper's own swing, so the overload
   clamp being added to the shaper will move them without a change to the model.
   The model returns from an overload at once, unlike the channel, whose low-gain
   recovery takes several microseconds.

Baseline spread drawn from the seeds of ``baseline_sigma``
   Cause: the ten mismatch samples of the spread had seeds 1 to 10, which are
   samples 1 to 10 of the row ``baseline_sigma``, and ten samples leave the
   sigma uncertain by about 24% rms.
   Fix: 30 samples with seeds 101 to 130. Each sample's run lasts 503 ns with a
   10 ns step, in place of 1003 ns with 1 ns, which leaves both levels unchanged to
   six digits (hand runs of ``bench/model_spread.spice``, seed 101 at tt and
   seeds 101 and 117 at ss_cold), so the 30 samples take 30 s at tt against 28 s
   for the ten before. The spread at tt is 9.39 mV in high gain and 9.29 mV in low
   gain, against 9.65 and 9.48 mV from the ten samples and 10.7 mV from the 30
   samples of ``baseline_sigma``.

Pedestal of a track-and-hold driven through 50 ohm
   Cause: the hold deck drove the track-and-hold and its buffer alone, from the
   bias cell's vref through 50 ohm with a behavioural source, so the pedestal
   (-0.222 mV at tt) was the one of a stiff source and not of A2, whose output
   takes its own share of the switch's charge.
   Fix: the front-end deck holds the channel at the peak of each mid-scale pulse
   and, with no charge, at the same instant, and reads the hold capacitor 150 ns
   later. The step on the hold capacitor as the switch opens is the pedestal. At
   tt it is +6.6 uV at 1.772 V and -8.2 uV at 1.274 V in high gain, and +149.5 uV
   at 1.666 V and -108.5 uV at 1.179 V in low gain. The ranges differ although the
   switch and A2 are the same, so the model has a pedestal line for each range.
   The same holds give the buffer's gain and offset (0.99965 and -0.145 mV at tt),
   the two lags come from the tracked 100 fC pulse by least squares (0.47 and
   1.33 ns at tt, against 0.58 and 1.73 ns from the steps of the old deck), and a
   10 us hold of the high-gain baseline with a 10 ns step gives the droop
   (3.645 V/s at ss_hot, against 3.648 V/s with a 1 ns step in a hand run of the
   same deck). ``bench/model_hold.spice`` is removed.

One point of comparison
   Cause: ``peak_error_pct`` judged the model at 20 fC in high gain alone, which
   leaves its low end, its full scale, its shape after the peak and the low-gain
   range untested.
   Fix: ``bench/model_points.spice`` holds the channel as the ``channel`` bench
   does, at the peak of its own tracked pulse on the hold capacitor, read 1 us
   later against a baseline held at the same instant and scaled by the injected
   charge, for 20 fC and 2 fC in high gain, 20 fC in high gain 3 ns after the peak
   and 1600 fC in low gain. A baseline held in the same range at the same instant
   is run once. The model's testbench holds each point in the same way, and the
   bench prints the four errors, judged by ``model_peak`` at tt and by
   ``model_small``, ``model_full_scale`` and ``model_late`` at every corner. The
   deck gives 99.2094 mV for 20 fC at tt, as the ``channel`` bench does. The
   model is fitted at the corner at which the bench runs, so these rows hold at the
   corner at which the model was fitted.

.. list-table::
   :header-rows: 1

   * - error (%)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - 20 fC, high gain (``peak_error_pct``)
     - 0.032
     - 0.044
     - 0.015
     - 0.058
     - 0.027
   * - 2 fC, high gain (``small_error_pct``)
     - 0.026
     - 0.062
     - 0.021
     - 0.070
     - 0.020
   * - 1600 fC, low gain (``full_scale_error_pct``)
     - 0.58
     - 0.44
     - 0.53
     - 0.60
     - 0.62
   * - 20 fC, high gain, 3 ns late (``late_error_pct``)
     - 0.43
     - 0.36
     - 0.35
     - 0.54
     - 0.27

The model reads high at every point. At full scale in low gain the channel holds
966.7 mV at tt against the model's 972.3 mV, since the model is linear from its fit
at 800 fC and the channel compresses near the bottom of its swing. Held 3 ns late,
the channel holds 96.12 mV and the model 96.54 mV, so the model's pulse falls
slightly more slowly after the peak. With the lags and buffer now taken from the
channel, ``peak_error_pct`` at tt rose from 0.009% to 0.032%. The fitted floors
and spread at each corner are:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - shaper floor, high gain (mV)
     - 8.2
     - 7.2
     - 11.2
     - 5.9
     - 10.4
   * - shaper floor, low gain (mV)
     - 9.4
     - 8.1
     - 12.1
     - 7.3
     - 11.1
   * - output floor, high gain (mV)
     - 75.2
     - 69.5
     - 101.6
     - 57.3
     - 84.2
   * - output floor, low gain (mV)
     - 75.8
     - 69.9
     - 102.2
     - 58.0
     - 84.7
   * - baseline spread, high gain (mV)
     - 9.39
     - 8.01
     - 7.30
     - 11.56
     - 10.58
   * - baseline spread, low gain (mV)
     - 9.29
     - 7.97
     - 7.24
     - 11.41
     - 10.44

The bench took 92 s at tt, 109 s at ss_cold, 99 s at ss_hot, 96 s at ff_cold and
99 s at ff_hot, two corners at a time, and 95 s at tt alone, against 75 s at tt
before. At tt alone the held points take 40 s, the 30 spread samples 30 s, the
front end 11 s, the swing runs 4 s and the model's testbench 6 s, as it now holds
eight points of three copies each (its 200 noise holds were shortened to 20 ns
each to keep it there). On a copy with the planted fault ``shaper_ci2_decimal`` the
model follows the circuit and holds 32.60 mV against 32.59 mV on the transistors
for 20 fC at tt (bench ``model`` at tt on the copy). The fault's row,
``peaking_low``, is on the ``pulse`` bench, which was not changed or run here.

A third round of repairs made the model hold what the channel holds over full
scale and after an overload. Each note names its run. Runs named *hand run* here
are bench decks of the ``model`` bench, or short decks like them, run by ngspice in
a folder of their own with the corner's header of a ``model`` bench run.

Clipped level from a tracked run
   Cause: the floors came from the lowest levels of a tracked run at ten times full
   scale, but a clipped pulse held at the strobe sits above them. The model held a
   flat 1613 mV for any clipped high-gain charge at tt (sign-off on commit
   9925a2c), where the transistors hold 1456.6 mV at 400 fC (bench ``model`` at tt
   on commit cb1979b).
   Fix: the front end holds the channel over full scale at the strobe of the
   mid-scale pulse, and the model's shaper follows a clamp through the held levels
   against the linear pulse. The shaper floor is gone, and the output floor stays.
   The hold capacitor is read 50 ns after the hold to keep the clipped runs short.
   At tt 400 fC held 0.321057, 0.321053 and 0.321054 V on it 50 ns, 150 ns and 1 us
   after the hold (hand run on the netlists of cb1979b).

No memory of an overload
   Cause: 1 us after 16000 fC in low gain the transistors held 46.5 mV away from
   the baseline, and 3.2 mV after 2000 fC in high gain (bench ``model`` at tt on
   commit cb1979b), while the model was back at once.
   Fix: the swing deck tracks each range for 20 us after ten times full scale, and
   the fit takes the shaper's level per fC 1 us after the hit and its time to fall
   to 1/e of that. A hit adds the tail weighted by one less its shape, so the pulse
   keeps its peak.

Offsets drawn apart
   Cause: each range drew its own baseline offset, while the tracked levels of the
   two ranges correlate at 0.979 to 0.992 over the 30 mismatch samples of the fit
   (bench ``model`` at the five corners on commit eb382fb).
   Fix: one offset a channel of the high-gain sigma, and in low gain a second draw
   of the sigma of the low-gain level less the high-gain one (5.27 and 1.08 mV at
   tt). The model's 64 channels then correlate at 0.977 to 0.991.

Clamp of three holds
   Cause: held at 1.5, 3 and 10 times full scale, the clamp was a straight line
   from 300 to 600 fC in high gain, and the channel's held level bends there
   (0.378, 0.321 and 0.256 V at 300, 400 and 600 fC, hand runs at tt on the
   netlists of cb1979b). The model read 1.13% low at 400 fC and 1.67% low at
   4000 fC (bench ``model`` at tt on commit cb1979b).
   Fix: more holds. The op-amp at its rated lengths (merged in commit 678892c) made
   the bend steeper: at tt the held level falls from 0.362 to 0.275 and 0.219 V at
   350, 400 and 450 fC (hand runs on the netlists of 678892c). Seven holds a range
   still left the model 1.42% high at 4000 fC at ff_hot and 1.36% high at 400 fC at
   ff_cold (bench ``model`` at the five corners on commit 1714b37), so the front
   end now holds nine a range, at 1.5, 1.7, 1.9, 2.2, 2.6, 3.2, 4.5, 6.5 and 10
   times full scale. The largest error over full scale was then 0.91% (bench
   ``model`` at the five corners on commit eb382fb).

Late holds read high
   Cause: held 3 ns after the peak, the model read 96.21 mV against 95.73 mV on the
   transistors, 0.50% high (bench ``model`` at tt on commit cb1979b). The pulse's
   shape was not the cause: from 3 to 15 ns after the peak the fitted shape lies
   within 0.09% of the peak of the transistors' shaper output in high gain and
   0.21% in low gain (the tracked pulses of the same run). The switch opens after
   the edge of ``hold``: the mid-scale pulse held 3, 6 and 10 ns late holds the
   level that the tracked capacitor reaches 0.42, 0.44 and 0.44 ns after the edge
   in high gain, and 0.40, 0.43 and 0.44 ns after it in low gain (hand runs at tt
   on the netlists of cb1979b).
   Fix: the front end holds each range 6 ns after its peak, and the fit takes the
   aperture delay from the tracked capacitor. The model opens its switch that long
   after ``hold`` rises. The late error at tt fell to 0.057% (bench ``model`` at tt
   on commit 3dcedc7).

Peak read one step late
   Cause: the testbench read its tracked copy at the model's own steps, before or
   after that step's update, so the model's peak on the hold capacitor came out
   0.1 ns late at tt (24.7 ns, and 24.6 ns read between steps), and a hold 6 ns
   late missed its check by 0.25 mV (the model fitted by bench ``model`` at tt on
   commit cb1979b).
   Fix: the testbench reads halfway between the model's steps.

Charges off nominal
   Cause: the clipped holds and the tail runs set the step for their charge on the
   nominal injection capacitor, which follows the corner. At ff_cold 1.5 times full
   scale came to 271 fC, which did not clip (0.515 V held against 0.520 V
   unclipped), so the fit stopped. At ss_cold the tail ran at 17258 fC, and the
   tail grows less than the charge there, so the low-gain tail at 16000 fC read
   about 7% low (``tail_lg_error`` of 0.70 at ss_cold and 0.66 at ss_hot and
   ff_hot, bench ``model`` at the four corners but tt on commit 3dcedc7).
   Fix: each step is scaled by the injection of the mid-scale run, or of the
   tracked swing run for the tail.

Scale lost to ``linearize``
   Cause: the swing deck took the tail's scale from a vector of the tracked run
   after ``linearize`` had made a new plot current, and ngspice stopped with 'RHS
   invalid' at every corner (bench ``model`` at the five corners on commit 678892c).
   Fix: the scale is kept in a vector made before the first run.

Track lag left out of the clamp
   Cause: over full scale the clamp is steep, and the hold capacitor lags the
   shaper, so it does not hold the clamp of the pulse at the instant the switch
   opens. The testbench's check of 400 fC at tt missed by 0.74 mV against its
   0.5 mV (bench ``model`` at the five corners on commit 1714b37).
   Fix: the fit pairs each held level with the pulse one track lag before the
   switch opens, and the check runs the clamped pulse through the lag in the
   model's steps.

Every tail kept in the sum of hits
   Cause: with its tail a hit counted until the tail had fallen through 20 time
   constants, 128 us in low gain at tt, so with a hit every 1 us the model summed
   all 64 kept hits at every 0.1 ns step, against about two before, and the
   testbench of ``make model-records`` was stopped unfinished after 2 minutes.
   Fix: a hit's pulse counts for 50 peaking times as before, and then its tail, by
   then a plain exponential, is folded into one decaying sum a range. The model's
   testbench printed the same figures to the last digit on the tt fit of commit
   eb382fb, and the records' testbench ran in 10 min 54 s on that fit (hand runs of
   both in Icarus).

Tail after every hit
   Cause: the overload tail was fitted per fC of the whole charge at ten times full
   scale and added after every hit, so a hit within the range left one too. With a
   hit every 1 us the low-gain tails (6.4 us) piled up, and over 200 hits the held
   amplitude's rms grew with the charge to 20745 e at 1600 fC, against about
   3400 e of noise, while the low-gain gain over 100 charges read 0.6239 mV/fC
   (``make model-records`` on commit 3b84ef0). On the transistors two hits of half
   full scale 200 ns apart read within 0.12% of a lone hit (``pileup``).
   Fix: the tail is fitted per fC beyond full scale (200 fC in high gain, 1600 fC in
   low gain) and added for the charge beyond it, so a hit within the range leaves
   none. The low-gain rms is 3178 to 3710 e at every charge and the gain
   0.6049 mV/fC, and the model's rows are unchanged at tt (``make model-records`` on
   commit 73a7ee8).

The bench now takes 3.7 to 4.2 minutes a corner, two corners at a time (bench
``model`` at the five corners on commit eb382fb), against 2.6 minutes at tt alone
on commit cb1979b. The nine holds a range over full scale, the late holds and the
ninth held point (20 fC, 6 ns late) add to the front end and the points.

Wake-up figure of the power bench
---------------------------------

The ``power`` bench printed a ``wake_us`` of 3.8 to 5.9 us, the last time within its
60.3 us run at which ``out`` fell within 10 mV of its idle level. The run of the
``wake`` bench (``make characterisation``) showed that ``out`` was then only passing
that level on its way to the top of its swing, because after power-down the CSA
rests there until Rf has charged the 33 pF pad back to its awake level, which takes
60 to 106 us. No row judged the figure. ``power`` now prints only the idle power and
the supply in power-down, and the wake-up time comes from ``wake``, which waits for
the baseline within 1 mV and for a 20 fC pulse within 1% of an awake channel.

Gate voltage of the rail-to-rail switches
-----------------------------------------

The SG13G2 Process Specification (sections 2.4 and 2.5) rates VGS at 3.3 V at
27 C for HV NMOS of L 0.6 um or more and HV PMOS of L 0.5 um or more, and gives no
rating for shorter devices. The power-down switches and inverter of ``bias``, the
range switches and inverter of ``shaper_rc`` and the switches, dummies and drivers
of ``track_hold`` were drawn at 0.45 um (NMOS) and 0.4 um (PMOS), and their gates
swing from rail to rail. The ``stress`` bench (netlists of commit 0ec7952,
``signoff sim signoff/ishape.toml stress --corner ff_cold``, which also runs the
ff_cold corner at 85 C, extracted csa) found 43 of the channel's 86 MOS shorter than
rated, and every one of these switches at 3.6 V to 3.76 V of |VGS| or |VGD|.

Each was moved to the rated length with its width scaled by the same factor, so
that W/L, and with it the on-resistance, stays as it was. The dummies of the hold
switch keep half the width of their switch at the same length.

.. list-table::
   :header-rows: 1

   * - cell
     - device
     - before (W/L, um)
     - after (W/L, um)
   * - ``bias``
     - M15 (PMOS of the ``enable`` inverter)
     - 2 / 0.4
     - 2.5 / 0.5
   * - ``bias``
     - M16 (NMOS of the ``enable`` inverter)
     - 1 / 0.45
     - 1.35 / 0.6
   * - ``bias``
     - M17 (``ibias`` to ground)
     - 2 / 0.45
     - 2.7 / 0.6
   * - ``bias``
     - M18, M22, M23, M24, M25 (gate lines to ground)
     - 1 / 0.45
     - 1.35 / 0.6
   * - ``bias``
     - M19, M20 (PMOS gate lines to vdd)
     - 1 / 0.4
     - 1.25 / 0.5
   * - ``bias``
     - M21 (foot of the vref divider)
     - 20 / 0.45, 2 fingers
     - 26.7 / 0.6, 2 fingers
   * - ``shaper_rc``
     - Mrxn, Mrxp (Rx switch)
     - 15 / 0.45, 30 / 0.4
     - 20 / 0.6, 37.5 / 0.5
   * - ``shaper_rc``
     - Mcxn, Mcxp (Cx switch)
     - 60 / 0.45, 120 / 0.4
     - 80 / 0.6, 150 / 0.5
   * - ``shaper_rc``
     - Minvp, Minvn (range inverter)
     - 2 / 0.4, 1 / 0.45
     - 2.5 / 0.5, 1.35 / 0.6
   * - ``track_hold``
     - M1, M2 (hold switch)
     - 8 / 0.45, 24 / 0.4
     - 10.8 / 0.6, 30 / 0.5
   * - ``track_hold``
     - M3, M4 (dummies)
     - 4 / 0.45, 13.2 / 0.4
     - 5.4 / 0.6, 16.5 / 0.5
   * - ``track_hold``
     - M5, M6 (first driver)
     - 5 / 0.4, 2 / 0.45
     - 6.25 / 0.5, 2.7 / 0.6
   * - ``track_hold``
     - M7, M8 (predriver)
     - 2.5 / 0.4, 1 / 0.45
     - 3.15 / 0.5, 1.35 / 0.6
   * - ``track_hold``
     - M9, M10 (``track_n`` driver)
     - 8 / 0.4, 3 / 0.45
     - 10 / 0.5, 4 / 0.6
   * - ``track_hold``
     - M11, M12 (delay pass gate)
     - 0.6 / 0.45, 1.5 / 0.4
     - 0.8 / 0.6, 1.9 / 0.5
   * - ``track_hold``
     - M13, M14 (``track_p`` driver)
     - 12 / 0.4, 2 / 0.45
     - 15 / 0.5, 2.7 / 0.6

The benches that these devices can move were run at tt, at ss_hot, where the
switches are slowest and their on-resistance largest, and at ff_cold, before the
change on the netlists of commit b2dfddc and after it on those of commit ea189c8
(``signoff sim signoff/ishape.toml BENCH --corner CORNER``, extracted csa). Each
stability figure is the least over the four combinations of detector capacitance
and range, and over tracking and holding.

.. list-table::
   :header-rows: 1

   * - figure
     - tt before
     - tt after
     - ss_hot before
     - ss_hot after
     - ff_cold before
     - ff_cold after
   * - held amplitude, 20 fC (mV)
     - 98.49
     - 98.43
     - 91.02
     - 90.95
     - 106.23
     - 106.21
   * - held amplitude against hold time (%/ns)
     - -0.108
     - -0.222
     - -0.137
     - -0.192
     - -0.152
     - -0.162
   * - peaking time, high gain (ns)
     - 25.8
     - 26.0
     - 31.8
     - 32.0
     - 21.2
     - 21.2
   * - peaking time, low gain (ns)
     - 25.8
     - 26.0
     - 31.8
     - 32.0
     - 20.96
     - 21.16
   * - peaking difference of the ranges (%)
     - 0
     - 0
     - 0
     - 0
     - 1.13
     - 0.18
   * - gain, high gain (mV/fC)
     - 4.936
     - 4.936
     - 4.550
     - 4.548
     - 5.332
     - 5.332
   * - gain, low gain (mV/fC)
     - 0.6033
     - 0.6086
     - 0.5726
     - 0.5796
     - 0.6408
     - 0.6450
   * - INL, high gain (% of range)
     - 0.026
     - 0.031
     - 0.096
     - 0.119
     - 0.066
     - 0.071
   * - INL, low gain (% of range)
     - 0.140
     - 0.133
     - 0.116
     - 0.110
     - 0.140
     - 0.134
   * - idle power (mW)
     - 17.96
     - 17.96
     - 16.19
     - 16.19
     - 19.79
     - 19.79
   * - supply current 90 to 100 us after entering power-down (uA)
     - 0.328
     - 0.328
     - 0.328
     - 0.328
     - 0.256
     - 0.256
   * - supply current, power-down solved from the start (nA)
     - 1.0
     - 47.2
     - 1.8
     - 1.8
     - 3.7
     - 3.8
   * - phase margin, CSA (deg)
     - 87.1
     - 87.2
     - 85.1
     - 85.1
     - 89.6
     - 89.6
   * - phase margin, first integrator (deg)
     - 73.6
     - 73.8
     - 76.2
     - 76.2
     - 70.0
     - 70.5
   * - phase margin, second integrator (deg)
     - 86.4
     - 86.7
     - 89.5
     - 90.2
     - 83.1
     - 83.1
   * - phase margin, buffer (deg)
     - 77.0
     - 77.0
     - 79.4
     - 79.4
     - 73.2
     - 73.2

Gain, peaking, power and the margins move by 1.2% or less, and the INL by 0.023
points of range or less. The low-gain gain rises by 0.9% at tt and 1.2% at ss_hot, because the longer Rx switch conducts a little better at equal W/L, and it
stays within the specification's 15%. The held amplitude depends twice as much on
the hold instant at tt, because the slower edge of the larger switch gates shifts
the instant at which the switch opens, and it was not retimed. The INL at ff with
85 C (``linearity`` at ff_cold with ``--at temp=85``) went from 0.230% to 0.251%
against the row's 1%. The settled power-down current at tt rose from 1.0 nA to
47 nA, under the row's 1 uA, and was not traced further. The pedestal, the
``strobe`` and ``droop`` characterisation and the crossings were not run again.

After the change 12 of the 86 MOS are shorter than rated, and the ``stress`` bench
(commit ea189c8) still found six of them above 3.3 V, all in devices that set the
gain, noise and margins of the CSA and the op-amps, which were left as drawn. The
CSA's input device (0.4 um) met 4.01 V of |VGS| in power-down with 300 nA drawn out
of ``in``, because nothing held the unbiased CSA, and the pad current pulled ``in``
0.4 V below ground. The power-down clamp of the CSA, merged next (commit c648336),
holds ``in`` at vdd and removes it from the list. On that commit (``stress`` at
ff_cold, which also runs 85 C) three remain:

- the CSA's cascode (0.45 um), 3.34 V of |VGS| at ff_cold and 3.47 V at 85 C, in
  power-down with 300 nA out of ``in``;
- the output NMOS of A1 (M6, 0.45 um), 3.43 V of |VGD| at ff_cold while 2000 fC in
  high gain drives A1 to its rail;
- the input device of A2 (M2, 0.4 um), 3.30 V of |VGD| at 85 C in power-down, where
  ``vref`` rises to vdd while the op-amps' inner nodes fall.

The cascode was moved to 0.6 um next (Design failures, Cascode gate in power-down),
and the op-amp's pair, output NMOS and output clamp after it (Design failures,
Op-amp devices above the gate rating). On commit 1e8c285 two devices remain shorter
than rated, the CSA's input device and the buffer's output NMOS, at 3.15 V of |VGD|
at most at ff_cold and 3.23 V at 85 C, and the four rows of the short devices are
met.

Leakage, overload and noise records
-----------------------------------

The notes below are from the records of ``make leakage-noise``, ``make enc-cdet``,
``make characterisation``, ``make clamp`` and ``make mismatch-draws``, run on the
extracted csa with the other cells as schematics, on netlists with the circuits of
commit b2dfddc, before the sleep clamp and the rated lengths. The Verification
document holds the same records on today's netlists.

Pad leakage silent in ``.noise``
   Cause: the fixture's ``ipad`` is an ideal current source, which ``.noise`` treats
   as noiseless, so the ENC with leakage carried only the gain that the leakage
   costs and not its shot noise. Fix: the fixture adds the shot noise of ``ileak``,
   2q times its magnitude, into ``in`` with no DC current (``rshot``, ``vshot`` and
   ``fshot``). At 300 nA either way the shot noise is 1.1 to 2.9% of the output
   noise power, and 300 nA drawn out at ff_hot gives 2107 e, most of its rise from
   1610 e being the gain it costs. Nothing changes at ileak = 0 (1520 e at tt, and
   11.65 mV of baseline sigma from the same 30 seeds as before).

Resistor temperature in ngspice's noise
   Cause: in ngspice 45 a resistor's instance ``temp`` does not set the
   temperature of its thermal noise. ``temp=0`` gave the noise of 27 C, ``temp=27``
   that of 54 C and ``temp=100`` that of 127 C, whatever ``.temp`` was, while
   ``dtemp`` and the run's temperature acted as documented (a deck of one resistor
   into a noiseless load, not kept). Fix: ``rshot`` runs at the circuit temperature
   with ``tc1`` of 1/300.15 a kelvin, so its resistance is proportional to the
   absolute temperature and 4kT/R is the same at -20 and 85 C.

ENC at the fast hot condition beyond 33 pF
   Cause: the datasheet gave the ENC against capacitance at the five corners only,
   where it reaches 2000 e at 45.9 pF or more. At ff, 3.6 V, 85 C with bcs passives,
   the condition of ``enc_fast_hot``, it rises by 33.4 e/pF and reaches 2000 e at
   37.8 pF, 4.8 pF beyond the specified pad. Fix: ``make enc-cdet`` runs that
   condition too, and its record gives the capacitance at which each column
   reaches 2000 e.

Low-gain dip while the CSA rests on its rail
   Cause: after 16000 fC the CSA output stays at the bottom of its swing for 3.7 to
   15 us. The pole-zero network passes the CSA's output level to A1 through Rpz,
   which after a normal hit cancels the CSA's decay through Rf, and a CSA resting
   on its rail does not decay. The tracked ``out`` therefore sits 31 to 54 mV under
   its baseline at the five corners, and 72.7 mV at ff, 3.6 V, 85 C, until the CSA
   leaves the rail. Fix: none. The dip lies within the low-gain recovery time, in
   which a probe is lost anyway, and the datasheet gives it.

Output clamp claimed for the buffer
   Cause: the datasheet said that each op-amp has an output clamp, and these notes
   that A1's output stays above 1.45 V. Only the op-amp cell of A1 and A2 has the
   clamp M8, and the buffer has none. A1's output falls to 1.365 V in low gain at
   ss_cold, and stays above 1.45 V in high gain only (1.453 V at ff_hot). Fix: both
   documents say so, from ``make clamp`` and the ``overload`` bench's
   ``a1_low_hg_v`` and ``a1_low_lg_v``.

Baseline sigma from one draw
   Cause: the sigma of 30 samples is uncertain by about 13% rms, and the figures of
   the datasheet came from seeds 1 to 30 alone. Fix: ``make mismatch-draws`` takes
   two further draws of 30 at tt, ss_cold and ff_cold, which lie 10 to 14% under the
   first, and the datasheet gives all three.

.. |VGD| replace:: \|VGD\|
.. |VGS| replace:: \|VGS\|
