Design review
=============

The plan of the channel was reviewed before any circuit was drawn. Each case was
worked by hand from the specification and the plan alone, and a second reading of
the plan later added two cases (S1 and S2). The figures in those failing cases are
hand estimates, not simulations. Eight more cases (L1 to L8) were found later by
running the first channel, on its schematic netlists, with the project's benches or
decks like them, and their figures are from those runs. A reading of the channel
with its drawn csa, its netlists, layout and waveforms, added cases T1 to T10, whose
figures are from runs made then and again here. Cases U1 to U9 come from a later
reading of the channel, which reran its figures from decks of its own and read its
netlists, layout and waveforms, and their failing figures are those of that reading.
Cases P1 to P8 come from a reading of the work beyond the specification (leakage
compensation and a multiplexer for a chip of 36 channels), and each names the block
that will cover it. Each finding is listed with the case that failed, its fix and
the run that covers it. The runs named are benches of ``signoff/ishape.toml``, or
make targets run outside CI. Where a run still misses its row, the row stands in
``signoff/pending`` with its figure.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - An ideal CR-RC² sized at 12.5 ns peaks at 34 to 37 ns at tt and 40 to 46 ns
       at the slow corners, because the CSA rise, the integrators' closed-loop
       poles, the buffer and the hold switch add about 10 ns.
     - serious
     - Each time constant is set from a run of the loaded chain (near 8 ns), and A1
       and A2 are sized for 300 MHz or more at ss_hot.
     - ``pulse`` at ss_hot and ss_cold
   * - R2
     - The CSA's closed-loop output resistance (about 1 kΩ) in series with R1 and the
       integrators' finite loop gain pull high gain to 3.84 to 3.92 mV/fC and the
       held amplitude to 77 mV at ss_hot.
     - serious
     - R1 was kept at 1 kΩ, about the CSA output resistance, for noise, not five
       times it. Both are counted in the differentiator, and the gain is centred at tt
       between ss_hot and ff_cold by R2 of the shaper. The gain therefore follows the
       input device's transconductance, about 1% for each ohm in its source, so that
       path is drawn at 0.04 Ω (case T1). A source follower was rejected because it
       leaves no swing at ss, -20 C with bcs capacitance.
     - ``linearity`` and ``channel`` at ss_hot, ss_cold and ff_cold
   * - R3
     - R1, Rf1, A1, the folding sink and the PMOS load were missing from the noise
       budget. Together they add about 44% to the input device's noise power, for
       2025 to 2300 e at ss_hot.
     - serious
     - Sink and load are degenerated with rppd, A1's input pair has 4 mS or more,
       and every term has its share of an 1800 e budget at ss_hot.
     - ``noise`` at ss_hot, with each device's share printed by
       ``measure/noise_shares.tcl``
   * - R4
     - A mirror from the 20 uA reference multiplies the reference device's noise by
       its ratio, for 7300 e with a ratio of 80.
     - serious
     - The gate lines of the sink and the load are filtered by rppd and cap_cmim
       below 100 kHz inside ``csa``.
     - ``noise`` at tt, with the bias devices' shares printed by
       ``measure/noise_shares.tcl``, and the wake-up
       time from power-down from ``wake`` of ``make characterisation`` (60 to
       106 us, set by the pad's recharge through Rf)
   * - R5
     - At zero detector capacitance the CSA's feedback factor is about 0.2 and the
       folding node's pole sits near crossover, for 43 to 52 degrees.
     - serious
     - A cap_cmim loads the CSA output inside ``csa``. A run of the CSA alone gave
       78 degrees at zero detector capacitance with no load, so 0.5 pF is placed
       rather than 2 pF.
     - ``stability`` (``pm_csa``) at cdet = 0 in both ranges, every corner
   * - R6
     - The integrators' op-amp reused as the hold buffer has its second pole near
       280 MHz with 2 pF, for 32 to 43 degrees.
     - serious
     - The buffer is its own cell, compensated for 2 pF. A2's loop is judged with
       Ch behind the hold switch.
     - ``stability`` (``pm_buffer``, ``pm_integrator2``) at every corner
   * - R7
     - A1's noise gain is higher in high gain, so high gain peaks 2 to 4 ns later and
       the ranges differ by 10 to 14% at ss_hot.
     - serious
     - Cx is trimmed so that the two ranges peak together, and the Cx branch has its
       own switch with Rsw·Cx under 0.5 ns at ss_hot.
     - ``pulse`` at ss_hot and ff_cold
   * - R8
     - The hold pedestal (about +5 mV at ss_hot, +11 mV at ff, 3.6 V, 85 C) moves the
       held amplitude for 20 fC to about 84 mV.
     - minor
     - Half-size dummy switches, both halves opened together, and the held
       amplitude taken against the held baseline.
     - ``channel`` at every corner, tracked and held amplitudes in its log
   * - R9
     - A model fitted to a CSA run and a shaper run driven from an ideal source
       misses the CSA output resistance and reads 5% high.
     - minor
     - The model's parameters come from a CSA-with-shaper run.
     - ``model`` at tt: the pulse is taken at the shaper's output in a tracked run
       of the channel, and ``model_peak`` reads 0.009%
   * - R10
     - Fourteen short transients for linearity, slowed four to five times by an
       extracted input device, put CI's time at risk.
     - minor
     - At most eight transient analyses a range.
     - ``linearity`` (eight a range). With the drawn csa as Magic extracts it, one
       instance a finger, ``channel`` ran 7.5 times slower, so the channel benches
       simulate the extraction with parallel fingers merged (``layout/merge.tcl``),
       and a whole ``signoff run signoff/ishape.toml`` takes under 3 minutes on 8
       cores
   * - R11
     - The gain spread was budgeted as ±10% for Cf, while the cap_cmim corners move
       it by -9.1% and +11.1%.
     - minor
     - Budgeted as -9.1% and +11.1%.
     - ``linearity`` at ff_cold
   * - S1
     - ENC was budgeted at ss_hot, yet ff at 3.6 V and 85 C with bcs passives is as
       hot with a peaking near 22 ns, and series noise power grows as peaking falls.
       About 2100 e is expected there for a design that just meets 1800 e at ss_hot.
     - serious
     - ENC gets its own row at ff, 3.6 V, 85 C with bcs passives (``enc_fast_hot``,
       the ff_cold corner run at 85 C). The row first read 2228 e (sign-off run,
       schematic), and the CSA
       (1.8 mA, Cf of 1.6 pF) and the shaper were resized for it.
     - ``noise`` in the row ``enc_fast_hot``
   * - S2
     - Gain and INL read from the tracked peak miss the hold switch, whose charge
       injection changes with signal as its PMOS half turns off near 0.5 V, and the
       fixed strobe delay that a real system has.
     - serious
     - ``linearity`` finds the small-signal peak time in one track run and holds
       all seven charges at that instant, fitting the held voltages at ``out``.
     - ``linearity`` at every corner
   * - L1
     - The CSA output rests Vsg of the input device under vdd, 0.50 V at ff and
       85 C. The load's degeneration took 0.3 V of it, and the load (600 um, L 2 um,
       0.3 mA, vdsat 0.24 V) fell into triode, so charge was lost to the pad: 81.6 mV
       held for 20 fC at ff, 3.0 V, 85 C with wcs passives, and 0.96% high-gain INL at
       ff, 3.6 V, 85 C with bcs passives.
     - serious
     - The load carries 0.15 mA in weak inversion (1200 um, L 1 um, vdsat 0.14 V) with
       the same 1 kΩ degeneration, so its noise is unchanged and it keeps 0.34 V at
       ff, 85 C. The fifth corner ``ff_hot`` runs every row there, and the project
       row ``inl_high_fast_hot`` keeps the high-gain INL at ff, 3.6 V, 85 C with bcs
       passives.
     - ``channel`` and ``linearity`` at ``ff_hot``; ``inl_high_fast_hot``
   * - L2
     - ENC at ff, 3.6 V, 85 C with bcs passives read 1958 e on the schematic and rose
       35 e for each pF at the input, so extracted wiring would have failed the row.
     - serious
     - R1 from 2.5 to 1 kΩ with the differentiator and A1's gain kept, and a 5%
       longer time constant, for 1796 e on the schematic and 1729 e with the
       extracted csa. The input net carries 547 fF of wiring.
     - ``enc_fast_hot``
   * - L3
     - Detector leakage moves the CSA output by Rf times the current. With the load
       of L1 short of headroom, 100 nA drawn out of ``in`` cost 5% of the high-gain
       amplitude at tt and 15 nA cost 5% at ff, 3.0 V, 85 C, where 50 nA pushed in
       raised it 10%.
     - minor
     - Fixed with L1. The leakage tolerated in each direction is recorded in the
       verification record. Compensation is not built.
     - ``make leakage`` (outside CI)
   * - L4
     - The noise bench's per-device lines were read as device totals, while the kit's
       compiled models print one line a noise component and one more line that
       repeats another value.
     - minor
     - ``measure/noise_shares.tcl`` sums each device's components, skips the
       repeated line and fails unless the sum equals the total within 1%.
     - ``noise`` at every corner (``post.log``)
   * - L5
     - The benches held at the peak of the tracked ``out``, which lags the hold
       capacitor by the buffer. Holding 2 ns earlier gave 1.3% more at tt.
     - minor
     - The hold instant is the peak on the hold capacitor, and ``channel`` prints
       the held amplitude 2 ns either side and its slope against the strobe time.
     - ``channel`` and ``linearity`` at every corner
   * - L6
     - The buffer's output kinked by about 20 mV near 0.78 V while it tracked a
       falling full-scale pulse at tt, and at ff, 3.6 V, 85 C its input stage kicked
       the hold capacitor, for 1.1% high-gain INL.
     - serious
     - The buffer slewed at 77 V/us against edges of 0.09 V/ns. It is now a PMOS pair
       into a mirror with 0.8 pF of compensation, 230 V/us both ways, with no
       input-pair handover.
     - ``linearity`` at every corner and ``inl_high_fast_hot``
   * - L7
     - The stability bench restated the top level and the shaper, so a change of
       ``spice/ishape.spice`` (such as the drawn csa) did not reach it.
     - serious
     - ``spice/ishape_core.spice`` takes both ends of every loop as ports.
       ``spice/ishape.spice`` closes the loops and the stability bench opens them on
       the same netlist.
     - ``stability`` at every corner
   * - L8
     - Every run printed warnings that a resistor's voltage to its body exceeds the
       model's ``vmax``.
     - minor
     - None needed. The kit leaves ``vmax`` at its 9.9e9 V default and the warnings
       come from Newton iterates before the operating point converges. Converged,
       no resistor end is more than vdd from its body.
     - ``channel`` at tt (its log)
   * - T1
     - The input device's ring and sources reached ``vdd`` through one via stack at
       each end of a 0.42 um Metal3 strap, ``in`` reached the gates through two Via1,
       and R2 returned through one Via1 and 100 um of 0.5 um Metal1. The
       capacitance-only extraction merged these nets. With their resistance (40.6,
       6.7 and 27 Ω) the held amplitude at tt fell from 93.6 to 66.4 mV and ENC rose
       from 1510 to 2579 e.
     - serious
     - Via arrays and Metal3, Metal4 and TopMetal1 plates feed the sources (0.04 Ω),
       a Metal4 and Metal5 gate bus reaches every gap between units (0.75 Ω), and R2
       returns through via arrays and a Metal3 band (3.2 Ω with its own contacts).
       The extraction keeps wire resistance, reduced by ``layout/merge.tcl``.
     - every bench, on Magic's extraction with wire resistance
   * - T2
     - ``fb`` and ``in`` were about 100 um apart, and the wire that joins them in the
       level above was in no netlist.
     - minor
     - The pins lie 0.6 um apart, and the join's 0.19 fF to ground and 0.01 fF to
       the CSA output are in ``spice/ishape_core.spice``.
     - every bench
   * - T3
     - The input device's source and well are on ``vdd`` while the pad returns to
       ground, so ``in`` follows ``vdd``: 258 V/V from ``vdd`` to ``out`` at the
       shaper's peak frequency at tt, 52 fC a mV of supply, and 1477 e rms for each
       nV/rtHz of white supply noise.
     - serious
     - Stated in the datasheet. A supply of the input devices' own comes with the
       leakage compensation, with a row of 50 e rms a nV/rtHz on ``vdd``.
     - ``psrr`` at every corner, with its stretch row ``supply_noise_stretch``
   * - T4
     - After 2000 fC in high gain, A1 rails, A2 winds up and ``out`` rose 1.0 V above
       its baseline at tt and 1.2 V at ss_cold, 107 to 132 ns after the hit, with the
       held node beyond the buffer's input range.
     - serious
     - An output clamp in the op-amp keeps A2 in its loop. The rise is 0.5 mV or
       less after ten times full scale in either range.
     - ``overload`` at every corner (row ``overload_lobe``)
   * - T5
     - R1 is about the CSA output resistance, so a loss of the input device's
       transconductance lands in the gain and the peaking, and case R2 still gave
       R1 at five times that resistance.
     - minor
     - Case R2 is corrected, and the design notes give the gain's sensitivity to a
       resistance in the input device's source (about 1% an ohm).
     - ``channel``, ``linearity``, ``pulse`` and ``noise`` at tt with the source
       resistance set to 0.04, 1, 5 and 39 Ω (design notes)
   * - T6
     - The model did not clip where the transistors do, took its baseline spread from
       the seeds that ``baseline_sigma`` judges, and its pedestal from a
       track-and-hold driven from a 50 Ω source.
     - minor
     - The model clips at each range's measured swing, takes its spread from 30
       samples of seeds 101 to 130 and its pedestal from the channel with A2 driving
       the hold, and is compared at three more points (eight in all since case U5).
     - ``model`` at every corner (rows ``model_small``, ``model_full_scale`` and
       ``model_late``)
   * - T7
     - With ``powerdown`` high the channel drew 33 to 49 uA, most of it through the
       ``vref`` divider.
     - minor
     - The divider is cut at its foot and the reference lines are emptied in
       power-down, for 0.33 uA or less then, and 0.42 uA or less since the row takes
       the strobed and settled currents too (case U2).
     - ``power`` at every corner (row ``powerdown``)
   * - T8
     - The extracted transistors ran with ``pre_layout=0``, which leaves out about
       2.5 pF of gate overlap at the input, so the drawn CSA read about 5% better
       ENC and a margin that belonged to less input capacitance. The merge claimed
       to keep the mismatch spread of an array.
     - serious
     - ``pre_layout=1`` on the extracted MOS, the gain re-centred by R2 of the
       shaper, and the merge's claim corrected.
     - every bench
   * - T9
     - Rf lay on open substrate beside the input; ``in`` coupled 172 fF to ``fold``;
       the stability bench folded the phase and took the last crossing; A2 and the
       buffer were judged only tracking; power was printed at tt only; and labels
       differed from the circuit.
     - minor
     - A p-tap guard around Rf; the drain band narrowed (158 fF, the rest lies inside
       the fingers); every crossing judged with the unwrapped phase printed; both
       modes judged; ``power`` runs at every corner; the labels corrected.
     - ``stability`` and ``power`` at every corner
   * - T10
     - The datasheet's tolerance of 200 nA of leakage either way rested on no run at
       200 nA.
     - minor
     - ``make leakage`` sweeps 200 nA either way.
     - ``make leakage`` (outside CI)
   * - U1
     - In power-down nothing held ``in``: with 300 nA drawn out at ff, 3.6 V the
       input device met 4.01 V of |VGS| at -20 C and 3.92 V at 85 C, and the
       wake-up ran from 27 to 130 us at tt as the pad's current varied.
     - serious
     - A PMOS clamp in the csa, gated by the bias cell's ``enable``, holds ``in`` at
       vdd in power-down (0.7 mV of |VGS| at most).
     - ``sleep`` at every corner with 300 nA either way and none (row
       ``sleep_input``)
   * - U2
     - The ``powerdown`` row read the supply with ``hold`` static. Strobed every
       2 us the hold drivers drew 0.62 to 0.77 uA.
     - minor
     - The first driver stage of the track-and-hold is a NAND with ``enable``, and
       the row takes the largest of the static, strobed and settled currents.
     - ``power`` at every corner (row ``powerdown``)
   * - U3
     - After wake-up ``out`` swings about 1.4 V either way and readings are wrong
       for 10 to 16 us, which the datasheet did not say.
     - minor
     - The datasheet gives the swing, the time spent more than 100 mV off and the
       time to an awake baseline and pulse, at 0 and 100 nA either way.
     - ``wake`` in ``make characterisation`` (outside CI)
   * - U4
     - Many devices were drawn at 0.4 and 0.45 um, shorter than the lengths for
       which the kit rates a gate at 3.3 V, and the channel runs at 3.6 V.
     - serious
     - Rail-to-rail switches, the CSA's cascode and the op-amp's pair, output NMOS
       and clamp at the rated lengths with W/L kept. Two short devices remain,
       under 3.3 V in the ``stress`` runs. The datasheet quotes the ratings and the
       stress, and the design notes give the kit's current densities.
     - ``stress`` at ff_cold and at ff_cold with 85 C (rows ``stress_*``)
   * - U5
     - The model held a flat 1613 mV for a clipped high-gain charge where the
       transistors hold 1459 mV at 400 fC, +4% at 4000 and 16000 fC in low gain, and
       injected 1764 fC for its low-gain full scale at ss_hot.
     - minor
     - The clipped held value is fitted from a held run over full scale, and every
       point is injected at its nominal charge.
     - ``model`` at every corner (rows ``model_clipped_high``, ``model_clipped_low``
       and ``model_full_scale``)
   * - U6
     - The model had no memory of an overload (the transistors still hold 45.9 mV
       off 1 us after 16000 fC), and it drew the two ranges' offsets independently
       where on the transistors they correlate at about 0.99.
     - minor
     - An overload tail fitted from a run after ten times full scale and left by the
       charge beyond full scale, and one offset a channel with a fitted range
       difference.
     - ``model`` at every corner (rows ``model_tail_high`` and ``model_tail_low``)
       and the model's testbench
   * - U7
     - The datasheet's ENC against capacitance left out the ``enc_fast_hot``
       condition, where 2000 e is reached near 38 pF.
     - minor
     - ``make enc-cdet`` runs that condition, and the datasheet gives where each
       column reaches 2000 e.
     - ``make enc-cdet`` (outside CI)
   * - U8
     - Claims without a run: the ENC with leakage and its shot noise, the
       baseline's drift with temperature and leakage, the high-gain return within
       1 mV, the low-gain dip of ``out``, an output clamp in every op-amp, the
       design notes' noise shares from an old extraction, and one draw of baseline
       sigma given as a bound.
     - minor
     - Each claim rewritten from a run: the shot noise in the fixture's ``.noise``,
       the drift and the sweeps, new figures of ``overload``, a listing of the
       clamps, the shares of today's extraction and three draws of 30 samples.
     - ``make leakage``, ``make characterisation``, ``make clamp``, ``make
       noise-shares`` and ``make mismatch-draws`` (outside CI)
   * - U9
     - At 3.6 V, entry into power-down from awake holds the input device's |VGD|
       above 3.3 V for tens of us. Negative charge fails low gain.
     - minor
     - The datasheet and README state both.
     - none, ``stress`` starts asleep
   * - P1
     - A leakage step drives the CSA output at 0.63 V/us a uA, so any step above
       about 0.7 uA rails the CSA at ss_cold before a slow loop can answer, and an
       integrating loop winds up while the CSA sits on a rail, leaving about 0.2 uA
       of excess sink.
     - serious
     - The compensation is judged on a 0.5 uA step and a 0 to 150 uA ramp over 1 ms,
       its integrator is clamped or frozen outside the CSA's linear window, and its
       sink keeps a standing current of tens of nA.
     - the leakage compensation ``lcc``, not built yet
   * - P2
     - The pad follows the input device's supply, so a shared supply moved by ten
       channels hit together puts about 4 fC into each quiet channel.
     - serious
     - Separate supplies for the input devices, the rest of each channel, the
       multiplexer and the logic, with bond wires and pads in the readout bench.
     - the readout level of the multiplexer, not built yet
   * - P3
     - A readout bench with 32 of 36 channels behind ideal sources would hide the
       buffer's slewing after the bus kick and the supply crosstalk.
     - serious
     - All 36 channels on transistors for a short sequence at every corner.
     - the readout level, not built yet
   * - P4
     - ``mux_buffer`` at 3 mW needs 45 to 50 ns of a 50 ns slot to settle at ss_hot.
     - minor
     - 5 mW budget, or a class-AB output.
     - ``mux_buffer``, not built yet
   * - P5
     - The bus is about 3.5 pF, not 2 pF, so the channel's buffer sees about 5 pF
       when selected.
     - minor
     - The buffer's margin is judged with the matched load and the bus behind the
       switch.
     - ``mux_slice`` with the channel's buffer, not built yet
   * - P6
     - A compensating sink in weak inversion has exactly the shot noise 2qI, and
       getting below it needs about 10 kΩ of degeneration, 1.5 V at 150 uA.
     - minor
     - The noise row stands, with its headroom judged at ss_cold.
     - ``lcc``, not built yet
   * - P7
     - With the logic supply at 1.08 V against 3.6 V, or off while the analog
       supplies are on, the level shifters can fail and several switches conduct.
     - minor
     - A supply-order row: no two slices conduct with ``vddd`` off, and switching is
       clean at 1.08 V against 3.6 V.
     - the readout level, not built yet
   * - P8
     - ``token_out`` chains chips, and an idle chip's ``mux_buffer`` would fight the
       active one on a shared line.
     - minor
     - ``mux_buffer`` has an ``enable`` from the token register.
     - the token register and the readout level, not built yet

.. |VGD| replace:: \|VGD\|
.. |VGS| replace:: \|VGS\|
