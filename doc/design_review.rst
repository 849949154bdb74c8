Design review
=============

The plan of the channel was reviewed before any circuit was drawn. Each case was
worked by hand from the specification and the plan alone, and a second reading of
the plan later added two cases (S1 and S2). The figures in the failing cases are
those hand estimates, not simulations. Each finding is listed with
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
       time from power-down printed by ``power``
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
     - ``model`` at tt (not built yet)
   * - R10
     - Fourteen short transients for linearity, slowed four to five times by an
       extracted input device, put CI's time at risk.
     - minor
     - At most eight transient analyses a range.
     - ``linearity`` (eight a range); the time of a whole run after extraction is
       still to be read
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
