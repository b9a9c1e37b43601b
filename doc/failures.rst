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
   NMOS with CKB one inverter before its PMOS with CK. A second flip-flop of the same devices
   now samples the latch's other output, so Q and QB each rise through one path and fall through
   the other after the same clock edge. The DAC's P leg takes Q and its N leg QB, and each
   decision moves one leg up and the other down. Driven by the quantizer, the DAC then reads
   58 ppm at tt and 55 ppm at ss_cold (``runs/function_typical/attempt3.txt``), and the
   modulator 69.6 dB at tt with the second harmonic at -88 dBc
   (``runs/function_typical/attempt4.txt``).

Power-down leakage at ff_hot
   A block-by-block hand run in power-down at ff_hot (schematic, 200 ns after EN low, not a
   project bench) drew about 0.26 uA into the first integrator, 0.21 uA into the second,
   0.20 uA into the quantizer and 0.05 uA into the DAC, and the VCM source delivered another
   0.95 uA. That current flows in through the input resistors and the closed reset switches and
   leaves through the integrators' wide output current sinks, whose threshold near 0.14 V at
   ff_hot leaves them conducting with their gates at VSS. A cut-off NMOS in series under every
   sink and tail, and a reset that leaves no DC path from VCM to the outputs, brought a powerdown
   run at ff_hot to 1.0 uA after 10 ms (the next notes have the read at 200 ns).

Output common mode lost in reset
   With both integrators shorted differentially (virtual grounds together, feedback nodes
   together), the input current still flows through the virtual-ground switch. The 70 mV it drops
   there saturates the open-loop OTA, one output PMOS turns fully on, and the CMFB loses the
   output common mode: 0.48 V at ss_cold in a 3 us sine run, 27 mV off 100 ns after release. A
   third switch between the first-stage outputs keeps both output devices in their range, and the
   same run then held 0.603 V in reset and within 7 mV after release.

Current 200 ns into sleep
   With the cut-off devices in place the sleep current after 10 ms at ff_hot was 1.0 uA, but the
   read 200 ns into sleep gave 2.2 uA. Clamping AP and AN to VDD kicks both outputs up by about
   0.2 V through Cc, and the floating outputs took microseconds to leak back, drawing current from
   VCM and VDD meanwhile. Delaying the cut-off gates by an RC changed nothing. An NMOS from each
   feedback node to VCM, on in sleep, brought the 200 ns read to the static value.

Reference current into an unpowered supply
   The DAC's PMOS switches have their n-well on VDD and their sources on VREFP. Whenever VDD sits
   below VREFP, the reference forward-biases that well: 13.7 / 8.3 / 20.6 mA from VREFP at tt /
   ss_cold / ff_hot during the 1 us ramp of the start-up bench (sign-off of commit 9e0348c,
   schematic). With the switches in an n-well on VREFP the largest
   current from a reference, VCM or an input over the ramp was 28.4 uA at ss_cold and 30.7 uA at
   ff_hot (commit b6bc588, schematic). The well was then put on VREFP. It landed with the loop's
   direct path re-centred ("SNDR at ff_hot on the extracted first integrator"), because every
   change re-draws the sine records, and with the extracted first integrator the ff_hot record
   had missed (``runs/function/extracted.txt``).

Leg junctions with the references grounded in sleep
   With the n-well on VREFP, a hub that grounds VREFP and VREFN in sleep and keeps VCM up
   forward-biases the drains of the DAC's PMOS switches into the well, because the legs sit near
   VCM, fed through the input and DAC resistors. A scratch copy of the power-down
   bench with the references grounded 10 ns after EN falls read 2.18 uA at ff_hot, 0.64 uA of it
   sunk by VREFP (schematic, 1 ms of sleep). The well now follows the higher of VDD and VREFP
   through a cross-coupled pair of small PMOS, and the bench reads both cases, 1.028 uA at worst
   (``signoff sim``, first integrator extracted). Near ss_cold VDD stays within a threshold of
   VREFP, so neither device conducts and the well floats on its junctions (Design review, case
   32).

SNDR at ss_cold with late feedback
   With the resonator, ``function`` gave 66.2 dB at ss_cold against 71.1 dB at tt on the
   schematic (``runs/function/attempt1.txt``). The quantizer's delay at ss_cold is only 0.37 ns, but the
   behavioural loop reproduces that figure once the feedback comes at 0.64 of a period at RC x0.80,
   which stands for the integrators' own phase lag there (``runs/function/record_spread.txt``).
   That figure comes from the behavioural model, not from transistors. A direct-path weight k0 of
   0.8 instead of 0.7 makes up for the lag, and gave 74.5 dB at ss_cold, 67.7 dB at tt and
   67.3 dB at ff_hot on the schematic (``runs/function/attempt2.txt``).

SNDR at ff_hot on the extracted first integrator
   With the project's extraction in every bench, the ff_hot sine record missed on every netlist
   tried with k0 = 0.8: 65.28 dB with only the extraction changed, 65.45 dB with the 1.1 MOhm
   resonator arm and the DAC's well on VREFP as well, and 63.66 dB with a quieter OTA, while
   the schematic had given 67.1 dB (``runs/function/extracted.txt``). A spectral fit of the
   bitstreams of the sign-off of commit 9e0348c against the behavioural loop put tt near
   RC x1.0 to x1.1, ss_cold near x0.80 and ff_hot near x1.30 to x1.40 (scratch script, one
   record each, so a weak fit). At x1.30 and a delay of 0.52 periods, 45 % of the behavioural
   records with k0 = 0.8 fall below 66 dB, against 16 % with k0 = 0.75, which costs the
   late-feedback condition at x0.80 1.4 dB of median (model: a scratch script that called the
   record function of ``tools/record_spread.py`` over 96 start phases, 520 to 1470 settling
   cycles, not committed; the committed ``runs/function/record_spread.txt`` gives the same trend
   over its own 32 start phases). k0 is now 0.75
   (89.6 kOhm in the sum's direct path), and the sine records gave 70.09 / 69.97 / 70.04 dB
   (``runs/function/extracted.txt``, extracted layout).

Record spread at RC x1.22 below 68 dB
   In the behavioural loop the sine record's 10th percentile at RC x1.22 is 66.8 dB with the
   landed coefficients, and we looked for a set that gives 68 dB at both ends of the RC range
   without losing the late-feedback median at x0.80, the swing of x2 or the DC error. None did,
   so the set stays unchanged (``runs/loop/README.txt``, model figures from
   ``tools/loop_search.py``). A resonator of g = 3.4e-3 gains 0.2 to 0.9 dB there, but raises the
   DC error from 0.085 to 0.133 %FS and lowers the 2^15-bit SQNR at x0.80 from 72.2 to 69.8 dB.
   With the DC error held, no set of the grids beat the landed one at x1.22 and kept the median.

Common-mode peaking in the first integrator
   The closed-loop common-mode peaking of integ1 was 3.4 dB at tt and 4.6 dB at ss_cold, while its
   phase margin read 97 to 103 degrees. The CMFB control node carries the gates of the two 18u x 2u
   loads, and at 5 uA its pole fell near 17 MHz. At 10 uA in the CMFB the peaking is 2.1 dB at tt,
   2.7 dB at ss_cold and 1.6 dB at ff_hot.

Common-mode peaking of the drawn first integrator
   On the extracted layout of commit 82755d0 the common-mode closed-loop peaking of integ1 was 4.54
   dB at ss_cold and 4.33 dB in reset, against 2.59 dB on the schematic. The common-mode loop gain
   was 3 dB at 25 MHz with its phase at -145 degrees and dipped below 0 dB near 28 MHz. The path
   through Cc lifted it above 0 dB again from 40 to 275 MHz, so the margin read at the last
   crossing (109 degrees) did not show it. Node probes in a scratch copy of that run's deck put the
   pole of the CMFB's control node near 25 MHz and that of its sense node near 250 MHz. Sense
   capacitors can only cancel the smaller lag: ideal 30 fF and 60 fF across each sense resistor
   gave 4.32 and 4.10 dB and raised the differential peaking from 2.82 to 2.99 dB. Halving the CMFB
   gain moves the crossing below the control pole. A 1.5u CMFB pair did that in a scratch run (2.30
   dB), but its tail left saturation at ss_cold. Two 40 kOhm rppd from the sense node to VCM now
   halve the gain. They carry no differential signal and no current at balance. With the lower loop
   gain the output common mode sat 20 mV above VCM at ff_hot, so the CMFB diodes went from 12u to
   11.5u, and the loads now get close to the current that the input pair leaves them.

   The figures below are from ``signoff sim`` of ``integ1_loop`` at commit e5de9bc, on the
   schematic and on the extracted layout. The extracted runs used a scratch copy of the sign-off
   configuration with the layout key of ``linsd_integ1`` added.

   ==================================== ======= ======= =======
   Figure                               tt      ss_cold ff_hot
   ==================================== ======= ======= =======
   CM peaking, extracted (dB)           0.60    0.87    0.41
   CM peaking in reset, extracted (dB)  0.48    0.71    0.31
   CM peaking, schematic (dB)           0.38    0.55    0.26
   CM peaking in reset, schematic (dB)  0.27    0.42    0.18
   DM phase margin, extracted (deg)     50.9    49.9    51.3
   DM peaking, extracted (dB)           2.78    2.84    2.77
   Output CM error in reset (mV)        1.3     5.3     7.2
   ==================================== ======= ======= =======

   The differential figures are those of commit 82755d0 within 0.15 deg and 0.02 dB at ss_cold.
   The output common-mode error is the same on the schematic and the extracted layout.

Sleep current with CLK running
   With the quantizer's clock gated, a powerdown run with CLK running through sleep still drew
   29 uA at ff_hot: the sequencer's twelve flip-flops take every edge while held in their clear.
   Clocking them with CLK and EN brought it to 6.6 uA. The gate was taken out again while a
   start-up failure at every crossed corner was chased, on the suspicion that the RTL's clear,
   which acts on an edge of EN or of the gated clock, never ran with EN low from power-up. The
   failure was the bench's (see Benches), so that suspicion was never shown. The gate stays out
   until a reset test covers EN held low from power-up with no clock edge, and the README gives
   the 29 uA as the sleep current with CLK running.

Resonator noise at the first virtual ground
   The resonator's 4.35 MOhm is a T network with 100 kOhm arms, so the first virtual ground sees
   the noise of about 102 kOhm, and the low resistance raises the OTA's noise gain. It takes
   6.4 uV a side at ff_hot (``runs/noise/breakdown_ff_hot_t_network_100k.txt``). A T network
   with a 1.1 MOhm virtual-ground arm, drawn as four segments so that the simulation carries its
   spread capacitance, brought the noise bench to 28.2 / 23.7 / 32.3 uVrms against 30.2 / 25.4 /
   34.5 (schematic, ``runs/noise/attempts.txt``). With that resonator the sine record on the
   extracted first integrator gave 65.45 dB at ff_hot, and with the quieter OTA of
   ``runs/noise/f_cc21.diff`` as well 63.66 dB, so ``function`` failed there
   (``runs/function/extracted.txt``). The 1.1 MOhm arm landed with the re-centred direct path
   ("SNDR at ff_hot on the extracted first integrator"). The noise still missed the 30 uVrms
   target at ff_hot (next note).

First integrator at twice the current lost its start-up common mode
   Twice the first stage's current at the same gm1/Cc, with a 180 um x 1.2 um pair and 4u fixed
   loads (attempt j, ``runs/noise/j.diff``), brought the noise bench to 25.8 / 21.6 / 29.5 uVrms
   with the 1.1 MOhm arm, every loop row met (schematic and extracted layout). In the start-up
   bench its output common mode at the end of the first reset after the supply ramp sat 67 mV
   off VCM at tt, and the second integrator's 103 mV off at ss_cold, against 50 mV, where the
   landed first integrator gives 6.7 / 7.0 / 12.9 mV (``runs/noise/attempts.txt``, extracted
   layout). A start-up run with the first integrator's inner nodes saved (a scratch copy of the
   bench's deck at tt and ss_cold, on the project's extraction) showed both integrators' outputs
   near 0 V for about 150 ns after EN rose. j's fixed loads, 40u/4u for flicker noise, had put
   320 um2 of gate on IB1, which the 10 uA from linsd_bias had to pull down from VDD, and NB,
   charged by 10 uA, carries 224 um2 of tail and sink gates. The first integrator's common-mode
   loop was still ringing when the reset ended, and at ss_cold the second integrator, whose
   inputs the first had pulled low, was still recovering. Fixed in attempt k, which landed: the
   fixed loads are 20u/2u at the same current and XMPN feeds NB with 20 uA, which gives
   15.0 / 13.4 / 35.1 mV, the ff_hot figure being the loop's static error in reset. The noise
   bench then gives 26.0 / 21.8 / 29.7 uVrms (``runs/noise/attempts.txt``, the whole sign-off
   of commit 22a34d2, extracted layout).

Layout
------

N+ Activ beyond 20 um of a substrate tie
   The drawn first integrator broke the kit's latch-up rule LU.b at 19 places, which signoff's
   drc did not show: the tops of the input pair's 30 um fingers lay up to 31.6 um from the taps
   at their foot, and the middle of each 62 um wide output sink 35.4 um from the nearest tap. The
   kit's deck grows the ties by 20 um and flags only N+ shapes that touch none of them, so each
   finger passed there by its near end. Every tap of an NMOS row is now a ptap1 column as tall as
   the row's tallest active, and the output row has a tie rail along its top. ``tools/latchup.py``,
   which ``make test`` runs, checks the rule on every part of N+ Activ: it found the same 19
   parts on the old drawing and finds none on the new, whose farthest N+ Activ lies 11.55 um
   from a tie (scratch runs on both drawings).

Tie column's feed stub short of its Metal1
   The first drawing of the tall tie columns failed M1.b at the foot of four of them (signoff's
   drc, scratch run). Each tap's VSS stub from the channel ended 0.05 um above the foot of the
   short ptap1's Metal1. A taller ptap1 centres its contacts and starts its Metal1 0.08 um higher,
   so stub and column stood 0.03 um apart. The stub now ends at the foot of the
   Metal1 that the PCell draws, read from the cell.

Model fit missed on the first drawing of the ties
   The first drawing of the ties moved every row above the output row up by 1.21 um. Its whole
   sign-off (commit be2db30, extracted first integrator) missed the own row ``model_fit`` at tt
   (3.30) and ss_cold (3.29), against 2.78 and 2.98 before the ties, with every other row met.
   The change added at most 0.75 fF to any signal net and moved the record's fit by one or two
   steps of the fit's grid. The cause is the model: at tt the transistor record lies beyond
   every one of 64 further model records judged the same way (``runs/model_fit/README.txt``,
   model, scratch scripts). The rail now sits in the margin below the output row's channel, so
   no row moves, and that drawing's tt record is the one from before the ties: 2.78 / 2.15 /
   1.24 (commits 1f65c1f and c647b67). That is no repair of the model. The single-parameter moves
   that reach the tt record are larger than the block runs' errors, and a crude stand-in for a
   closer integrator model moved tt further away, so the model stays as it is, and another change of the netlist
   can miss the row again.

Measurement
-----------

Loop margin a whole turn too high
   With a wider input pair and a larger Cc in the first integrator (``runs/noise/f_cc21.diff``),
   the schematic's differential loop gain at ff_hot started at +114.8 degrees at 10 kHz, on the
   other branch of the phase, and ``loop_margin.ctl``, which unwraps the phase from its principal
   value at the first frequency, read 414.5 degrees of margin. The row would have passed on that
   figure. The margin is now taken within one turn, from -180 to 180 degrees, which reads 54.5
   degrees there, and a known-answer loop that starts past -180 degrees covers it
   (``tests/test_loop_control.py``).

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

Integrator fit weighted towards the clock
   The first fit of the integrators' AC responses, a least-squares fit of one integrator pole
   and one excess pole weighted towards 64 MHz, missed the first integrator at ff_hot, because
   the real integrators leave more than one pole near the clock (+17 % in magnitude for the
   first and -20 to -41 % for the second there). The gain is now taken in the mid band, the DC
   gain at the low end and the lag from the excess phase up to the clock, and the misfit is
   judged up to 16 MHz in magnitude and 32 MHz in phase. The deviation at the clock is written
   beside each parameter (``model/blocks.py``, ``tests/test_model_blocks.py``).

Noise-shape fit of one record
   The first fit of a record's delay and RC scale used the noise in two bands, 0.6 to 2 MHz and
   2 to 8 MHz, with each band's spread taken alone. Records of the same loop at 0.52 T and
   RC x0.80 with other start phases fitted anywhere from 0.59 to 0.72 T, since a later
   feedback and a larger RC shape those two bands alike (scratch runs of the fit on the ideal
   loop, model). Six bands from 0.6 to 32 MHz and a Mahalanobis distance with the shares' pooled
   covariance brought the single-record spread to about 0.07 T at x0.80 in the same runs, and the sine bench judges the record by its distance from the model in
   delay and RC scale together, with the covariance of the model's single-record fits
   (``model/noise_fit.py``, ``tests/test_noise_fit.py``).

Benches
-------

Planted sum fault stopped the model bench
   A first planted fault for the model's SNDR swapped the lengths of the sum's x2 and
   direct-path resistors. At tt the model bench then stopped instead of reading a low SNDR: the
   block runs' log checker took ngspice's "singular matrix" warning, which gmin stepping resolved,
   for a failure, and the first integrator's fit missed its response by 23 %, because x1 then
   feeds back to the first virtual ground through the sum and a 9.8 kOhm direct path. A fault
   that stops a bench is no catch. The checker now passes a singular-matrix warning and fails on
   an iteration limit or an aborted run, the sum's weights are bounded only against a lost
   prefix, and the planted fault is C2 at half its value, which the model reads as 51.3 dB at tt
   (``tests/faults/integ2_c2_halved.patch``).

Sine record without its bench's name on the command line
   The command benches first ran ngspice on ``deck.sp`` from the run folder. The sine record's
   command line then no longer held ``modulator_sine``, so ``tools/sines_first.sh`` would have
   lowered it to nice 15 with the DC runs in CI. The full path of the deck now goes on the
   command line. This was found by reading the process list during single-bench runs, before a
   CI run.

Sequencer bench's monitors ahead of EN in Verilator
   Moved to Verilator, ``sequencer_tb`` reported 35 failures that Icarus had never shown: the
   monitors of bias_en and integ_reset ran before the one that records EN's last change, so an
   output that followed EN read as a change without an EN edge. The bench now drives EN through a
   task that records the time of each change before it drives the pin. The Icarus and Verilator
   benches then gave the same wake-up lines.

Loop model stopped by the planted sleep fault
   With the sequencer patched to wait for a clock edge before sleeping, integ_reset stayed low
   while CLK was stopped, and the loop model, which refuses edges that are not half a period
   apart out of reset, ended the bench with a fatal error instead of a count. A bench that
   crashes does not catch the fault. In the core, BIAS_EN low holds both integrators and stops
   the quantizer's clock, so the bench now holds the model in reset while BIAS_EN is low as well,
   and the fault reads 18 errors.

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

Start-up bench read its release during the ramp
   The start-up bench took the first fall of integ_reset through half supply as the release.
   integ_reset follows VDD up the ramp and wanders across that level there, so at every crossed
   corner the bench read the release at 0.5 us, in the ramp, and reported 157 to 212 mV of
   common-mode error. It now looks for the fall only after EN has risen, and gives 6.9 mV at tt.

Start-up common mode moved by the bench's time points
   The start-up bench's ss_cold figure of ``startup_common_mode`` went from 5.5 mV (sign-off of
   commit 4a3f479) to 13.4 mV (sign-off of commit 9e0348c) on the same netlist. Scratch runs of
   the bench at ss_cold (schematic) traced it: the stop in sleep that checks the sequencer, or the
   DAC's well on VREFP, each alone moved the first integrator's common mode 100 ns after release
   from 0.596 V to 0.613 V, while its own input sources and the saved currents changed nothing.
   The read falls while the common mode still settles from the first DAC decisions, so a new time
   grid moves it. Not changed: the row's limit is 50 mV, and the figure is read as it is.

Planted sequencer fault refused by the cell mapper
   In the same CI run the stuck-in-reset fault (``tests/faults/seq_stuck_in_reset.patch``) was
   not counted as caught. Its build was ``make seq``, which also maps the RTL to kit cells, and
   with integ_reset held high synthesis keeps no flop on CLK, so ``tools/seq_cells.py`` refused
   the netlist and the build failed before ``sequencer_reset`` ran. The fault now builds only
   the Icarus model that ``sequencer_reset`` needs, and the bench reports one failed wake and
   one unknown output with the patch applied (a hand run in a patched copy).

Second integrator railed in the noise bench
   With the DAC held and the input at exactly 0.4 V, x2 settled at 217 times the residual
   imbalance, 1.07 V differential at tt and 1.21 V at ff_hot, with integ2's output devices out of
   saturation. The bench now trims the input by bisection (``benches/include/centre_search.ctl``)
   until x2 sits within a millivolt of zero, and prints x2 there for its own row. Centred, ff_hot
   read 33.69 uVrms instead of 33.44 (schematic, commit de29c5f).

Noise band cut at 447 kHz
   The noise analysis swept 20 points a decade from 1 kHz, whose last point below 500 kHz is
   446.7 kHz, and ngspice integrates only between points, so the top tenth of the band was left
   out. A linear sweep in 100 Hz steps now ends on 500 kHz, and raised ff_hot from 33.69 to
   34.48 uVrms with the 100 kOhm resonator (schematic, ``runs/noise/attempts.txt``).

Simulator
---------

Power-down bench too slow
   The power-down bench converts for 0.5 us with the kit-cell sequencer (about 700 more
   transistors) and then sleeps for 10 ms. In the sign-off run it had not finished after 60
   minutes. The cause was its clock: a running pulse source, gated to zero by a behavioural
   source, still placed a breakpoint at each of its 640,000 edges. The pulse source now ends by
   itself after 33 cycles, and the sleep runs on steps of up to 20 us. A run at ff_hot takes
   3.5 minutes.

Power-down bench read nothing
   Once the bench finished, two of its measures failed. The 20 ns window 200 ns into sleep held
   no timepoint, since the steps had grown past it, so a source with corners at the window's ends
   now places breakpoints there. The sleep-state checks were dot-measures, whose results the
   control code cannot see, so they moved into the control section.

Modulator runs three times too slow
   ngspice drops trtol to 1 when XSPICE devices are present (the cosimulated sequencer), and
   a step of 0.1 ns in ``.tran`` is also its largest step. 4 us of the modulator had not
   finished after 15 minutes. The benches now step at 1 ns, which bounds only the step between
   clock edges. ``xtrtol=7`` restored the usual truncation tolerance and cut a sine run to about
   40 CPU-minutes, but it was later found to stop long runs and to misjudge the latch (below),
   so trtol stays at 1. A cycle then takes about 210 timepoints at 3.6 iterations each, 88 % of
   the time in loading the PSP models, and one 2,144-cycle sine run about 70 CPU-minutes
   (``runs/cpu_time.txt``).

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

Sequencer lost in a folder with capitals
   ngspice lowercases a ``.model`` line, quoted strings included. The cosimulation test wrote the
   absolute path of ``linsd_seq.vvp`` into the d_cosim model, so in a clone under a path with
   capitals it named a file that does not exist. d_cosim then only warns ("Unable to open input
   file"), the sequencer's outputs stay at zero and the run goes on. The test now links the .vvp
   into its run folder and names the link, as signoff does for the benches, and signoff refuses
   a bench whose .vvp is missing before ngspice starts. The start-up bench and the cosimulation
   test stop in sleep, before EN rises, and quit with an error when integ_reset is not high
   (``benches/include/sequencer_alive.ctl``), so a .vvp that exists but does not load fails them
   too. The sine and DC benches read integ_reset in sleep after the run instead, because a stop
   adds a time point, which re-draws every record, so those two benches ran to the end before
   they failed. ``make test`` passed in a fresh clone under ``/tmp/Caps/Linsd`` with an empty
   HOME (commit b6bc588).

Sequencer check that waited for the end of the run
   The sine and DC benches, 70 and 30 minutes long, failed a sequencer that had not loaded only
   after their whole run. ngspice's ``stop when time > 40n`` sets a breakpoint at 40 ns, and a
   stop at EN's rise followed by ``resume`` kept the first 3,883 time points of a 1.5 us cut of
   the tt sine deck and then departed from them (11,384 points against 11,394), so either would
   re-draw the records. A stop on node values alone sets no breakpoint and, while it is not met,
   no resume follows. Every bench that runs the sequencer now stops at the first time point with
   CLK high, EN low, VDD up and integ_reset low, and quits with an error there
   (``benches/include/sequencer_alive.ctl``). On the same cut the new sine deck gave the same
   11,394 time points, DOUT and integ_reset as the deck without a check, and a deck whose
   d_cosim names no file stopped at 7.95 ns after 2.6 s (scratch runs of the deck that
   ``signoff sim`` wrote). The start-up bench, whose stop was at 1.1 us on time, gave the same
   figures to the last printed digit at all three corners (``signoff sim`` of the first cut on
   the extracted layout, and the whole ``.ci/run`` of commit 511443c gave every sine and DC figure
   of commit 230db41 again). A stop written with the number first (``stop when 40n > time``)
   crashed ngspice 45 with a segmentation fault, so every condition names the node first.

Too-small timesteps from trtol 7
   At ss_cold the sine bench stopped 6 ns after EN rose and the DC bench at 2.37 us. 10 aF and
   1 TOhm from every node to ground (``cshunt``, ``rshunt``) moved the stops, and the sine bench
   then stopped at 3.35 us on the bench's IBIAS reference gate (``ibref``), and at 55 ns at tt
   after a change of the quantizer. We first took the named nodes for the cause. They are not:
   ngspice names the first free node of its list, which moves when the deck's lines move.
   Scratch runs at tt and ss_cold, made outside the project's records, traced the stops to the
   step control through the latch's regeneration under ``xtrtol=7``, which also decided the latch
   wrongly from inputs of about a millivolt. With trtol 1 and no shunts every sine run of the landing reached the end of its
   record. On a 2 us run at tt, trtol 1 and reltol 1e-4 gave the same 126 decisions, while
   trtol 3 changed 8 of them (``runs/tolerances.txt``). The shunts and the planned 1 pF on
   ``ibref`` are gone.

Time reversal in the cosimulated sequencer
   At the sequencer's output edges ngspice rejected a step after Icarus had moved on, and the
   Icarus shim reported a step back of about 5 ps as an error, which voids the run. The shim
   reports only steps back of more than one tick, so the cosimulation wrapper now runs at a
   10 ps tick, which is fine enough for a 64 MHz sequencer.

Sine runs queued behind the DC runs
   The first whole sign-off with trtol 1 started the eight DC runs on the eight cores and queued
   the three 70-minute sine runs behind them, so the whole run would have taken about 105
   minutes by the measured CPU times. It was stopped after 6 minutes. ``.ci/run`` now lets
   fourteen runs share the cores, and the sign-off of commit 8e976bf took 88 minutes.

Sine run past its time-out in CI
   In the CI run of commit fca3b14, fourteen sign-off runs shared the 8 cores, so each sine run
   had a little over half a core. The sine run at tt had not finished after its 100 minutes and
   gave no value, which failed ``function_typical``, ``function`` and ``power``, and the whole
   run ended after 103 minutes. ``.ci/run`` still starts every run at once, but lowers every
   ngspice run other than the three sine runs to nice 15, so each sine run keeps a core and the
   DC runs and short benches share the other five. ``minutes`` for modulator_dc went from 60 to
   100, since those runs now take longer in wall time. Even with a core each, a sine record at
   trtol 1 took 91 to 99 minutes (schematic, ``runs/function/attempt2.txt``), which leaves no room
   in CI, so the sign-off moved to trtol 2. On a 3 us cut at ss_cold it gave the same 192 latch
   decisions as reltol 1e-4 (``runs/tolerances.txt``), and a record then took 61 to 67 minutes
   (``runs/function/final.txt``). The whole ``.ci/run`` of commit 4a3f479 took 78 minutes.

Too-small timestep in reset
   With the DAC legs open in reset, the second wake-up of the DC bench stopped at ss_cold on a
   too-small timestep 1.8 ns after a rising clock edge: the latch was deciding from an input near
   zero. The quantizer is now clocked only outside reset, where it has something to decide.

Too-small timestep in a sine run at ff_hot
   A sine run at ff_hot stopped at 16.7 us, 1.8 ns after a rising clock edge, again in the latch's
   regeneration. The latch and its buffers had no wire loads in the schematic. With 1 to 2 fF on
   X1, X2, TS, LP, LN, D and DB, as the drawn latch will have, the quantizer bench gives the same
   decisions and delays, and hold margins 3 to 4 ps longer, at every corner.

Too-small timestep in the sine record on the extracted first integrator
   With every bench on the project's extraction of the first integrator, the DAC's switches in
   an n-well on VREFP and the sine deck's stop in sleep, the ss_cold sine record of a whole
   ``.ci/run`` (commit e8a9451, on a clean clone) stopped at 8.59 us on a timestep of 1.25e-21 s.
   The same netlist's ff_hot record, run alone, gave 67.04 dB, and with the 1.1 MOhm resonator arm
   the ss_cold record had run through (``runs/function/extracted.txt``). Any change to the
   netlist or the deck's time points re-draws where the latch's regeneration meets the step
   control, the knife edge of "Too-small timesteps from trtol 7" (next note). Not fixed as such:
   the landed netlist's records run through at every corner, and a netlist change can draw the
   stop again.

Too-small timestep at a slow decision at ss_cold
   A second ss_cold sine record on the project's extraction with the DAC's switches in an n-well
   on VREFP, this time with the deck's time points unchanged, stopped at 5.78 us on a timestep of
   1.25e-21 s (``signoff sim`` of commit dfb5d3e with those two changes, ``runs/function/extracted.txt``).
   The same deck run again to 5.80 us with the quantizer's nodes saved stopped at the same time
   point. At the rising clock edge before it the sum node held 1 mV, the preamplifier 5 mV, and
   the latch hung near 0.6 V for about a nanosecond. ngspice had let the step grow to 144 ps
   while the latch moved slowly, and the stop came 1.66 ns after the clock edge, as the latch
   began to resolve. This is the same place as "Too-small timestep in reset" and "Too-small
   timestep in a sine run at ff_hot", 1.7 to 1.9 ns after a rising edge, and it depends on how
   close the record's decisions come to zero, so each netlist draws it anew. The latch resolves
   well before the flip-flop samples it at the falling edge, so the design is not at fault. Not
   fixed: a smaller largest step or trtol 1 would cost CPU time that CI does not have.

Too-small timestep after the start-up bench's last reading
   In the whole sign-off of commit 1f65c1f, with the first integrator's substrate ties, the
   start-up bench at ss_cold stopped at 1.603 us on a timestep of 1.25e-21 s, 1.6 ns after a
   rising clock edge, the latch's knife edge of the notes above. Its last reading, the common
   mode 100 ns after release, lies at 1.569 us, and the run went on to 1.7 us for nothing. The
   run now ends one period after that reading, and the deck quits with an error if the release
   comes too late for it. The bench's step bound is the 1 ns of its ``.tran`` line, so the time
   points up to the end are the same: ``signoff sim`` at ss_cold printed the values of the
   stopped run, 13.41 mV and 27.12 uA. The conversion after release can still draw such a stop
   before the reading with another netlist.

Sign-off too slow on the extracted first integrator
   With the first integrator's layout key set in ``signoff/linsd.toml``, every bench ran on its
   extracted netlist and cost about 1.5 times as much: in the sign-off of commit 7c62d8a the DC
   runs had used 32 CPU-minutes each, against about 21 on the schematic, and were not done after
   54 minutes, so the run was stopped. The key was taken out again, and the models benches run the
   schematic, which has lost its estimated wire loads because LVS of the drawn cell does not take
   them. A 4 us cut of the tt sine record, run once with each view, traced the cost: the same
   timepoints and Newton iterations, but 125 MOS instances in the extracted first integrator (one
   a finger, dummies too) against 41 in the schematic, and 1.53 times the CPU time
   (``runs/extracted/README.txt``). For a while the extracted view ran only in a whole sign-off
   outside CI, whose run of commit 672c3c6 cut the three sine records at their 100-minute
   time-out. Fixed by the project's own extraction, which merges Magic's parallel fingers the way
   LVS merges them, drops the dummies and puts back the outer gate fringe that the kit's PSP
   cards divide by ``ng``. The 4 us cut takes 1.06 times the schematic's CPU time on it
   (``runs/extracted/README.txt``). Every bench of ``signoff/linsd.toml`` now runs it.

Noise bench's operating point at ss_cold with the 1.1 MOhm arm
   With the resonator's 1.1 MOhm virtual-ground arm on the project's extraction, 7 of the 21
   operating points of the noise bench at ss_cold, the final one among them, converged only by
   ngspice's transient fallback after gmin and source stepping failed, 8 by source stepping and 6
   by dynamic gmin. At tt all converged by dynamic gmin or source stepping, at ff_hot all by
   dynamic gmin (``signoff sim`` runs of the landed netlist, extracted layout). The noise figure,
   23.72 uVrms, is the schematic's within 0.2 %. The integrators have no DC feedback but the
   resonator's 4.35 MOhm, and the arm's larger bridge changes the path that the stepping takes.
   A nodeset of every integrator node at VCM, and a hundred gmin and source steps, changed
   nothing (scratch runs of the bench's deck). Scratch runs of the search alone then gave 6
   fallbacks as it stood, 3 with a nodeset of the quantizer's held master latch, 2 with that and
   a DC-only path across the second integrator, and none with ``.option rshunt`` at 1 GOhm or
   1 TOhm. The cause was not traced to one node. Fixed with 1 TOhm from every node to ground in
   the noise bench: every operating point then converges by gmin or source stepping at each
   corner, and tt, ss_cold and ff_hot read 28.280 / 23.719 / 32.331 uVrms with it and without
   it, equal to five digits (``signoff sim signoff/linsd.toml noise`` with it, the ``.ci/run``
   of commit 230db41 without, both on the extracted first integrator).

Sine record on the extracted first integrator dearer than its cut
   A 4 us cut of the tt sine record on the project's extraction cost 1.06 times the schematic's
   CPU time (``runs/extracted/README.txt``), and the README estimated about 5 minutes more for a
   whole sign-off. In the whole ``.ci/run`` of commit 230db41 the sine records took 72 to 80
   minutes each, against 50 to 56 minutes for the schematic first integrator in the run of
   commit 9e0348c, about 1.4 times, and the whole run 83 minutes against 59. The same netlist
   also carries the 1.1 MOhm arm and k0 = 0.75, and no run separated their cost from the
   extraction's, so the cause is not traced. Not fixed: the whole run is still within CI's
   100 minutes on this machine, and the README's CPU budget names the cut to make next.

Floating resistor bodies in the extracted first integrator
   In the whole sign-off of ``make extracted`` (commit 672c3c6) the noise bench's operating point
   at ss_cold converged only by ngspice's transient fallback, after gmin and source stepping
   failed; on the schematic dynamic gmin converges at every corner. Cause: the extracted netlist
   has twelve nodes joined only by capacitors, which carry the capacitance of the ten rppd and two
   rsil resistor bodies (3.5 to 4.8 fF to VSS each) and float at DC. The noise figure matched the
   schematic's within 0.01 %. Fixed in the project's own extraction (``tools/merge_extracted.py``),
   which signoff accepts through the cell's ``extracted`` key. Each floating node is found on the
   drawn layout by the corner that Magic's node name gives, matched to the resistor body drawn
   there, and its capacitance is split half and half onto that resistor's two terminals. A node
   that lies on no body, or on a body that matches no single resistor, stops the build. Magic's
   own netlist, with the bodies floating, is still the one that ``signoff/integ1.toml`` signs off.
   With the project's netlist, the noise bench's operating point converges by dynamic gmin at
   ss_cold, tt and ff_hot (``signoff sim`` runs of commit 1050051, extracted layout).
