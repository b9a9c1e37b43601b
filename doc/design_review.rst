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
       x0.80 to x1.22. The coefficients c1 = 1.4, c2 = 0.6, k0 = 0.7 were chosen for that range (k0 is now 0.8, case 27).
     - ``runs/loop_coefficients.txt`` (behavioural run, ``tools/loopsim.py``); rows ``function``
       and ``sndr`` at every corner
   * - 2
     - A 274 kOhm rsil sum resistor puts a 23 ns pole on the sum node, and the loop diverges.
     - serious
     - The sum is rppd (now 12, 9.8 and 84 kOhm), and its node time constant is held under 1 ns with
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
     - bench ``sum``, row ``sum_direct_weight``; the ``model`` bench, whose block runs take the
       three weights from a run of ``linsd_sum`` with the preamplifier as load

The plan's review also looked at reset-mode stability, the sequencer's leakage, the residue of the
256-bit triangular mean, and the power, noise and DC-mean budgets after cases 1 and 4, by hand
calculation only. Reset-mode stability was judged from the loop gain alone, and the review of the
first transistor circuit found reset locking the integrators' common mode near VSS (case 12). Each
of these now has a run behind it: the loop benches in reset mode, ``powerdown`` with the
sequencer's kit cells, the DC error of ``tools/loopsim.py`` and ``modulator_dc``, and the rows
``power``, ``input_noise`` and ``dc_mean``.

Review of the first transistor circuit
--------------------------------------

The first transistor circuit was read block by block, with single-corner runs of scratch copies of
its benches, and its tests and measurements were read and mutated. Cases 12 to 24 are its findings,
and case 25 reviews the loop change that case 24 asked for. The figures in the last column come
from ``signoff sim`` runs of single benches on the schematic while the repairs were made, unless a
sign-off run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 12
     - Reset tied each virtual ground to the opposite output, so the input common mode followed
       the output's, and both integrators locked with their outputs near VSS at tt and ss_cold.
     - serious
     - Reset shorts each integrator differentially: virtual grounds together, first-stage outputs
       together, feedback nodes together. The input common mode stays with the resistors at VCM.
       The first-stage short keeps the input current, which still drops across the virtual-ground
       switch, from steering one output device fully on.
     - ``integ1_loop`` and ``integ2_loop`` in reset mode, rows ``integ1_reset_common_mode`` and
       ``integ2_reset_common_mode``; ``modulator_dc``, row ``release_common_mode`` (2.7 mV at
       ss_cold); ``startup`` from a 1 us VDD ramp, row ``startup_common_mode`` (2.9 mV at ss_cold)
   * - 13
     - The reset switches were 14.4 and 25.9 kOhm at ss_cold, and the DAC kept injecting in reset.
     - moderate
     - Switches of 4 um NMOS and 8 um PMOS (about 7 kOhm at ss_cold). The DAC legs stay open and
       the quantizer is not clocked while integ_reset is high.
     - as case 12
   * - 14
     - Nothing in the IP gated the clock in sleep.
     - serious
     - The quantizer's clock is CLK and BIAS_EN and not integ_reset, through a kit AND gate. The
       sequencer's flip-flops still take every edge in sleep (see the failure notes). The row keeps
       its stopped-clock condition.
     - ``powerdown`` prints ``idd_clk_ua``, the sleep current with CLK running (no limit)
   * - 15
     - Power-down leakage at ff_hot from NMOS sinks and tails with their gates at VSS, fed from
       VCM through the reset switches.
     - serious
     - A cut-off NMOS in series under every sink and tail, and no DC path from VCM to the outputs
       in reset. Clamping the first-stage outputs to VDD kicks both integrator outputs up by about
       0.2 V through Cc, and the read 200 ns into sleep then took 2.2 uA, so an NMOS holds each
       feedback node at VCM in sleep.
     - ``powerdown`` at ff_hot, row ``powerdown_current``
   * - 16
     - The power-down bench could not finish.
     - moderate
     - The clock source ends by itself, so sleep runs on long steps.
     - ``powerdown`` runs in minutes
   * - 17
     - integ2 lacked the swing that the loop asks for at ss_cold.
     - moderate
     - a2 lowered to 0.35 (R2 57.1 kOhm), with c2/(a1 a2) rescaled in the sum (9.8 kOhm). The
       behavioural peak at RC x0.80 fell from 0.39 to 0.25 V a side.
     - ``integ2_swing``, row ``integ2_swing_gain`` (43.8 dB at ss_cold); row ``function``
   * - 18
     - The margin was read from the wrapped phase, and no closed-loop check stood beside it.
     - moderate
     - The margin is read from the unwrapped phase at the last falling crossing. The loop benches
       also read the closed-loop peaking of both loops, integrating and in reset.
     - ``integ1_loop`` and ``integ2_loop`` at every corner, the margin and peaking rows;
       ``tests/test_loop_control.py``
   * - 19
     - The noise bench held integ2 in reset, so its noise was missing.
     - moderate
     - integ2 stays live. The bench trims the input until x2 sits near zero, since the
       resonator's feedback through the first integrator otherwise rails it.
     - ``noise`` at every corner, row ``noise_x2_centred``
   * - 20
     - The bias mirror's outputs followed their drain voltage, and the input switch dropped 0.26 V
       at ss_cold.
     - moderate
     - A low-voltage cascode mirror and a 16 um PMOS input switch on its own n-well.
     - ``bias`` with the real loads, rows ``bias_ib1``, ``bias_ib2``, ``bias_ibq`` and
       ``bias_switch_drop`` (9.79 to 10.10 uA, 5.2 to 6.2 mV)
   * - 21
     - The DAC bench drove the DAC from kit buffers.
     - moderate
     - Each DAC in the bench is driven by its own ``linsd_quant``.
     - ``dac``, row ``dac_symmetry``
   * - 22
     - Measurements in ngspice control code had no known-answer tests, and the Python tests put
       the larger value second in every worst pick.
     - moderate
     - Each control block is a file in ``benches/include`` that the bench includes and pytest runs
       on ideal decks with known answers, worst picks in both orders. The Python tests take both
       orders, a wrong count of wake-ups, and missing, short and garbled records.
     - ``tests/test_loop_control.py``, ``test_quantizer_control.py``, ``test_sum_control.py``,
       ``test_bench_control.py``, ``test_measure.py``
   * - 23
     - The Icarus reset test printed a failed wake-up without counting it.
     - moderate
     - Outputs are checked on every event, and a failed wake counts in ``unknown_outputs``.
     - ``sequencer_reset``; ``tests/test_seq_reset.py``; planted fault
       ``tests/faults/seq_stuck_in_reset.patch``
   * - 24
     - ``function`` missed at ss_cold: the loop gave 66.9 dB of SQNR at RC x0.80, and integ2's
       swing added a harmonic.
     - serious
     - Case 17's swing, and the NTF zero of case 25, which gives 70.9 dB of SQNR at RC x0.80 and
       at least 70.7 dB over x0.80 to x1.22 in the behavioural run.
     - ``runs/loop_coefficients.txt`` (``tools/loopsim.py``); row ``function`` at ss_cold
   * - 25
     - The loop change of case 24: a resonator from x2 back to the first virtual ground, g =
       T/(Rg C1) = 2.3e-3, places the NTF zero near 290 kHz. It adds a DC error, since the loop
       filter then has no pole at DC, and noise gain at the first integrator.
     - moderate
     - Rg of 4.35 MOhm is a T network of rppd. The behavioural DC error is under 0.08 % FS at
       half scale over the RC range. The first T network (two 100 kOhm arms and a 4.84 kOhm
       bridge a side) raised ``in_uvrms`` at ff_hot from 30.6 to 33.2 uVrms. A 1.1 MOhm
       virtual-ground arm was tried and not kept (Design failures, "Resonator noise at the first
       virtual ground").
     - ``runs/loop_coefficients.txt``; rows ``dc_mean``, ``input_noise`` and ``function``
   * - 26
     - Found while drawing the first integrator: its common-mode closed-loop peaking was 2.7 dB at
       ss_cold on the schematic and 4.5 dB (tt 3.3) on the extracted layout, against the 3 dB own
       row. The loop gain dipped near 20 MHz, where the CMFB's sense node (20 kOhm from the sense
       resistors) and its control node set the phase. Scratch runs of the ss_cold loop deck with
       the extracted wiring capacitance taken out still gave 2.75 dB.
     - moderate
     - Free tracks beside VCMS and VCTRL and the CMFB at 10 uA brought it down from 11.7 dB. The
       rest was set by the control node, whose pole lies near 25 MHz, where the loop crossed. Two
       40 kOhm rppd from the sense node to VCM halve the sense gain, so the crossing falls below
       that pole, and the CMFB diodes went from 12u to 11.5u to hold the output common mode.
       Extracted at commit e5de9bc, the peaking is 0.87 dB at ss_cold and 0.71 dB in reset
       (Design failures, "Common-mode peaking of the drawn first integrator").
     - rows ``integ1_peaking_cm`` and ``integ1_reset_peaking_cm`` on the schematic, and on the
       extracted layout in ``runs/extracted/signoff.txt`` (``make extracted``, commit 672c3c6)
   * - 27
     - Found while closing ``function`` at ss_cold: the row's figure comes from one 2,048-bit
       record, whose in-band noise sits mostly in the bins next to 500 kHz. In the behavioural
       loop the figure of the old coefficients moves over about 9 dB with the start phase alone,
       and feedback later than the ideal half period at RC x0.80, as the integrators' own phase
       lag gives at ss_cold, lowers its median from 73.2 to 68.0 dB (model,
       ``runs/function/record_spread.txt``). The schematic gave 66.2 dB there
       (``runs/function/attempt1.txt``).
     - serious (a locked row had no margin)
     - k0 from 0.7 to 0.8 (the sum's direct path 84 kOhm), which lifts the model's late-feedback
       median at x0.80 to 71.2 dB and costs 0.6 dB at x1.22. On the schematic the row then gave
       76.4, 71.6 and 67.1 dB at tt, ss_cold and ff_hot (``runs/function/final.txt``). A longer record would narrow the spread but
       costs CPU time that CI does not have, so the figure keeps its spread.
     - ``runs/function/record_spread.txt`` (``tools/record_spread.py``); attempts 2 and 3 under
       ``runs/function/``; row ``function``

Review of the corners and the drawn first integrator
----------------------------------------------------

The landed design, with every transistor row met at every corner on the schematic and the first
integrator drawn, was read block by block with single-corner runs of scratch copies of its
benches. Cases 28 to 31 are its findings.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 28
     - With noise counted, the SNDR at ff_hot has no margin: the noiseless record gave 67.1 dB and
       the noise bench 33.4 uVrms, together about 66.0 dB. The resonator's T network, with a
       100 kOhm arm at the virtual ground, takes 12.4 uV of the noise, and the behavioural
       record's 10th percentile at RC x1.22 is 66.8 dB.
     - serious
     - Noise fixed, loop spread open. The noise bench now integrates up to 500 kHz, which its
       decade sweep had cut at 447 kHz. The T network has a 1.1 MOhm virtual-ground arm, which
       gave 28.3 / 23.7 / 32.3 uVrms with the first cut of the first integrator. The first
       integrator now runs its first stage at about twice the current, with shorter fixed loads
       and 20 uA into its NMOS bias so that it settles within the first reset (attempt k in
       ``runs/noise/attempts.txt``). The whole sign-off of commit 22a34d2, first integrator
       extracted, gives 26.0 / 21.8 / 29.7 uVrms, function records of 73.9 / 79.0 / 68.9 dB and
       so an SNDR estimate with noise of 71.3 / 74.4 / 67.6 dB, at 1.05 mW at tt. On the extracted first
       integrator the ff_hot sine record missed with k0 = 0.8 on every netlist tried, and the
       records look like RC x1.30 rather than x1.22 there. k0 is now 0.75, which leaves 16 %
       of the behavioural records at x1.30 below 66 dB instead of 45 % (model, a scratch run
       over 96 start phases, "SNDR at ff_hot on the extracted first integrator" in
       ``doc/failures.rst``). No coefficient set reached
       a 10th percentile of 68 dB at both ends of the RC range while keeping the late-feedback
       median and the DC error. The best, 67.0 dB, is recorded in ``runs/loop/README.txt``
       (model). The landed set's 10th percentile is 65.9 dB at x0.80 with the latest feedback,
       67.3 dB at x1.22 and 65.4 dB at x1.30 (``runs/function/record_spread.txt``, model).
     - rows ``input_noise`` and ``input_noise_target``; ``runs/noise/attempts.txt``;
       ``runs/loop/README.txt``; the SNDR estimate with noise in the README
   * - 29
     - VREFP forward-biases the n-wells of the DAC's PMOS switches while VDD is below it: 13.65 mA
       at tt during the 1 us ramp, 20.6 mA at ff_hot with VDD off.
     - serious
     - Fixed. The DAC's PMOS switches sit in an n-well on VREFP. The start-up bench reads the
       peak current from each reference, VCM and both inputs over the ramp, 28.0 / 27.0 / 29.4 uA
       (``signoff sim`` runs of the landed netlist, extracted layout).
     - row ``startup_reference_current``
   * - 30
     - The noise bench read with x2 railed, 1.07 V differential at tt and 1.21 V at ff_hot.
     - moderate
     - The bench trims the input by bisection until x2 sits within a millivolt of zero
       (``benches/include/centre_search.ctl``) and prints x2 at the operating point.
     - row ``noise_x2_centred``; ``tests/test_centre_control.py``
   * - 31
     - In a clone under a path with capitals, ngspice lowercased the d_cosim path to the
       sequencer's .vvp, the sequencer's outputs stayed at zero and ``make test`` failed.
     - moderate
     - The cosimulation test links the .vvp into its run folder, as signoff does for the
       benches, and signoff refuses a bench whose .vvp is missing. Every bench that runs the
       sequencer, and the test, stops at the first time point in sleep with CLK high and
       integ_reset low, and quits with an error there; the stop reads node values only, so it
       leaves the records' time points as they were. ``make test`` passed in a fresh clone under
       ``/tmp/Caps/Linsd`` with an empty HOME (commit b6bc588).
     - ``tests/test_seq_cosim.py`` (``test_cosim_without_its_vvp_stops_in_sleep``,
       ``test_cosim_check_of_an_unsaved_node_fails``); ``startup``, ``modulator_sine``,
       ``modulator_dc``

Review of the extracted design
------------------------------

The landed design, with the first integrator extracted in every bench, was read with
single-corner runs of scratch copies of its benches, and the plan's new parts were worked through
by hand and with behavioural records. Its findings start at case 32. The figures of the repairs
come from ``signoff sim`` runs of single benches of ``signoff/linsd.toml``, which simulate the
first integrator from the project's extraction and the other blocks from their schematics, unless
a scratch run is named. Cases 36 and 37 concern the C2 tuning, which is not built yet, and are not
listed here.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 32
     - With VREFP and VREFN grounded in sleep and VCM up, the DAC's legs sit near VCM, fed
       through the input and DAC resistors, and forward-bias the drains of the PMOS switches
       into their n-well, which was on VREFP (0 V then). A scratch copy of the new ``powerdown``
       on the old DAC (schematic, 1 ms of sleep) read 2.18 uA 200 ns into sleep and 2.16 uA after
       1 ms at ff_hot, with 0.64 uA sunk by VREFP. Case 29's fix had traded one supply order for
       the other.
     - serious for a hub that grounds its references in sleep
     - The n-well follows the higher of VDD and VREFP through two small PMOS, one from VDD gated
       by VREFP and one from VREFP gated by VDD. ``powerdown`` at ff_hot now reads 1.025 / 0.949 uA
       with the references up and 1.028 / 0.952 uA with them grounded (200 ns / 10 ms), so
       ``idd_ua`` is 1.028 uA (1.02 uA before), and 29.21 uA with CLK running.
       ``startup_reference_current`` gives 29.38 uA at ff_hot and 27.12 uA at ss_cold (29.4 and
       27.1 before). ``dac_symmetry`` gives 31.5 / 42.4 / 2.8 ppm at tt / ss_cold / ff_hot (26 /
       87 / 17 before), and ``sum_direct_weight`` 1.0082 / 1.0101 / 1.0067, as before. Near
       ss_cold both well devices stay off and the junctions alone hold the well. In a scratch copy
       of ``dac`` it rests at 0.97 V at ss_cold, 1.14 V at tt and 1.32 V at ff_hot and dips by
       up to 0.2 V at each decision, which forward-biases a junction by 0.28 V at most. In
       scratch runs of the DAC alone, ramps of VDD or of the references alone forward-bias no
       junction by more than 0.13 V, but a 1 us ramp that brings VDD and VREFP up together does
       by 0.36 / 0.44 / 0.24 V, and at ss_cold the well is still 0.11 V below VREFP 10 ms later.
     - ``powerdown`` at ff_hot, row ``powerdown_current``, which takes the larger of the two
       cases (``benches/include/powerdown_cases.ctl``, ``tests/test_bench_control.py``);
       ``startup``, row ``startup_reference_current``
   * - 33
     - The SNDR with noise at ff_hot held 66 dB only on a favourable record: one 2,048-bit record
       with the noise bench's figure added in power. Long behavioural records at RC x1.22 to x1.30,
       where the ff_hot transistor records sit, gave 65.9 to 67.4 dB with noise.
     - serious
     - Measured on the loop model with parameters from block runs at each corner: ``sndr`` reads
       70.57 / 70.32 / 66.62 dB at tt / ss_cold / ff_hot (model, ``signoff sim`` of ``model``),
       so the row is met with 0.6 dB of margin at ff_hot. With the tt parameters scaled, the model
       gives 65.91 dB at RC x1.30 (``runs/model/rc.txt``). The repair is the C2 tuning by a
       pin-set code, which comes next and is not built yet.
     - row ``sndr`` at every corner; ``make model-rc``
   * - 34
     - The sequencer check of every bench that runs the sequencer stopped only with VDD above 0.95
       times a typed 1.2 V, so it could not fire at ss_cold (1.08 V). A start-up deck whose
       d_cosim link names a missing file stopped at tt and ran through at ss_cold with exit 0,
       failing only later in its measures.
     - minor
     - The check takes the corner's supply from each deck's ``vdd`` parameter through
       ``.csparam alive_vdd = {vdd}``, and quits with an error when the deck sets none or when
       VDD never rises above the threshold. On the ss_cold start-up deck that ``signoff sim``
       wrote, a link to a missing .vvp now stops the run at 0.95 us with exit 1, where the old
       check ran to the end with exit 0 (scratch runs). On the ff_hot start-up deck the old and
       the new check gave the same 7,633 time points and the same CLK and integ_reset.
     - ``tests/test_seq_cosim.py`` (``test_cosim_without_its_vvp_stops_at_the_low_supply``,
       ``test_cosim_check_without_the_supply_fails``, ``test_cosim_check_above_the_supply_fails``);
       ``startup``, ``modulator_sine``, ``modulator_dc``
   * - 35
     - The model's only check against the transistors, the DC mean, cannot see the loop's
       delay, which decides the SNDR: at ss_cold the SQNR falls from 72.3 dB at 0.52 T to 68.5 dB
       at 0.64 T while the DC mean moves by 0.024 %FS.
     - serious
     - The block runs give each integrator's gain, DC gain and excess phase from its AC response
       with its real loads, the sum node's time constant, the quantizer's delay from the rising
       edge and the DAC driver's delay and edges (``model/blocks.py``). The ``modulator_sine``
       bench fits the effective feedback delay and RC scale of its own 2,048-bit record to the
       shape of its out-of-band noise, in six bands from 0.6 to 32 MHz, against a grid of the
       drawn loop with ideal blocks (``model/noise_fit.py``). On another core it runs the same
       block runs and 32 model records of different start phases, fits them the same way, and
       prints the Mahalanobis distance between the record's fit and the model's, in units of the
       spread of single-record fits. In scratch runs of the fit on the ideal loop (model), one
       record placed the delay to about 0.07 T at RC x0.80 and
       less well at large RC, so the window is three of those spreads. ``signoff sim`` runs of
       ``modulator_sine`` (first integrator extracted, other blocks schematic) read 2.78 at tt
       (record 0.40 T and x0.975, model 0.55 T and x1.025), 2.98 at ss_cold (record 0.59 T and
       x0.875, model 0.55 T and x0.80) and 1.35 at ff_hot (record 0.72 T and x1.35, model 0.54 T
       and x1.225). The row is met at every corner but close to its window at tt and ss_cold,
       where the record's fit falls on either side of the model's, so one record does not show a
       bias of the model's delay. The whole sign-off of commit 1f65c1f, with the first
       integrator's substrate ties, read 2.78 / 2.15 / 1.24, and a first drawing of the ties read
       3.30 at tt and 3.29 at ss_cold, a miss (``runs/model_fit/README.txt``, extracted layout).
     - own row ``model_fit`` at every corner; ``tests/test_noise_fit.py``
   * - 38
     - ``model_agreement`` cannot be folded into the DC bench, since the locked row names its own
       bench, and it costs transistor runs of its own on the shared cores.
     - minor
     - ``model_agreement`` is a command bench with one wake-up at each of +0.2 V and -0.2 V on
       transistors and the model from block runs at the same corner. It reads 0.0121 / 0.0424 /
       0.0061 %FS at tt / ss_cold / ff_hot (``signoff sim``, and the same in the whole
       ``.ci/run`` of commit b80f447). In that run it took 34 to 35 minutes a corner at nice 15,
       the sine records 65 to 70 minutes with the well switch, and the whole run 80 minutes.
     - the README's CPU budget; ``.ci/run`` within 100 minutes
