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

RESULTS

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

CPU
