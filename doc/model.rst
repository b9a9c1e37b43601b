Loop model
==========

The loop model is a real-number SystemVerilog description of the modulator's
loop (``model/linsd_loop.sv``), built by Verilator. It reads its parameters at
run time, so one binary serves every corner, and the block runs at a corner
give the parameter file. numpy and the project's spectrum and DC-mean code
compute its figures (``model/loop_model.py``).

Equations
---------

Signals are in units of U, the 0.4 V differential full scale, and T is one
clock period. With u the input, n the input-referred noise and f the DAC
feedback:

- dv1/dt = (a1/T)(u + n - f) - (g/T) x2 - (a1/(T dc_gain1)) v1, and x1 follows
  v1 through one pole of lag1_ns.
- dv2/dt = (a2/T) x1 - (a2/(T dc_gain2)) v2, and x2 follows v2 through one pole
  of lag2_ns.
- s_raw = weight_x1 x1 + weight_x2 x2 - weight_direct f, and the sum node s
  follows s_raw through one pole of sum_tau_ns.
- At each rising clock edge the decision is one if s > 0. f then moves to
  dac_high (one) or dac_low (zero) along a linear ramp of dac_edge_ns, centred
  quant_delay_ns + dac_delay_ns after that edge.
- While integ_reset is high, v1, v2, x1, x2 and s are held at zero, f is zero
  and no decision is taken. After the release f stays zero until the first
  decision's feedback arrives.

Parameters
----------

The parameter file holds one ``name = value`` a line, ``#`` starts a comment
and blank lines are allowed. Every name below must appear exactly once with a
finite number. A missing file, a missing, unknown or repeated name, or a value
that is not a number is an error. The model also refuses a non-positive clock,
integrator gain or DC gain and a negative lag, time constant, edge or noise
density.

================ ======================================================== ============
Name             Meaning                                                  Test case
================ ======================================================== ============
clock_hz         clock frequency                                          64e6
a1               first integrator's gain T/(Rin C1), 1 kOhm source        0.5
                 included
dc_gain1         its DC gain from input to x1                             300
lag1_ns          its excess phase as one real pole on x1                  1.0
a2               second integrator's gain, input x1                       0.35
dc_gain2         its DC gain                                              150
lag2_ns          its excess phase as one real pole on x2                  1.0
g                resonator, x2 back into the first integrator              2.3e-3
weight_x1        sum weight of x1 (only the ratios matter)                2.8
weight_x2        sum weight of x2                                         3.43
weight_direct    sum weight of f, entering with a minus sign              0.75
sum_tau_ns       sum node's time constant                                 0.15
quant_delay_ns   rising edge to the flip-flop's output, half a period     8.0
                 and the clock-to-output delay
dac_delay_ns     flip-flop output to the DAC node's mid-swing             0.3
dac_edge_ns      duration of the DAC node's edge                          0.1
dac_high         f after a one                                            1.0
dac_low          f after a zero                                           -1.0
noise_density    input-referred white noise, U/sqrt(Hz), one-sided        1.0617e-7
================ ======================================================== ============

The test case is ``tests/cases/model_landed.params``: the landed coefficients
(c1 1.4, c2 0.6, k0 0.75 with a1 0.5 and a2 0.35) with estimated typical values
for the figures that the block runs will measure. Its noise density gives
30 uVrms from 1 kHz to 500 kHz. ``tests/cases/model_ideal.params`` reduces the
model to the loop whose NTF is (1 - z^-1)^2 with NRZ feedback and no delay
(c1 1.5 and c2 1 in units of T, so weight_x1 3 and weight_x2 4 with a1 = a2 =
0.5). Its DC gains of 1e12 stand for infinite gain.

Module
------

=========== ========= =====================================================
Port        Direction Function
=========== ========= =====================================================
clk         in        quantizer clock (the sequencer's CLK)
integ_reset in        reset of the loop, an unknown level counts as reset
u           in        input in U, ``real``
dout        out       decision, changes at the falling edge after it and is
                      low until the first one
=========== ========= =====================================================

The module needs no substep tick. Each clock edge closes the half period that
ends there, so only CLK and integ_reset have to be driven. integ_reset and u are
read at the edge, and u is taken as linear between edges. Because the sequencer
changes integ_reset by a non-blocking assignment at the falling edge, the model
sees there the level that held over the half period just ended. A bench that
drives the module must do the same, or change integ_reset between edges.
Out of reset the edges must be half of 1/clock_hz apart, within 1 %, or the run
stops. ``load_plusargs()`` reads every parameter as ``+name=value``, the noise
switch as ``+noise=0`` or ``1`` and the seed as ``+seed=N``, then calls
``configure()``. A bench may instead set the module's variables of the same
names and call ``configure()``.

Time steps
----------

Each half period is divided into 16 substeps of T/32 (0.49 ns at 64 MHz). In
each substep the states follow the exact solution of the linear system for a
constant input, taken once per configuration from the exponential of the
augmented system matrix (scaling and squaring). The poles, the leak and the
resonator are therefore exact at any time constant, a lag of zero included.
The constant input is the substep's average of u + n - f. For f it is the exact
area of the DAC ramp within the substep, so a change of the delay by a small
fraction of a substep moves the result (a test shifts it by 0.02 ns). The
direct path to the sum node is not averaged: at each decision the model adds
the sum node's exact response to every DAC ramp still in flight.

With this scheme the substep count sets only where the feedback charge lands
within a substep as seen by the lagged x1 and x2, and the noise bandwidth. We
compared scratch builds with 4, 8, 16, 32 and 64 substeps on the landed test case
(noise off, 2^16 bits at tone bin 129 after 512). 16, 32 and 64 gave the same
bitstream bit for bit, 8 departed from it after 4,457 bits and 4 after 15. The
lowest SQNR of the four tones was 73.28 dB with 16 to 64 substeps and 73.54 dB
with 8. A record with noise takes about 60 % of the CPU time with 16 substeps
that it takes with 32.

Wake-up
-------

The standalone model (``model/linsd_model_main.sv``) runs the loop behind
``linsd_seq`` with RSTCNT at its default of 16, and records DOUT at each rising
edge at which DVALID is high, as the hub and the DC bench read the transistors.
integ_reset falls after a falling edge, and the integrators run from there. The
first decision follows half a period later and is never read: DVALID rises two
cycles after the release, and the first bit read with it is the second
decision, taken 1.5 periods after the release. A test checks this against the
ideal loop's decisions in closed form, bit for bit.

A sine record skips the first ``settle`` bits with DVALID high (512 by default)
and keeps ``count`` bits. The sine's phase is counted from the start of the run,
half a period before the first clock edge.

Noise
-----

n is white and Gaussian. Each substep adds its average over the substep, with a
variance of noise_density^2 / (2 T/32). splitmix64 and the Box-Muller transform
draw it from the seed, so a seed repeats its run exactly. A test compares the
in-band power of the bits with noise on and off against noise_density^2 times
the band, within 20 %.

What it leaves out
------------------

- Offsets of the integrators, the sum and the latch. The DAC's offset and gain
  error appear only through dac_high and dac_low.
- Latch metastability. The decision is taken at the edge whatever the size of s.
- Slewing, clipping and the integrators' non-linearity. An overloaded loop
  grows without bound.
- Noise other than white at the input, such as flicker noise or noise that
  enters after the first integrator.
- Unequal rising and falling DAC edges, and clock jitter.
- The state of Q before the first decision. The model keeps f at zero until
  then.

Speed
-----

A 2^16-bit record with its 512 settling bits and the wake-up took 0.23 to
0.28 s of CPU time with noise and 0.16 to 0.18 s without (three runs each of
``build/model/linsd_model`` on the landed test case, measured with
``/usr/bin/time`` while other work shared the machine). Earlier runs of the same
build under a different load took up to 0.41 s. ``sndr_db`` runs its four tones
in about 1 s with two processes. The build takes about 30 s on two cores.
Verilator 5.046 and Debian's 5.032 build the model, and both gave the same
record bit for bit.

Figures
-------

The runs below use the parameters of the block runs at tt (``runs/model/params_tt.txt``, made by
``signoff sim signoff/linsd.toml model --corner tt``, first integrator extracted, other blocks
schematic), so they are model figures. Each is recorded in ``runs/model/`` with its command and
parameter values. The RC rows divide a1, a2 and g by the scale.

================================================= ==========================
Figure                                            Model, tt parameters
================================================= ==========================
SNDR at -6 dBFS, lowest of four tones, with noise 70.57 dB
SQNR, same tones, noise off                       71.91 dB
SNDR with noise at RC x0.80 / x1.30               69.72 / 65.91 dB
SQNR at RC x0.80 / x1.30                          71.13 / 66.52 dB
peak SNDR over level, with noise                  72.20 dB at -4 dBFS
DC-mean error at +-0.2 V, noise off               0.145 %FS
================================================= ==========================

The SNDR rows come from ``make model-level`` and ``make model-rc`` and the DC row from
``make model-dc``. The level sweep's -6 dBFS is 0.501 U, so it reads 70.07 dB there. At -80 dBFS
no tone shows above the noise, and the sweep records that row as failed. The ideal loop's SQNR
over the four tones (2^16 bits, -6 dBFS) is 69.61 to 70.79 dB (mean 70.14 dB) against 68.92 to
70.16 dB (mean 69.81 dB) for the discrete-time (1 - z^-1)^2 loop on the same input, from the
model's test.

The landed test case (``tests/cases/model_landed.params``, estimated block values) gave 70.55 dB
with noise and 73.28 dB without.

On the landed test case, a feedback delay taken from the falling edge instead of the rising one
(quant_delay_ns 0.19 instead of 8.0) lowers the SQNR from
73.28 dB to 67.10 dB (lowest of the four tones, noise off), while the DC-mean
error at 0.2 V moves only from 0.061 to 0.079 %FS. Half a period too much gives
61.18 dB and 0.121 %FS. These are scratch runs of ``model/loop_model.py``; the
model's test checks the same shift on shorter records.

The targets take the parameter file as ``MODEL_PARAMS=...`` and run two model
processes at once (``MODEL_JOBS``). Each writes its record even when a row
fails, and then exits non-zero.
