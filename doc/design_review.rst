Design review
=============

The plan of the channel was reviewed before any circuit was drawn. Each case was
worked by hand from the specification and the plan alone, and a second reading of
the plan later added two cases (S1 and S2). The figures in those failing cases are
hand estimates, not simulations. Eight more cases (L1 to L8) were found later by
running the first channel, on its schematic netlists, with the project's benches
or decks like them, and their figures are from those runs. Each finding is listed with
the case that failed, its fix and the run that covers it. The runs named are benches
of ``signoff/ishape.toml``. Where a run still misses its row, the row stands in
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
     - R1 is at least five times the CSA output resistance, both are counted in the
       differentiator, and the gain ratio is centred at tt between ss_hot and
       ff_cold. A source follower was rejected because it leaves no swing at ss,
       -20 C with bcs capacitance.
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
