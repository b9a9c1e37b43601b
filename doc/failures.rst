Design failures
===============

Each failure met while building linsd, with its cause and the fix. Runs are schematic runs unless
said otherwise.

Circuit
-------

DAC legs switched by Q and QB
   The first modulator run at tt reached 54.4 dB, with the second harmonic at -54.5 dBc and the
   SNR at 75.6 dB in the in-band bins that hold no harmonic (``runs/function_typical/attempt1.txt``). Each DAC leg
   took its NMOS gate from Q and its PMOS gate from QB, which lags Q by about 100 ps in the
   quantizer. A rising decision moved both legs at once, a falling one 100 ps later, so the
   error grew with the number of transitions and so with the signal. Both legs are now the same
   circuit, driven from Q and a local complement, so the differential output moves at the same
   time for either decision. ``benches/dac.sp`` compares a 1010 pattern with a 1100 pattern:
   51 ppm of full scale after the change at tt, and 2585 ppm in a hand run of the same deck on the
   old DAC with QB from a kit inverter (schematic).

Quantizer output edges of unequal delay
   With the DAC legs driven alike, the modulator reached 58.1 dB at tt and 59.5 dB at ff_hot, the
   second harmonic still at -58.4 dBc (``runs/function_typical/attempt2.txt``). Driven by the
   quantizer itself rather than a kit buffer, the DAC reads 2077 ppm at tt and 3655 ppm at
   ss_cold on the 1010 against 1100 patterns, because Q rises 67 ps (tt) to 92 ps (ss_cold)
   sooner than it falls after the falling clock edge. The slave's transmission gate opens its
   NMOS with CKB one inverter before its PMOS with CK. Not fixed yet: the planned fix gives the
   gate clock phases of matched delay and adds the quantizer-driven DAC bench to the project.

Power-down leakage at ff_hot
   A block-by-block hand run in power-down at ff_hot (schematic, 200 ns after EN low, not a
   project bench) drew about 0.26 uA into the first integrator, 0.21 uA into the second,
   0.20 uA into the quantizer and 0.05 uA into the DAC, and the VCM source delivered another
   0.95 uA. That current flows in through the input resistors and the closed reset switches and
   leaves through the integrators' wide output current sinks, whose threshold near 0.14 V at
   ff_hot leaves them conducting with their gates at VSS. Not fixed yet: the row
   powerdown_current stays open. Candidates are a stacked cut-off switch under each sink and
   longer sink devices.

Measurement
-----------

Hann window leaked DC into the band
   A bitstream of all ones read as a record with a tone, and a DC offset moved the SNDR of a
   test tone. ``numpy.hanning`` is the symmetric window, whose leakage of DC reaches past bin 1.
   We use the periodic window (one point longer, last point dropped), whose DC leakage ends at
   bin 1, and a record with no tone is now refused.

Quantizer hold margin read too early
   The first hold-margin measure took the flip-flop's sampling edge at half of CK. With the latch
   reset moved back to the undelayed edge (a hand run on a copy at ff_hot), the figure still read
   +117 ps while 12 decisions were lost, because the master's NMOS gate passes a low level until
   CK is near its threshold. The sampling edge is now taken at 10 % of supply. The lost decisions
   are caught by ``quantizer_decisions`` in either case.

Benches
-------

Input resistors in the shared supply include
   The 1 kOhm input resistors sat in ``benches/include/supplies.sp``, so the sum bench, which
   has no input, was left with floating nodes and its operating point failed. The resistors
   moved into the benches that drive the input.

Measures that rest on other measures
   ``.meas`` lines that used the result of another ``.meas`` failed at parse time, and
   ``v(a,b)`` is refused by a measure in the control section. Such measures now run in the
   control section on vectors made with ``let``.

Power measure lost to ``.save``
   A ``.meas`` over a ``par()`` expression needs its hidden vector, which ``.save`` of the
   named nodes left out, so ``power_w`` failed. Power is now a ``let`` vector of saved
   voltages and currents.

Helper subcircuits defined twice
   The DAC's gates were small subcircuits of their own in ``spice/linsd_dac.spice``. The
   sign-off netlist of the cell and the deck's include then both defined them, and ngspice
   warned of redefinitions. The gates are now drawn flat inside ``linsd_dac``.

Simulator
---------

Power-down bench too slow
   The power-down bench converts for 0.5 us with the kit-cell sequencer (about 700 more
   transistors) and then sleeps for 10 ms. In the sign-off run it had not finished after 60
   minutes, and a scratch run with 1 ms of sleep had not finished after 16 minutes, so the sleep
   itself takes small steps, most likely on nodes that drift slowly on leakage. Not fixed yet.

Modulator runs three times too slow
   ngspice drops trtol to 1 when XSPICE devices are present (the cosimulated sequencer), and
   a step of 0.1 ns in ``.tran`` is also its largest step. 4 us of the modulator had not
   finished after 15 minutes. The benches now step at 1 ns, which bounds only the step between
   clock edges, and ``xtrtol=7`` restores the usual truncation tolerance. The edges still take
   about 80 points a cycle at some 6 iterations each, and one 2,110-cycle sine run takes about
   40 CPU-minutes.

Looser tolerances and the trapezoidal rule
   Trapezoidal integration ran the sine bench in 9 minutes but stopped on a too-small timestep
   at 9.2 us, and it rejected steps after the cosimulated sequencer had moved on, which Icarus
   reports as a time reversal. vntol = 10 uV, abstol = 0.1 nA and chgtol = 1 pC stopped the
   same way. We kept Gear integration at the default tolerances.

KLU in the power-down bench
   With KLU the power-down bench stopped on a too-small timestep at the fifth clock edge, in the
   input clock buffer. Without KLU it runs, and KLU gave no gain on the modulator either (40.1 s
   against 40.9 s for 0.6 us), so no bench uses it.

DAC bench stopped at an edge
   Gear at reltol = 1e-3 with a 10 ps largest step stopped on a too-small timestep at an edge
   of the DAC bench; with a 50 ps largest step it runs.

Too-small timestep at ss_cold
   At ss_cold the sine bench stopped 6 ns after EN rose and the DC bench at 2.37 us, and neither
   reltol = 1e-4, reltol = 5e-4 nor 50 iterations a timepoint moved the stop. 10 aF from every
   node to ground (``cshunt``) let both run past it, with 1 TOhm (``rshunt``) for the nodes that
   the operating point had found singular. Both are far below the wiring loads and the leakage.

Too-small timestep at the bench's IBIAS reference
   With the shunts in place, the sine bench at ss_cold still stopped at 3.35 us, at the gate of
   the bench's IBIAS mirror (``ibref``), fed by an ideal 10 uA source. A change of the
   quantizer moved the stop to 55 ns at tt. 1 pF from that gate to its supply let both run past
   the first 0.3 us (a scratch run on the third attempt's circuit). Not in this landing: the
   capacitor goes into ``benches/include/supplies.sp`` with the next attempt.

Time reversal in the cosimulated sequencer
   At the sequencer's output edges ngspice rejected a step after Icarus had moved on, and the
   Icarus shim reported a step back of about 5 ps as an error, which voids the run. The shim
   reports only steps back of more than one tick, so the cosimulation wrapper now runs at a
   10 ps tick, which is fine enough for a 64 MHz sequencer.
