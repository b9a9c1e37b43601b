# linsd

linsd is a second-order, single-bit, continuous-time sigma-delta modulator for a duty-cycled sensor
hub on IHP SG13G2 at 1.2 V. It converts a 500 kHz band at 64 MHz (OSR 64), wakes up to valid data
in under 2 us and sleeps between bursts. Each integrator is designed as one three-stage
nested-Miller amplifier: the input resistor's Norton source, then a two-stage OTA, with the
integration capacitor as the outer Miller loop and one shared nulling resistor
(`doc/integ1.rst`).

```
VINP, VINN --1 kOhm--> Rin --> INTEG1 --x1--> INTEG2 --x2--+-----> SUM --> QUANT --> DOUT
                       ^ ^       |                         |        ^  ^      |
                       | |       +------------ x1 ---------|--------+  |      |
                       | +----- Rg, resonator <------------+           |      |
                       |        DAC switched node ---------------------+      |
                       +-- Rdac <-- DAC (VREFP, VREFN) <----------------------+
BIAS (IBIAS) feeds INTEG1, INTEG2 and QUANT     SEQ (CLK, EN, RSTCNT) -> bias_en, integ_reset, DVALID
```

## Results

The figures below come from the whole sign-off of commit 22a34d2 (`.ci/run` on a clean clone; the
first integrator extracted in every bench, the other blocks schematic), except the power at
ss_cold and ff_hot, which the sign-off states at tt only and which the same run's sine decks
printed. signoff labels the rows of this configuration "schematic", because every block but the
first integrator is simulated from its netlist. Rows marked open stand in `signoff/pending` with
their reasons.

| Row | Limit | Figures tt / ss_cold / ff_hot | Status |
|---|---|---|---|
| function_typical, function: SNDR on transistors | at least 66 dB | 73.9 / 79.0 / 68.9 dB | met |
| dc_mean, DC-mean error at +-half scale | at most 1.5 %FS | 0.13 / 0.03 / 0.24 %FS | met |
| dc_mean_mismatch, five seeds at tt | at most 1.5 %FS | 0.05 to 0.27 %FS | met |
| wake_up, EN to DVALID at the default count of 16 | at most 2.0 us (stretch 1.0 us) | 0.31 / 0.31 / 0.31 us | met |
| power | at most 1.6 mW | 1.050 / 0.869 / 1.221 mW | met |
| powerdown_current, 200 ns and 10 ms into sleep | at most 2 uA | 1.02 uA (ff_hot) | met |
| input_noise, .noise estimate | at most 40 uVrms | 26.0 / 21.8 / 29.7 uVrms | met |
| input_noise_target (own), the noise budget's design target | at most 30 uVrms | 26.0 / 21.8 / 29.7 uVrms | met |
| noise_x2_centred (own), x2 at the noise bench's operating point | at most 0.1 V | 0.02 / 0.18 / 0.18 mV | met |
| integ1_pm_dm / integ1_pm_cm, project's extraction | at least 45 deg | 52.9, 96.9 / 53.3, 100.3 / 52.4, 93.5 deg | met |
| integ1 pm_dm, Magic's netlist (`signoff/integ1.toml`) | at least 45 deg | 52.5 deg at the worst corner | met |
| integ2_pm_dm / integ2_pm_cm | at least 45 deg | 54.8, 107.8 / 54.9, 111.5 / 54.4, 104.3 deg | met |
| release_common_mode (own), 100 ns after release | at most 50 mV | 15.6 / 8.1 / 35.3 mV | met |
| startup_common_mode (own), after a 1 us VDD ramp | at most 50 mV | 15.0 / 13.4 / 35.1 mV | met |
| startup_reference_current (own), peak from a reference, VCM or an input during the ramp | at most 50 uA | 28.0 / 27.1 / 29.4 uA | met |
| integ1 peaking, differential / common mode (own) | at most 3 dB | 2.73, 0.48 / 2.65, 0.69 / 2.84, 0.34 dB | met |
| integ2 peaking, differential / common mode (own) | at most 3 dB | 2.22, 0.45 / 2.16, 0.62 / 2.30, 0.33 dB | met |
| integ2_swing_gain (own), at 0.25 V a side | at least 40 dB | 44.0 / 44.1 / 44.1 dB | met |
| bias_ib1 (own) | 9.5 to 10.5 uA | 9.97 / 9.79 / 10.10 uA | met |
| dac_symmetry (own), driven by linsd_quant | at most 300 ppm | 26 / 87 / 17 ppm | met |
| sndr, sndr_stretch, model_agreement | 66 dB, 69 dB, 0.5 %FS | no figure | open: the model is not built |
| sequencer_route, _setup, _hold | 0, 0 ns, 0 ns | no figure | open: the flow is not built |

The sleep current with CLK running through sleep, a figure with no limit, is 29.2 uA at ff_hot
(a `signoff sim` run of commit 605a5ba, schematic): the quantizer's clock stops with BIAS_EN, and the rest is
the sequencer's flip-flops, which still take every edge.

The first integrator runs its first stage at about twice the first cut's current, for the noise
target, and draws 0.40 mW more at tt (`runs/noise/attempts.txt`, attempt k). At ff_hot the common
mode of its outputs sits 35 mV above VCM in reset and after release, the loop's static error,
against 7 to 13 mV with the first cut (the sign-offs of 22a34d2 and 230db41, first integrator
extracted).

The SNDR figure comes from one 2,048-bit record with no device noise. In the behavioural loop the
figure of one design moves over several dB with the start phase alone
(`runs/function/record_spread.txt`). With k0 = 0.75 its 10th percentile is 65.9 dB at RC x0.80
with the latest feedback, 67.3 dB at x1.22 and 65.4 dB at x1.30, where the ff_hot records on
transistors sit. We want 68 dB at both ends of the RC range. No coefficient set found in
`runs/loop/README.txt` reaches it while keeping the late-feedback median at x0.80 and the DC error,
and the best reaches 67.0 dB (model), so the row stands on a record that can move by a few dB
with any change of the netlist. The records of the row are in `runs/function/`.

With the noise bench's figure added in power to the noiseless record, the SNDR estimate is
71.3 / 74.4 / 67.6 dB at tt / ss_cold / ff_hot. It is an estimate from two benches of the
sign-off above (`modulator_sine` and `noise`, first integrator extracted), not a simulation with
noise. The loop model's `sndr` row will judge it once it is built.

![Spectrum of the bitstream at tt](doc/img/sine_tt.png)

The spectrum comes from the tt bitstream of the sign-off above (first integrator extracted,
73.92 dB), plotted by `tools/plot_spectrum.py`.

## Blocks

| Block | File | Contents |
|---|---|---|
| linsd_integ1 | `spice/linsd_integ1.spice` | Rin 19 kOhm, C1 1.5625 pF as the outer Miller capacitor, NMOS-input two-stage OTA, Cc 0.90 pF, shared Rc 370 Ohm, CMFB with its sense gain halved by 40 kOhm to VCM, differential reset switches, cut-off devices under every sink and tail, outputs held at VCM in sleep |
| linsd_integ2 | `spice/linsd_integ2.spice` | the same structure with R2 57.1 kOhm and C2 0.78 pF |
| linsd_sum | `spice/linsd_sum.spice` | rppd sum of 12, 9.8 and 89.6 kOhm for c1/a1, c2/(a1 a2) and k0/2 |
| linsd_reson | `spice/linsd_reson.spice` | 4.35 MOhm from x2 back to the first virtual ground, as rppd T networks with a 1.1 MOhm arm at the virtual ground, for the NTF zero |
| linsd_quant | `spice/linsd_quant.spice` | preamplifier, StrongARM latch with a delayed reset, two matched flip-flops on the falling edge for Q and QB |
| linsd_dac | `spice/linsd_dac.spice` | NRZ legs to VREFP and VREFN with 40 kOhm including the switch, the P leg on Q and the N leg on QB, PMOS switches in an n-well on VREFP, direct-path tap, both legs open when disabled |
| linsd_bias | `spice/linsd_bias.spice` | low-voltage cascode mirrors from IBIAS, gate clamps, PMOS input switch opened in power-down |
| linsd_seq | `rtl/linsd_seq.sv` | wake-up sequencer, run with the transistors through d_cosim and kit buffers |
| linsd_top | `spice/linsd_top.spice` | wires the blocks for the benches, and is not a sign-off cell; kit gates run the quantizer's clock and the DAC only while BIAS_EN is high and integ_reset low |

The loop coefficients are c1 = 1.4, c2 = 0.6 and k0 = 0.75 with a1 = 0.5 and a2 = 0.35. A
resonator of g = T/(Rg C1) = 2.3e-3 feeds x2 back to the first integrator and places the NTF
zero near 290 kHz. A behavioural run over the RC spread (`runs/loop_coefficients.txt`, made by
`tools/loopsim.py`) gives at least 69.1 dB of SQNR at -6 dBFS from x0.80 to x1.22, against
67.3 dB without the resonator. k0 balances the two ends of the RC range. At ss_cold the
integrators' phase lag makes the feedback later, which a larger k0 makes up for, while at ff_hot
the transistor records look like RC x1.30, where a smaller k0 does better
(`runs/function/record_spread.txt`, made by `tools/record_spread.py`, and "SNDR at ff_hot on the
extracted first integrator" in `doc/failures.rst`). The direct path is tapped from the DAC's
switched node, which swings 0.8 V against the 0.4 V full scale, so its weight in the sum is k0/2.

In reset each integrator is shorted differentially (virtual grounds, first-stage outputs and
feedback nodes), so its common mode stays at VCM, and the DAC and the quantizer's clock stop. The
default reset count is 16 cycles, the sequencer's floor, which gives 0.31 us from EN to DVALID.

Resistors that set time constants, the full scale and the sum are rppd, although the specification
names rsil. rsil's 3100 ppm/K and its corners spread the RC products from x0.61 to x1.48, and no
fixed set of coefficients holds 66 dB over that range. rppd spreads them from x0.80 to x1.22. rsil
is kept for the nulling resistors.

## The drawn first integrator

![Layout of linsd_integ1](doc/img/integ1_layout.png)

`layout/integ1.py` draws `linsd_integ1` with gdstk and the kit's PCells (`make layout`, plot by
`make layout-png`). It reads every device's size from `spice/linsd_integ1.spice`. The input pair
is common-centroid with dummies, C1, Cc, Rin and Rc are drawn as symmetric pairs, and the right
half of each row is mirrored. The cell measures 209.9 um x 177.0 um (37,143 um2). DRC is clean,
LVS matches and the differential loop margin on Magic's extracted netlist is at least
52.5 degrees in the run of `signoff/integ1.toml` within the sign-off above.

`make all` also builds the project's own extraction of the cell,
`build/extracted/linsd_integ1.merged.spice`, with `tools/merge_extracted.py`. Magic writes one
PSP instance a finger (125 with the dummies against 41 in the schematic for the first cut, 209
for the present one), and a 4 us cut of the tt
sine record on it cost 1.45 times the schematic's CPU time. The project's netlist merges the fingers as LVS merges
them, drops the shorted dummies, keeps every wiring capacitor, puts back the outer gate fringe
that the kit's cards divide by ng, and moves each resistor body's capacitance onto its own
resistor's terminals, so that no node floats at DC (`doc/integ1.rst`, section Extracted view).
signoff accepts it after LVS against the schematic. On the same cut it costs 1.06 times the
schematic, and it takes the same decisions as Magic's netlist but for one
swapped pair (`runs/extracted/README.txt`, extracted layout, commit 1050051):

| integ1_loop pm_dm, extracted layout of the first cut, commit 1050051 | tt | ss_cold | ff_hot |
|---|---|---|---|
| Magic's netlist (`signoff/integ1.toml`) | 50.86 | 49.91 | 51.31 deg |
| project's netlist (`signoff/linsd.toml` with the cell's extracted key) | 50.70 | 49.77 | 51.13 deg |

For the present cut the sign-off above gives at least 52.5 degrees on Magic's netlist and
52.9 / 53.3 / 52.4 degrees on the project's.

Every bench of `signoff/linsd.toml` runs the project's netlist through the cell's extracted key,
and `signoff/integ1.toml` signs the cell off on Magic's own netlist, so the two views check each
other. `signoff sim signoff/linsd.toml BENCH --schematic` runs a bench on the schematic instead.

## Crossed corners

`make crossings` runs each block's shortest bench at ss 1.08 V 85 C, ff 1.08 V 85 C,
ff 1.32 V -40 C and tt with the passives at both extremes (`runs/crossings.txt`, commit 5776d50,
first integrator extracted, other blocks schematic). Every block works there. Two of the
project's own rows miss at one crossing each, and are listed here rather than mended:

| Row | Limit | Figure | Crossing |
|---|---|---|---|
| integ1_peaking_dm | at most 3 dB | 3.55 dB (margin 48.0 deg) | ff, 1.32 V, -40 C |
| integ2_peaking_dm | at most 3 dB | 3.16 dB (margin 48.9 deg) | ff, 1.32 V, -40 C |

The noise target holds at every crossing, with 29.2 uVrms at ff 1.08 V 85 C at worst. The
second integrator's swing gain gives 40.1 dB at ss 1.08 V 85 C, and the reference current
during the ramp stays within 33.5 uA at every crossing.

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
| RSTCNT[6:0] | in | logic | integrator reset length in cycles, limited to 16 to 120, default 16 |
| DOUT | out | logic | bitstream, changes after the falling clock edge |
| DVALID | out | logic | data-valid, changes with DOUT |

## Running it

The project needs the sign-off command `signoff` of this machine, ngspice 45 with d_cosim, Icarus
Verilog, Yosys and the IHP SG13G2 kit under `$PDK_ROOT`, and the Python packages in
`requirements.txt`, which `make` installs. `signoff run signoff/linsd.toml` signs the design off. Only a last line of
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`.

On a fresh clone:

```
make sine     # the modulator converting a -6 dBFS sine at typical; spectrum in build/sine/spectrum.png
make test     # the tests
```

`make sine` runs for about 75 minutes on one core. It draws the spectrum even when the SNDR misses
its limit, and then exits non-zero.

`.ci/run` builds everything, runs `make test`, then `signoff run` on each configuration in
`signoff/`, and prints `signoff/pending`.

## CPU budget

Wall time of the runs of the whole `.ci/run` of commit 22a34d2 on a clean clone, on this 8-core
machine, one ngspice thread a run, first integrator extracted (the sign-off options, trtol 2):

| Bench | Simulated | Wall time |
|---|---|---|
| modulator_sine, each corner | 2,109 cycles, 32.6 us | 55 to 61 min, each on a core of its own (73 to 79 min in the run of 669c611) |
| modulator_dc, each corner or sample | two wake-ups at the default count, 10.0 us | 46 to 47 min, eight runs on the other five cores at nice 15 (42 to 45 min) |
| startup, each corner | 1 us ramp and the first wake-up, 1.7 us | 2 to 2.5 min (single runs, schematic, commit d746278) |
| powerdown, ff_hot | 0.5 us of conversion, 10 ms of sleep, 1.5 us with CLK running | 6.7 min (single run, schematic, commit d746278) |
| noise, each corner | centring search and a 4,991-point linear sweep | about 4 min (single runs) |

The whole `.ci/run` took 65 minutes (exit 0). For its first 25 minutes the machine also ran the
last 25 minutes of a second whole `.ci/run` (of commit 511443c, which took 70 minutes), and for
its last 35 minutes `make crossings` at nice 19. The whole `.ci/run` of commit 669c611, which
differs from 22a34d2 in documents, records and comments only, ran the same decks alone on the
machine and took 83 minutes, so the same work varies by about a third from run to run here.
The landing run of commit 230db41 took 70 minutes (4,225 s) against 83 minutes here. On the first cut's extraction the sine records took 72 to 80 minutes
(commit 230db41), against 50 to 56 minutes for the schematic first integrator (commit 9e0348c),
and no run separated the cost of the extraction from that of the netlist's other changes. If a
whole run nears CI's 100 minutes, the planned cut is fewer PSP instances in the sine deck (the
quantizer holds 36 % of them) or fewer time points a cycle, with the latch's decisions kept.

With trtol 1 the sine record took 91 to 99 minutes on the schematic (`runs/function/attempt2.txt`),
more than CI can give it, so the sign-off runs at trtol 2, which kept every latch decision of a
reltol 1e-4 reference in the short runs of `runs/tolerances.txt`. On a 4 us cut of the tt sine
record, a bound of 2 ns or 4 ns on the step instead of 1 ns changed the analysis time by less than
2 % (scratch runs of the sign-off deck on the extracted first integrator), because the clock and
latch edges set the steps, so the 1 ns bound stays. `.ci/run` starts every run at once and lowers
all but the three sine runs to nice 15, so each sine run keeps a core and the rest share the
other five.
