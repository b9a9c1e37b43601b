Design failures
===============

Each failure met while building linsd, with its cause and the fix. Runs are schematic runs unless
said otherwise.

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
