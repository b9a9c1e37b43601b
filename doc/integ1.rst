First integrator
================

``linsd_integ1`` is an active RC integrator built around a fully differential
two-stage OTA with an NMOS input pair and a class A PMOS output stage. We size
it as one three-stage amplifier (thesis "An 11-bit, 12.5-MHz, Low-Power,
Low-Voltage, Continuous-Time Sigma-Delta Modulator in 0.13 um CMOS Technology",
sections 4.2.2 and 4.2.3). The Norton equivalent of the source and Rin is the
first stage, C1 is the outer nested-Miller capacitor and Cc the inner one, and
one rsil nulling resistor Rc per side joins both capacitors to the output. The
P-side C1 runs from the P virtual ground to the N output side.

Every feedback path (C1, Cc through Rc, the CMFB sense) leaves from VFBP and
VFBN, so the loop benches can break the loop between the OTA outputs and the
feedback network.

Sizing
------

We took the four steps of section 4.2.2 in order, and then moved gm1, Cc and Rc
together against the loop margin at the OTA output, which the thesis does not
treat.

1. R and gm1. Rin is 19 kOhm of rppd, so R is 20 kOhm with the 1 kOhm source,
   and C1 is 1.5625 pF of cmim (RC = 31.25 ns, a1 = 0.5). The input pair must
   work with its gates at 0.6 V and 1.08 V at -40 C, which leaves no room for a
   PMOS pair (a source-gate voltage of 0.54 V at ss_cold). The NMOS pair runs at gm/ID 21 and
   21 uA a side, so gm1 is 0.47 mS. The first cut used 40 um x 1 um, and its
   flicker noise was twice the budget. The pair is now 60 um x 1.5 um, and the
   PMOS loads and their bias diodes are 2 um long for the same reason.
2. Cc. The integrator must stay within 5 % and 10 degrees of -1/(sRC) at
   32 MHz, so the OTA's unity gain gm1/Cc must sit far above 1/(2 pi RC) =
   5.1 MHz. Cc = 0.45 pF puts it near 170 MHz. A larger Cc improves the loop
   margin and costs phase at 32 MHz.
3. gm2. The output stage runs 110 uA a side at gm/ID 14.5 (gm2 = 1.6 mS). The
   model places the non-dominant pole pair near 230 MHz with moderate damping,
   and gm2 sets the loop margin more than any other value. 110 uA is also three
   times the 33 uA that the 9.2 kOhm load draws at 0.3 V.
4. Rc. Above Cc'/(gm2 (C + Cc)) the nulling resistor turns the low-frequency
   zero into a left-half-plane zero near 1/(Rc (C + Cc)), which offsets the
   gm1/Cc pole. Each 100 Ohm adds about 2.3 degrees of phase at 32 MHz and
   takes about 2 degrees of loop margin, so Rc = 450 Ohm is a compromise.

The CMFB senses the outputs through two 40 kOhm rppd resistors and compares
their mid-point with VCM in an NMOS pair. Its diode drives three quarters of
each first-stage load, and the rest is fixed from the IB diode. The fixed part
is one finger so that the steered part carries the right current at balance.
The first cut had them half and half and held the output common mode 40 mV low.
The sense capacitors of the thesis were left out, because the common-mode loop
has 95 degrees of margin without them and they load the differential output.
The margin hid a lightly damped pair, though: with the CMFB at 5 uA the pole of
its control node, which carries the gates of both 18u x 2u loads, fell near
17 MHz, and the common-mode loop peaked by 4.6 dB at ss_cold. The CMFB now runs
at 10 uA, and its diode drives each load at about 1.57 times its own current.
Once drawn, the loop still peaked by 4.5 dB at ss_cold (extracted layout of
commit 82755d0, ``signoff sim`` of ``integ1_loop``), because the control node's
pole lies near 25 MHz. Two 40 kOhm rppd from the sense node to VCM now
halve the sense gain, so the common-mode loop crosses well below that pole.

Power-down clamps pull the IB gate, the CMFB diodes and both first-stage outputs
to VDD and the NMOS bias to VSS while EN is low, and a second NMOS in series
under every sink and tail turns off with EN. Two NMOS hold the feedback nodes at
VCM in sleep, since the clamps kick the outputs up through Cc.

Reset shorts the integrator differentially with three transmission gates: the
virtual grounds together, the first-stage outputs together and the feedback
nodes together. Both C1 then hold the same charge, and the input common mode
stays with Rin at VCM. The first cut shorted each C1 from its virtual ground to
the opposite output, which tied the input common mode to the output's and locked
both near VSS.

Main devices
------------

============ ================ ======= ===========================================
Device       W / L (um)       Current Role
============ ================ ======= ===========================================
XM1, XM2     60 / 1.5, 6 f.   21 uA   input pair, gm/ID 21
XMT          16 / 1, 8 f.     43 uA   tail
XML1P/N      6 / 2            5 uA    fixed part of the first-stage load
XML2P/N      18 / 2, 3 f.     16 uA   CMFB-steered part of the load
XMOP/N       60 / 0.25, 6 f.  110 uA  output stage, gm/ID 14.5
XMSP/N       36 / 1, 18 f.    110 uA  output current sources
XMC1, XMC2   4 / 0.5          10 uA   CMFB pair
XMC3, XMC4   11.5 / 2, 2 f.   10 uA   CMFB diodes
XRDP/N       0.5 / 78.5               40 kOhm to VCM, halves the sense gain
XC1P/N       32.22 x 32.22            C1 = 1.5625 pF, cmim
XCCP/N       17.27 x 17.27            Cc = 0.45 pF, cmim
XRCP/N       0.5 / 31.5               Rc = 450 Ohm, rsil
XRIP/N       0.5 / 37.14              Rin = 19 kOhm, rppd
============ ================ ======= ===========================================

Model and transistors
---------------------

``spice/integ_tf.py`` solves the nodal equations of the small-signal circuit of
the thesis' Fig. 4.5, with the DAC legs and the virtual-ground capacitance
added, and prints its poles, zeros, loop margin and the error at 32 MHz. Its
integ1 values come from the tt operating point of the schematic in the loop
bench, with junction and wiring capacitances estimated. With ``--compare`` it
runs the closed integrator on transistors (schematic, through ``linsd_bias``
and with ``linsd_integ2`` and the sum resistors as load) and writes
``img/integ1_bode.png``. The plot was made by
``python3 spice/integ_tf.py --compare --corner tt``.

.. image:: img/integ1_bode.png

The curves agree from 10 kHz to about 80 MHz. Above that the transistors lose
phase sooner, and the extra phase loss grows to about 15 degrees at 300 MHz.
This is the same discrepancy that appears as 60 degrees of loop margin in the
model against 50 degrees in the bench.

At 32 MHz, against each corner's own Rin C1 (read from the same run):

======== ====================== =====================
Corner   Gain against ideal     Phase against ideal
======== ====================== =====================
model    0.965                  -6.7 deg
tt       0.981                  -8.2 deg
ss_cold  0.970                  -9.5 deg
ff_hot   0.994                  -6.0 deg
======== ====================== =====================

Measured figures
----------------

All figures are from the schematic. The loop figures are from
``benches/integ1_loop.sp``, run at each corner with the corner's model sections
and temperature added to a copy of the deck.

========================== ======== ======== ========
Figure                     tt       ss_cold  ff_hot
========================== ======== ======== ========
pm_dm_deg                  50.2     50.4     49.8
pm_cm_deg                  99.1     102.2    95.9
DM unity gain (MHz)        230      252      213
current from VDD (uA)      294      262      322
output common mode (V)     0.609    0.605    0.613
OTA gain at 10 kHz (dB)    47.4     47.2     47.9
========================== ======== ======== ========

These are the first cut's figures. The loop benches now read the margin from the
unwrapped phase at the last falling unity crossing, and the closed-loop peaking
of both loops, integrating and in reset. The first cut's notes said that the
differential loop gain had a pair of right-half-plane poles near 30 MHz, and
took the margin from the wrapped phase for that reason. That was wrong. The
review of the first transistor circuit fitted a rational function to the
measured loop gain (a fit that no script of this project makes) and put the
pair at -11 +- 22j MHz at tt. The phase never passes +180 degrees, and 1 + T
does not encircle the origin.

Input-referred noise, from a ``.noise`` run of the closed integrator with the
1 kOhm source and 40 kOhm rppd to VCM at each virtual ground (default solver):

===================================== ============== ==============
Contribution, 1 kHz to 500 kHz        tt             ff_hot
===================================== ============== ==============
total                                 25.8 uVrms     29.4 uVrms
OTA (every device but Rin)            14.9 uVrms     16.7 uVrms
Rin, both sides                       16.8 uVrms
DAC legs, both sides                  12.2 uVrms     13.9 uVrms
total density at 100 kHz              37.6 nV/rtHz   42.9 nV/rtHz
OTA density at 100 kHz                20.4 nV/rtHz   23.0 nV/rtHz
===================================== ============== ==============

The rppd Rin makes its thermal noise in ``.noise`` (11.85 uVrms a side,
4kTR of 19 kOhm). The OTA is over its 12 uVrms share at tt, and flicker noise
of the pair and the loads still dominates below 100 kHz.

Extracted view
--------------

Magic writes the drawn cell as one PSP instance a finger, dummies included (125
instances against the schematic's 41), and the transient cost follows the
count. We therefore built our own extraction,
``tools/merge_extracted.py``, which ``make all`` builds from Magic's netlist
into ``build/extracted/linsd_integ1.merged.spice``. It makes these changes:

- Fingers with the same gate, bulk, model and L, and the same drain and source
  in either order, become one device with W, ng and the junction areas and
  perimeters summed, as LVS merges them.
- Dummies with every terminal on one net are dropped.
- Every wiring capacitor is kept. The kit's cards divide the outer gate fringe
  (``cfrw``) by ng, so each merged device gets the fringe back that its fingers
  had apart, as capacitors from gate to drain and from gate to source.
- The rppd and rsil bodies, which Magic leaves as nodes joined only by
  capacitors, are found on the layout, and their capacitance is split half and
  half onto their own resistor's terminals.

signoff accepts it through the cell's ``extracted`` key after LVS against the
schematic. Every bench of ``signoff/linsd.toml`` runs it, and
``signoff/integ1.toml`` signs the cell off on Magic's own netlist. With the
bodies left floating, the merged netlist gives the loop margin of Magic's
within 0.002 degree (``integ1_loop`` at tt, extracted layout, commit 1050051). With the bodies on their terminals, as built, the margins are
0.14 to 0.18 degree lower and the common-mode peaking up to 0.06 dB higher,
since the body capacitance now loads the sense and feedback nodes. Figures and
the cost on a cut of the sine record are in ``runs/extracted/README.txt``.

Not run yet
-----------

- Output swing. A 1 MHz sine run for about +-0.3 V a side left a differential
  offset of 0.23 V from the start-up transient, so it gives no clean linear
  swing figure. It needs a longer run or a start from reset.
- Mismatch of the first integrator alone (the DC bench takes five seeds of the
  whole modulator).
- Noise at ss_cold. The Rin row at ff_hot was not read out.
