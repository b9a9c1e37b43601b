Design review
=============

The plan was reviewed before design work by working concrete cases through it: headroom, range,
stability and start-up at the worst corner, the sequencer's sequences and the CPU time of the longest
run. A second review of the plan added cases 10 and 11. Each case below names what covers it now.
No limit was eased for any of them.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - rsil spreads the RC products from x0.61 (ss_cold) to x1.48 (ff_hot). At x0.61 the loop
       limit-cycles, and no fixed coefficient set holds 66 dB over the range.
     - serious
     - Resistors that set time constants, full scale and the sum are rppd, which spreads RC from
       x0.80 to x1.22. The coefficients c1 = 1.4, c2 = 0.6, k0 = 0.7 were chosen for that range.
     - ``runs/loop_coefficients.txt`` (behavioural run, ``tools/loopsim.py``); rows ``function``
       and ``sndr`` at every corner
   * - 2
     - A 274 kOhm rsil sum resistor puts a 23 ns pole on the sum node, and the loop diverges.
     - serious
     - The sum is rppd (12, 14 and 96 kOhm), and its node time constant is held under 1 ns with
       the preamplifier as load.
     - bench ``sum``, row ``sum_time_constant``; row ``function_typical``
   * - 3
     - Sleep entry waits for a clock edge. With CLK gated in the cycle of EN falling, or a 10 ns
       EN low pulse, DVALID stays high through sleep.
     - serious
     - EN low clears the sequencer asynchronously; release stays synchronous through two
       flip-flops.
     - ``sequencer_tb`` (both cases), ``sequencer_reset`` (power-up with no clock edge),
       ``modulator_dc`` (CLK stopped in sleep); planted fault
       ``tests/faults/seq_sleep_waits_for_clock.patch``
   * - 4
     - The budget assumed 76 dB of SQNR where a single-bit second-order loop gives 69 to 70 dB.
     - moderate
     - SQNR budgeted at 70 dB nominal and 68 dB over the RC range, noise target 30 uV.
     - ``tests/test_measure.py`` (discrete-time reference loop); row ``input_noise``
   * - 5
     - RSTCNT is unbounded: 127 gives 2.06 us of wake-up, 0 raises DVALID before bias settles.
     - moderate
     - RSTCNT is latched at wake and limited to 16 to 120 cycles.
     - ``sequencer_tb`` at 0, 1, 48, 122 and 127; ``modulator_dc`` at 16 and at 120
   * - 6
     - The bias clamps would sink a running 10 uA IBIAS to VSS in sleep.
     - moderate
     - ``linsd_bias`` opens its IBIAS input in power-down; ``idd_ua`` counts IBIAS.
     - ``powerdown`` at ff_hot with IBIAS on
   * - 7
     - The benches could not fail on cases 3 and 5.
     - moderate
     - Sleep entry in the benches is EN falling, one CLK edge, CLK stopped; the cosimulated
       sequencer starts from a random state; ``powerdown`` checks its sleep state.
     - ``modulator_dc``, ``powerdown``, ``sequencer_tb``
   * - 8
     - No CPU budget; a fault on the function row would rerun the long sine bench at three corners.
     - moderate
     - CPU times recorded in the README, ``minutes`` set on long benches, only needed nodes
       saved, the planted faults aimed at short benches, the three sine runs started with the DC
       runs by ``.ci/run``.
     - README, CPU budget
   * - 9
     - The latch resets on the edge on which the flip-flop samples it, a race at ff_hot.
     - moderate
     - The latch holds its decision until the flip-flop has sampled it (delayed reset edge).
     - bench ``quantizer``, row ``quantizer_hold``; row ``function``
   * - 10
     - Power-down current read 200 ns into sleep, before undriven gates drift. A second-stage gate
       left floating on Cc can turn its stage on after some 40 us of a sleep of milliseconds.
     - serious
     - Every gate in a current path is pulled to its off rail in power-down. ``powerdown`` reads the
       current 200 ns into sleep and again after 10 ms, and ``idd_ua`` is the larger.
     - ``powerdown``, row ``powerdown_current`` (open: the bench now finishes in minutes and reads
       2.24 uA of leakage at ff_hot)
   * - 11
     - The direct path tapped from the DAC's 0.8 V switched node with the weight k0 is twice as
       strong as intended, since the coefficients are in units of the 0.4 V full scale.
     - moderate
     - The weight from the switched node is k0/2 (96 kOhm against 12 kOhm for c1/a1). The model,
       once built, takes the three weights from a block simulation.
     - bench ``sum``, row ``sum_direct_weight``; model (not built yet, listed as pending)

The plan's review also worked through reset-mode stability, the sequencer's leakage, the residue of
the 256-bit triangular mean, and the power, noise and DC-mean budgets after cases 1 and 4, by hand
calculation, and found no fault there. Reset-mode stability was judged from the loop gain alone,
and the review of the first transistor circuit found reset locking the integrators' common mode
near VSS. That case and the others of that review are open and listed in ``signoff/pending``.
