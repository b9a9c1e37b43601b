# linsd

linsd is a second-order, single-bit, continuous-time sigma-delta modulator for a duty-cycled sensor
hub on IHP SG13G2 at 1.2 V. It converts a 500 kHz band at 64 MHz (OSR 64), wakes up to valid data
in under 2 us and sleeps between bursts. Each integrator is designed as one three-stage
nested-Miller amplifier: the input resistor's Norton source, then a two-stage OTA, with the
integration capacitor as the outer Miller loop and one shared nulling resistor
(`doc/integ1.rst`).

```
VINP, VINN --1 kOhm--> Rin --> INTEG1 --x1--> INTEG2 --x2--+
                        ^        |                          v
                        |        +------------ x1 ------> SUM --> QUANT --> DOUT
                        |       DAC switched node ------>  ^        |
                        +-- Rdac <-- DAC (VREFP, VREFN) <-----------+
BIAS (IBIAS) feeds INTEG1, INTEG2 and QUANT     SEQ (CLK, EN, RSTCNT) -> bias_en, integ_reset, DVALID
```

## Results

Every figure below comes from the schematic (no block is drawn yet) in the sign-off run of commit
687e9b1 in a clean clone (`.ci/run`), except where a row says otherwise. Worst means the worst
corner or sample. Rows marked open stand in `signoff/pending` with their reasons.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| function_typical, SNDR on transistors | at least 66 dB | 58.0 dB | tt | open: second harmonic |
| function, SNDR on transistors | at least 66 dB | 58.0 dB at tt, 59.6 dB at ff_hot; ss_cold stopped on a too-small timestep | every corner | open |
| dc_mean, DC-mean error at +-half scale | at most 1.5 %FS | 0.38 %FS | ff_hot | met |
| dc_mean_mismatch, 5 fixed seeds | at most 1.5 %FS | 0.53 %FS | tt, seed 3 | met |
| wake_up, EN to DVALID | at most 2.0 us | 1.93 us (RSTCNT 120) | every corner | met |
| wake_up_stretch | at most 1.0 us | 1.93 us at RSTCNT 120; 0.81 us at the default 48 in sequencer_tb (RTL, Icarus) | every corner | stretch, unmet |
| power | at most 1.6 mW | 0.708 mW | tt | met |
| powerdown_current | at most 2 uA | no figure: the bench's 10 ms of sleep did not finish in 60 minutes; 2.14 uA 200 ns into sleep in a 1.5 us scratch run of an earlier version | ff_hot | open |
| input_noise, .noise estimate | at most 40 uVrms | 30.6 uVrms | ff_hot | met |
| integ1_pm_dm / integ1_pm_cm | at least 45 deg | 49.8 / 95.9 deg | ff_hot | met |
| integ2_pm_dm / integ2_pm_cm | at least 45 deg | 51.4 / 98.3 deg | ff_hot | met |
| sequencer_bench | 0 errors | 0 | RTL, Icarus | met |
| sequencer_reset | 0 unknown outputs | 0 | RTL, Icarus | met |
| sndr, sndr_stretch, model_agreement | 66 dB, 69 dB, 0.5 %FS | no figure | model | open: the model is not built |
| sequencer_route, _setup, _hold | 0, 0 ns, 0 ns | no figure | flow | open: the flow is not built |
| sum_time_constant (own) | at most 1 ns | 0.23 ns | ff_hot | met |
| sum_direct_weight (own), k0/2 against c1/a1 | 0.9 to 1.1 | 1.010 | ss_cold | met |
| dac_symmetry (own), 1010 against 1100 | at most 300 ppm | 52 ppm | tt | met |
| quantizer_decisions (own) | 0 errors | 0 | every corner | met |
| quantizer_hold (own), latch hold past sampling | at least 0 ps | 615 ps | ff_hot | met |

The modulator converts: at tt its bitstream follows the -6 dBFS sine, and in the earlier sign-off
run of commit 6582f29 the in-band bins that hold no harmonic give an SNR of 72 dB, near the ideal loop's 70 dB. The second harmonic at -58.4 dBc keeps the SNDR
under the limit. Its cause is traced to the quantizer's output, whose rising edge comes 67 ps (tt)
to 92 ps (ss_cold) before its falling edge and lengthens every high pulse of the DAC
(`runs/function_typical/attempt2.txt`, `doc/failures.rst`). A second flip-flop for QB, with
each DAC leg on one of the two outputs, brought the second harmonic to -81 dBc at tt in runs
that ngspice stopped before the end of the record (`runs/function_typical/attempt3.txt`). That
change waits for the too-small timesteps of the long runs to be understood.

![Spectrum of the bitstream at tt](doc/img/sine_tt.png)

The spectrum comes from the tt bitstream of the row function_typical in the sign-off run of commit
6582f29 (schematic, 58.1 dB), plotted by `tools/plot_spectrum.py`.

## Blocks

| Block | File | Contents |
|---|---|---|
| linsd_integ1 | `spice/linsd_integ1.spice` | Rin 19 kOhm, C1 1.5625 pF as the outer Miller capacitor, NMOS-input two-stage OTA, Cc 0.45 pF, shared Rc 450 Ohm, CMFB, reset switches |
| linsd_integ2 | `spice/linsd_integ2.spice` | the same structure with R2 40 kOhm and C2 0.78 pF |
| linsd_sum | `spice/linsd_sum.spice` | rppd sum of 12, 14 and 96 kOhm for c1/a1, c2/(a1 a2) and k0/2 |
| linsd_quant | `spice/linsd_quant.spice` | preamplifier, StrongARM latch with a delayed reset, flip-flop on the falling edge |
| linsd_dac | `spice/linsd_dac.spice` | NRZ legs to VREFP and VREFN with 40 kOhm including the switch, direct-path tap, both legs open in power-down |
| linsd_bias | `spice/linsd_bias.spice` | mirrors from IBIAS, gate clamp, IBIAS input opened in power-down |
| linsd_seq | `rtl/linsd_seq.sv` | wake-up sequencer, run with the transistors through d_cosim and kit buffers |
| linsd_top | `spice/linsd_top.spice` | wires the blocks for the benches, and is not a sign-off cell |

The loop coefficients are c1 = 1.4, c2 = 0.6 and k0 = 0.7 with a1 = a2 = 0.5. A behavioural run
over the RC spread (`runs/loop_coefficients.txt`, made by `tools/loopsim.py`) gives at least
66.9 dB of SQNR at -6 dBFS from x0.80 to x1.22. The direct path is tapped from the DAC's switched
node, which swings 0.8 V against the 0.4 V full scale, so its weight in the sum is k0/2.

Resistors that set time constants, the full scale and the sum are rppd, although the specification
names rsil. rsil's 3100 ppm/K and its corners spread the RC products from x0.61 to x1.48, and no
fixed set of coefficients holds 66 dB over that range. rppd spreads them from x0.80 to x1.22. rsil
is kept for the nulling resistors.

## Ports of linsd_top

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | |
| VINP, VINN | in | 0.8 Vpp differential full scale around VCM | driven through 1 kOhm per side |
| VCM | in | 0.6 V | input common mode and CMFB reference |
| VREFP, VREFN | in | 1.0 V, 0.2 V | DAC references |
| IBIAS | in | 10 uA into the pin | left on in sleep, the pin is opened in power-down |
| CLK | in | 64 MHz | |
| EN | in | logic | asynchronous enable |
| RSTCNT[6:0] | in | logic | integrator reset length in cycles, limited to 16 to 120 |
| DOUT | out | logic | bitstream, changes after the falling clock edge |
| DVALID | out | logic | data-valid, changes with DOUT |

## Running it

The project needs the sign-off command `signoff` of this machine, ngspice 45 with d_cosim, Icarus
Verilog, Yosys and the IHP SG13G2 kit under `$PDK_ROOT`, and the Python packages in
`requirements.txt`. `signoff run signoff/linsd.toml` signs the design off. Only a last line of
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`.

On a fresh clone:

```
make sine     # the modulator converting a -6 dBFS sine at typical; spectrum in build/sine/spectrum.png
make test     # the tests
```

`.ci/run` builds everything, runs `make test`, then `signoff run` on each configuration in
`signoff/`, and prints `signoff/pending`.

## CPU budget

The plan estimated 10 to 20 CPU-minutes for one modulator_sine run. Measured with one ngspice
thread on this machine (`runs/cpu_time.txt`, schematic, tt), with three other simulations running:

| Bench | Simulated | CPU time |
|---|---|---|
| modulator_sine | 2,110 cycles, 33.5 us | 2459 s (41 min) |
| modulator_dc | two wake-ups, 11.8 us | 872 s (15 min) |

A run costs about 80 timepoints a clock cycle at some 6 Newton iterations each, almost all of it in
the PSP model's evaluation. The whole sign-off runs modulator_sine at three corners and
modulator_dc at three corners and five mismatch samples, which on 8 cores took 4400 s (73 minutes) of the 78-minute `.ci/run`
of commit 687e9b1; the power-down bench ran into its 60-minute limit there. `minutes` is 100 for modulator_sine, 60 for modulator_dc and
powerdown.
