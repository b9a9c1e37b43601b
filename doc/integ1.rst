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
treat. This is the second cut. It doubles the first stage's current of the
first cut (gm1 0.47 mS, Cc 0.45 pF, Rc 450 Ohm, 110 uA a side in the output
stage) to meet the design target of 30 uVrms of input noise at every corner.
Currents and gm/ID below are from the tt operating point of ``integ1_loop`` on
the project's extraction of the drawn cell (commit 1bff56c). The attempts named
below are recorded in ``runs/noise/attempts.txt``, sections "OTA ATTEMPTS AT
336C32B", "MORE FIRST-STAGE CURRENT", "J IN THE MODULATOR'S BENCHES, NOT TAKEN"
and "ATTEMPT K", on the schematic unless said otherwise.

1. R and gm1. Rin is 19 kOhm of rppd, so R is 20 kOhm with the 1 kOhm source,
   and C1 is 1.5625 pF of cmim (RC = 31.25 ns, a1 = 0.5). The input pair must
   work with its gates at 0.6 V and 1.08 V at -40 C, which leaves no room for a
   PMOS pair (a source-gate voltage of 0.54 V at ss_cold). The NMOS pair runs
   37 uA a side from a 75 uA tail at gm/ID 26, so gm1 is 0.97 mS, twice the
   first cut's. The pair's input-referred thermal noise falls with gm1, and the
   loads' noise power falls as (gm_load / gm1) squared. A larger pair at the
   first cut's current cost loop margin at once through its gate capacitance at
   the virtual ground, and the one such attempt that met the target at ff_hot
   did so by 0.17 uV with Cc raised by 47 % (f_cc21). The pair is 180 um x
   1.2 um (216 um2) for its flicker noise, and the loads and their bias diodes
   are 2 um long for the same reason.
2. Cc. The integrator must stay within 5 % and 10 degrees of -1/(sRC) at
   32 MHz, so the OTA's unity gain gm1/Cc must sit far above 1/(2 pi RC) =
   5.1 MHz. Cc rose with gm1 to 0.90 pF, which holds gm1/Cc near 170 MHz, as in
   the first cut. A larger Cc improves the loop margin and costs phase at
   32 MHz. In the model each 0.1 pF takes about 1.5 degrees of phase at 32 MHz
   and adds about 1.5 degrees of loop margin.
3. gm2. With gm1/Cc held, the differential margin follows gm2. At the first
   cut's 110 uA the doubled gm1 and Cc left 38.6 degrees at tt (attempt b). The
   output stage now runs 240 uA a side in an 80 um x 0.25 um PMOS at gm/ID 12
   (gm2 = 2.9 mS) over 90 um x 1 um sinks. On the way there (attempts d3 to g1)
   the margin at tt came back to 52.9 to 55.6 degrees, against 52.7 degrees in
   the first cut. The model places the non-dominant pole pair near 190 MHz
   with a damping of about 0.76. 240 uA is also six times the 38 uA that the
   8 kOhm load draws at 0.3 V. The first integrator draws 608 uA at tt, against
   268 uA in the first cut.
4. Rc. Above Cc'/(gm2 (C + Cc)) the nulling resistor turns the low-frequency
   zero into a left-half-plane zero near 1/(Rc (C + Cc)), which offsets the
   gm1/Cc pole. Rc went down in proportion to C + Cc, from 450 Ohm to 370 Ohm,
   which keeps that zero where the first cut had it. In the model each
   100 Ohm adds about 2.9 degrees of phase at 32 MHz and takes about
   2.2 degrees of loop margin.

The first-stage load is split into a fixed part (XML1P/N), whose gate is IB, and
a part steered by the CMFB (XML2P/N). At tt the fixed loads carry 16 uA and the
steered loads 21 uA. The tail's current falls by about a tenth from tt to
ss_cold while the fixed loads keep theirs, so a fixed part that carries most of
the current leaves the CMFB too little to steer. In attempts a and b the output
common mode in reset then sat 104 mV and 89 mV off VCM at ss_cold. The CMFB
diodes are 8 um wide instead of 11.5 um, so they mirror their 10 uA 2.25 times
into the steered loads.

The fixed loads are 20 um x 2 um. At 40 um x 4 um (attempt j), for their flicker
noise, they put 320 um2 of gate on IB, against 24 um2 in the first cut. When EN
rose, IB took about 150 ns to come down from VDD, and NB, which XMPN then
charged with 10 uA, carries 224 um2 of tail and sink gates. Both integrators'
outputs fell to near 0 V meanwhile. At the end of the first reset after the
supply ramp the output common mode sat 67 mV off VCM at tt, and the second
integrator's 103 mV off at ss_cold, against 50 mV (extracted layout). With 2 um
fixed loads at the same current, and XMPN doubled to 24 um and XMNB to 8 um so
that NB gets 20 uA, the start-up bench gives 15.0 / 13.4 / 35.1 mV at tt /
ss_cold / ff_hot (attempt k, extracted layout). The ff_hot figure is the loop's
static common-mode error in reset, since at ff_hot the end of reset and 100 ns
after release read the same. The shorter loads cost 0.2 uVrms at ff_hot (29.73
against 29.53 uVrms).

The CMFB senses the outputs through two 40 kOhm rppd resistors and compares
their mid-point with VCM in an NMOS pair at 10 uA. The sense capacitors of the
thesis were left out, because they load the differential output. The CMFB's
control node carries the gates of both 18u x 2u steered loads, and its pole lies
near 25 MHz. With the CMFB at 5 uA that pole fell near 17 MHz and the
common-mode loop peaked by 4.6 dB at ss_cold. At 10 uA the drawn cell still
peaked by 4.5 dB at ss_cold (extracted layout of commit 82755d0, ``signoff sim``
of ``integ1_loop``), because the loop crossed near the pole. Two 40 kOhm rppd
from the sense node to VCM now halve the sense gain, so the common-mode loop
crosses well below it. The steered loads keep their gate area for the same
reason. Loads of 25.5 um x 2.83 um halved their flicker noise but raised the
common-mode peaking to 2.7 dB at ss_cold (attempt h1).

Power-down clamps pull the IB gate, the CMFB diodes and both first-stage outputs
to VDD and the NMOS bias to VSS while EN is low, and a second NMOS in series
under every sink and tail turns off with EN. Two NMOS hold the feedback nodes at
VCM in sleep, since the clamps kick the outputs up through Cc.

Reset shorts the integrator differentially with three transmission gates: the
virtual grounds together, the first-stage outputs together and the feedback
nodes together. Both C1 then hold the same charge, and the input common mode
stays with Rin at VCM. An earlier circuit shorted each C1 from its virtual
ground to the opposite output, which tied the input common mode to the output's
and locked both near VSS.

Main devices
------------

Currents are from the tt operating point above.

============ ================ ======= ===========================================
Device       W / L (um)       Current Role
============ ================ ======= ===========================================
XM1, XM2     180 / 1.2, 6 f.  37 uA   input pair, gm/ID 26
XMT          32 / 1, 16 f.    75 uA   tail
XML1P/N      20 / 2, 2 f.     16 uA   fixed part of the first-stage load
XML2P/N      18 / 2, 3 f.     21 uA   CMFB-steered part of the load
XMOP/N       80 / 0.25, 8 f.  240 uA  output stage, gm/ID 12
XMSP/N       90 / 1, 45 f.    240 uA  output current sources
XMC1, XMC2   4 / 0.5          10 uA   CMFB pair
XMC3, XMC4   8 / 2, 2 f.      10 uA   CMFB diodes, mirrored 2.25 times
XMPN         24 / 2, 4 f.     20 uA   feeds NB
XMNB         8 / 1, 4 f.      20 uA   NB diode for the tail and sinks
XRSP/N       0.5 / 78.5               40 kOhm output sense, rppd
XRDP/N       0.5 / 78.5               40 kOhm to VCM, halves the sense gain
XC1P/N       32.22 x 32.22            C1 = 1.5625 pF, cmim
XCCP/N       24.5 x 24.5              Cc = 0.90 pF, cmim
XRCP/N       0.5 / 25.9               Rc = 370 Ohm, rsil
XRIP/N       0.5 / 37.14              Rin = 19 kOhm, rppd
============ ================ ======= ===========================================

Model and transistors
---------------------

``model/integ_tf.py`` solves the nodal equations of the small-signal circuit of
the thesis' Fig. 4.5, with the DAC legs and the virtual-ground capacitance
added, and prints its poles, zeros, loop margin and the error at 32 MHz. Its
integ1 values are the gm, gds and device capacitances of the tt operating point
in the loop bench, which runs the project's extraction (a copy of the deck that
``signoff sim signoff/linsd.toml integ1_loop --corner tt --samples 0`` wrote at
commit 1bff56c, run for its operating point). The extraction's wiring and the
gate fringe that it puts back are lumped to ground. The model has no
capacitance at the node between C1, Cc and Rc, where the extraction has 84 fF.

With ``--compare`` the script runs the closed integrator on transistors
(schematic, through ``linsd_bias`` and with ``linsd_integ2`` and the sum
resistors as load) and writes ``img/integ1_bode.png``. The schematic carries
no wiring. The plot was made by ``python3 spice/integ_tf.py --compare --corner
tt`` at commit ab36959, where the script stood in ``spice/`` (now
``python3 model/integ_tf.py --compare --corner tt``).

.. image:: img/integ1_bode.png

The curves agree within 1 degree and 0.8 dB from 100 kHz to 100 MHz. At 10 kHz
they differ by 2.6 degrees, because the transistors' OTA gain is 48.9 dB there
against the model's 48.3 dB. Above about 150 MHz the transistors lose phase
sooner, about 13 degrees more than the model at 300 MHz, and above 200 MHz their
gain is 2 to 3.5 dB higher. The loop margin at tt shows the same discrepancy:
58.8 degrees in the model, 54.7 degrees on the schematic and 52.9 degrees on the
extracted layout in the loop bench.

At 32 MHz, against each corner's own Rin C1 (read from the same run):

======== ====================== =====================
Corner   Gain against ideal     Phase against ideal
======== ====================== =====================
model    0.952                  -9.3 deg
tt       0.957                  -8.9 deg
ss_cold  0.953                  -10.1 deg
ff_hot   0.962                  -6.9 deg
======== ====================== =====================

Each corner is a run of ``python3 spice/integ_tf.py --compare --corner C`` at
commit ab36959 (schematic, now ``model/integ_tf.py``), whose deck loads the integrator
with the DAC legs of ``linsd_dac`` and the sum resistors of ``linsd_sum``. The
model row is the same in every run. With the narrower DAC legs and the longer
second sum leg of commit 1bff56c, ss_cold read 0.954 and -10.0 degrees, and tt
and ff_hot the same as here. The
gain sits 1.8 to 3.4 % further from ideal than in the first cut, because the
larger Cc and the lower Rc shape the response above the nulling zero, and the
phase is no worse (first cut at commit b89bca3: 0.983 / 0.972 / 0.996 and -9.7 /
-10.1 / -8.4 degrees at tt / ss_cold / ff_hot, scratch runs of the same deck
recorded in ``runs/noise/attempts.txt``, section "OTA SPEED OF J"). At ss_cold
the phase lies just past the sizing's 10-degree bound.

Measured figures
----------------

The loop figures are from ``signoff sim signoff/linsd.toml integ1_loop --corner
C --samples 0`` at commit 1bff56c, on the project's extraction unless marked
schematic (the same command with ``--schematic``). The OTA gain is from the
transistor runs of the script above.

================================== ======== ======== ========
Figure                             tt       ss_cold  ff_hot
================================== ======== ======== ========
pm_dm_deg                          52.9     53.3     52.4
pm_dm_deg, schematic               54.7     54.9     54.3
pm_cm_deg                          96.9     100.3    93.5
DM loop unity gain (MHz)           211      231      197
DM closed-loop peaking (dB)        2.73     2.65     2.84
CM closed-loop peaking (dB)        0.48     0.69     0.34
output CM error in reset (mV)      14.9     10.0     35.3
current from VDD (uA)              608      560      640
output common mode (V)             0.615    0.590    0.635
OTA gain at 10 kHz, schematic (dB) 48.9     49.0     49.6
================================== ======== ======== ========

The loop benches read the margin at the last falling unity crossing, with the
phase taken within one turn (Design failures, "Loop margin a whole turn too
high"). The review of the first transistor circuit fitted a rational function
to its measured loop gain (a fit that no script of this project makes) and put
the non-dominant pair at -11 +- 22j MHz at tt, in the left half-plane. No such
fit was made for the second cut.

Input-referred noise comes from the noise bench, which runs the whole modulator
with the loop held in one DAC state (``signoff sim signoff/linsd.toml noise
--corner C --samples 0``). The extracted figures are attempt k's record in
``runs/noise/attempts.txt``. The schematic runs are of commit 1bff56c, and the
device figures are from ``python3 tools/noise_breakdown.py`` on their run
folders.

===================================== ============ ============ ============
Figure (uVrms)                        tt           ss_cold      ff_hot
===================================== ============ ============ ============
total, extracted layout               26.03        21.85        29.73
total, schematic                      26.03                     29.73
Rin, each side                        12.48                     14.35
DAC leg, each side                    8.97                      10.28
input pair, each side                 4.98                      5.44
steered load, each side               3.79                      4.53
fixed load, each side                 3.29                      3.63
pair and loads, both sides            10.0                      11.2
===================================== ============ ============ ============

The breakdown integrates a decade sweep that ends at 490 kHz, so its own totals
(25.81 and 29.48 uVrms) sit a little under the bench's. The design target of
30 uVrms holds at every corner, by 0.27 uV at ff_hot. The OTA's pair and loads
stay within the budget's 12 uV at tt and 14 uV at ff_hot, and the thermal noise
of Rin is the largest part (4kTR of 19 kOhm at 286 Ohm/sq and 85 C is 14.4 uV a
side). Flicker noise still makes 43 to 65 % of each OTA device's share at
ff_hot.

Extracted view
--------------

Magic writes the drawn cell as one PSP instance a finger, dummies included (125
instances against the schematic's 41 in the first cut, 209 in the second), and
the transient cost follows the count. We therefore built our own extraction,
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
within 0.002 degree (``integ1_loop`` at tt, extracted layout of the first cut,
commit 1050051). With the bodies on their terminals, as built, the margins are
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
- The noise breakdown at ss_cold. Its total, 21.85 uVrms, is attempt k's figure in
  ``runs/noise/attempts.txt``.
