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

The figures below come from the whole sign-off of commit c647b67 (`.ci/run` on a clean clone;
the first integrator extracted, with its substrate ties, in every bench, the other blocks
schematic), except the power at ss_cold and ff_hot, which the sign-off states at tt only and
which the same run's sine benches printed. The whole sign-off of commit 1f65c1f, the same
circuit, gave the same figures, but for the start-up rows at ss_cold, whose run stopped after
its last reading (`doc/failures.rst`, "Too-small timestep after the start-up bench's last
reading"). signoff labels the rows of this configuration "schematic", because every block but the
first integrator is simulated from its netlist. The `sndr` rows come from the loop model with
parameters from block runs at each corner. Rows marked open stand in `signoff/pending` with their
reasons.

| Row | Limit | Figures tt / ss_cold / ff_hot | Status |
|---|---|---|---|
| sndr: SNDR at -6 dBFS on the loop model, with the .noise estimate | at least 66 dB | 70.57 / 70.32 / 66.62 dB | met |
| sndr_stretch | at least 69 dB | 70.57 / 70.32 / 66.62 dB | missed at ff_hot (stretch, gates nothing) |
| model_agreement: DC mean, model against transistors | at most 0.5 %FS | 0.012 / 0.042 / 0.006 %FS | met |
| model_fit (own): fitted delay and RC scale, model against the transistor record | at most 3 spreads | 2.78 / 2.15 / 1.24 | met |
| function_typical, function: SNDR on transistors, no device noise | at least 66 dB | 69.68 / 73.93 / 67.96 dB | met |
| dc_mean, DC-mean error at +-half scale | at most 1.5 %FS | 0.14 / 0.02 / 0.25 %FS | met |
| dc_mean_mismatch, five seeds at tt | at most 1.5 %FS | 0.06 to 0.25 %FS | met |
| wake_up, EN to DVALID at the default count of 16 | at most 2.0 us (stretch 1.0 us) | 0.31 / 0.31 / 0.31 us | met |
| power | at most 1.6 mW | 1.050 / 0.869 / 1.221 mW | met |
| powerdown_current, 200 ns and 10 ms into sleep, references up or grounded | at most 2 uA | 1.028 uA (ff_hot) | met |
| input_noise, .noise estimate | at most 40 uVrms | 26.0 / 21.9 / 29.7 uVrms | met |
| input_noise_target (own), the noise budget's design target | at most 30 uVrms | 26.0 / 21.9 / 29.7 uVrms | met |
| noise_x2_centred (own), x2 at the noise bench's operating point | at most 0.1 V | 0.07 / 0.32 / 0.28 mV | met |
| integ1_pm_dm / integ1_pm_cm, project's extraction | at least 45 deg | 52.9, 96.9 / 53.3, 100.3 / 52.4, 93.5 deg | met |
| integ1 pm_dm, Magic's netlist (`signoff/integ1.toml`) | at least 45 deg | SIGNOFF PASS | met |
| integ2_pm_dm / integ2_pm_cm | at least 45 deg | 54.8, 107.8 / 54.9, 111.5 / 54.4, 104.3 deg | met |
| release_common_mode (own), 100 ns after release | at most 50 mV | 15.6 / 8.1 / 35.3 mV | met |
| startup_common_mode (own), after a 1 us VDD ramp | at most 50 mV | 15.0 / 13.4 / 35.0 mV | met |
| startup_reference_current (own), peak from a reference, VCM or an input during the ramp | at most 50 uA | 28.0 / 27.1 / 29.4 uA | met |
| integ1 peaking, differential / common mode (own) | at most 3 dB | 2.73, 0.48 / 2.65, 0.69 / 2.84, 0.34 dB | met |
| integ2 peaking, differential / common mode (own) | at most 3 dB | 2.22, 0.45 / 2.16, 0.62 / 2.30, 0.33 dB | met |
| integ2_swing_gain (own), at 0.25 V a side | at least 40 dB | 44.0 / 44.1 / 44.1 dB | met |
| bias_ib1 (own) | 9.5 to 10.5 uA | 9.97 / 9.79 / 10.10 uA | met |
| dac_symmetry (own), driven by linsd_quant | at most 300 ppm | 32 / 42 / 3 ppm | met |
| sequencer_bench, sequencer_reset | 0 errors, 0 unknown outputs | 0, 0 | met |
| sequencer_route, _setup, _hold | 0, 0 ns, 0 ns | no figure | open: the flow is not built |

The power-down bench reads 1.025 uA with the references up and 1.028 uA with VREFP and VREFN
grounded 10 ns after EN falls and VCM up, each the larger of the readings 200 ns and 10 ms into
sleep. Before the DAC's well switch, a grounded-reference copy of the bench read 2.18 uA
(`doc/design_review.rst`, case 32). The sleep current with CLK running through sleep, a figure with
no limit, is 29.2 uA at ff_hot: the quantizer's clock stops with BIAS_EN, and the rest is the
sequencer's flip-flops, which still take every edge.

The first integrator runs its first stage at about twice the first cut's current, for the noise
target, and draws 0.40 mW more at tt (`runs/noise/attempts.txt`, attempt k). At ff_hot the common
mode of its outputs sits 35 mV above VCM in reset and after release, the loop's static error.

The transistor SNDR comes from one 2,048-bit record with no device noise, and moves by several dB
with any change of the netlist: the DAC's well switch took the records from 73.9 / 79.0 / 68.9 dB
(commit 22a34d2) to 69.7 / 74.8 / 66.8 dB (commit b80f447), and the first integrator's substrate
ties, which add at most 1.05 fF to any signal net, to 69.7 / 73.9 / 68.0 dB (commits 1f65c1f
and c647b67, extracted first integrator).
The own row `model_fit` moves with the record too: a first drawing of the ties, which moved the
rows above the output row, read 3.30 at tt and 3.29 at ss_cold against the window of 3
(`runs/model_fit/README.txt`). Over 32 start phases the model's noiseless 2,048-bit
figure spans 69.4 to 76.9 dB at tt, 68.2 to 77.6 dB at ss_cold and 64.5 to 74.1 dB at ff_hot
(`runs/model/phases.txt`), so the `function` rows show that the circuit converts and the
model's `sndr` row, over four tones of 2^16 bits with noise, judges the figure. At ff_hot it
leaves 0.6 dB of margin, and over noise seeds 1 to 8 it reads 66.5 to 67.5 dB there (scratch runs
of the model on `runs/model/params_ff_hot.txt`). The C2
tuning from the hub's RC calibration, planned as the next step, is the repair: the model gives
70.76 dB at ff_hot with C2 at half its value, though 51.3 dB at tt (the planted fault's scratch
runs). We want 68 dB of 10th percentile for the transistor record at both ends of the RC range,
and the recorded coefficient search found 67.0 dB at best (`runs/loop/README.txt`, model), so that
target stays open in `signoff/pending`.

![Spectrum of the bitstream at tt](doc/img/sine_tt.png)

The spectrum comes from the tt bitstream of the sign-off of commit 22a34d2 (first integrator
extracted, 73.92 dB), plotted by `tools/plot_spectrum.py`.

## Blocks

| Block | File | Contents |
|---|---|---|
| linsd_integ1 | `spice/linsd_integ1.spice` | Rin 19 kOhm, C1 1.5625 pF as the outer Miller capacitor, NMOS-input two-stage OTA, Cc 0.90 pF, shared Rc 370 Ohm, CMFB with its sense gain halved by 40 kOhm to VCM, differential reset switches, cut-off devices under every sink and tail, outputs held at VCM in sleep |
| linsd_integ2 | `spice/linsd_integ2.spice` | the same structure with R2 57.1 kOhm and C2 0.78 pF |
| linsd_sum | `spice/linsd_sum.spice` | rppd sum of 12, 9.8 and 89.6 kOhm for c1/a1, c2/(a1 a2) and k0/2 |
| linsd_reson | `spice/linsd_reson.spice` | 4.35 MOhm from x2 back to the first virtual ground, as rppd T networks with a 1.1 MOhm arm at the virtual ground, for the NTF zero |
| linsd_quant | `spice/linsd_quant.spice` | preamplifier, StrongARM latch with a delayed reset, two matched flip-flops on the falling edge for Q and QB |
| linsd_dac | `spice/linsd_dac.spice` | NRZ legs to VREFP and VREFN with 40 kOhm including the switch, the P leg on Q and the N leg on QB, direct-path tap, both legs open when disabled; the PMOS switches' n-well follows the higher of VDD and VREFP through a cross-coupled well switch |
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

## Loop model

The specification judges the SNDR on a real-number model of the loop. `model/linsd_loop.sv` holds
the loop's equations in SystemVerilog, Verilator builds it with `make all`, and
`model/loop_model.py` runs it and takes its spectra with `tools/measure.py` (`doc/model.rst`). It
carries both integrators with their gain, DC gain and excess phase, the resonator, the sum with
its three weights and its node's time constant, the quantizer's delay, the DAC's delay, edges and
levels, and white input-referred noise from a seeded generator.

The parameters come from block runs at the corner, inside the bench that uses them
(`model/blocks.py`). Nothing is cached or shared between benches.

- Each integrator's gain, DC gain and excess phase are fitted to its AC response up to the clock,
  with its real loads and the DAC legs, the first integrator through its extracted key.
- The sum's weights and node time constant come from a run of linsd_sum with the preamplifier as
  load.
- The resonator's and the DAC's currents into a virtual ground held at VCM give g and the DAC's
  levels.
- A transient of the quantizer driving the DAC gives the delay from the rising clock edge and the
  DAC driver's delay and edges.
- The noise bench's own .noise setup gives the input-referred density, so that the generator's
  in-band power equals that bench's figure.

| Bench | What it runs | Figure and row |
|---|---|---|
| `model` | the block runs, then four coherent tones near 125 kHz at -6 dBFS, 2^16 bits each, with noise | `sndr_db`, the lowest tone: rows `sndr` and `sndr_stretch` |
| `model_agreement` | one wake-up at each of +0.2 V and -0.2 V on transistors, and the model on the same inputs | `dc_diff_pct`, the larger difference of the triangular-weighted means: row `model_agreement` |
| `modulator_sine` | the transistor record and, beside it on another core at low priority, the block runs and 32 model records of different start phases | `sndr_db` and `power_mw` of the record, and `fit_distance`: own row `model_fit` |

The DC mean cannot see the loop's delay, which decides the SNDR, so the model is also held to the
transistors on the shape of the record's out-of-band noise. `model/noise_fit.py` fits the
effective feedback delay and RC scale of a 2,048-bit record to its noise in six bands from 0.6
to 32 MHz, against a grid of the drawn loop with ideal blocks. The sine bench fits the transistor
record and the model's own records that way, and `fit_distance` is the Mahalanobis distance
between the two fits, in units of the spread of single-record fits of the model. In scratch
runs of `model/noise_fit.py` on the ideal loop (model), one record placed the delay to about
0.07 T at RC x0.80 and to 0.10 T at x1.22. The sign-off above found spreads of 0.12 / 0.08 /
0.15 T in the model's own records at tt / ss_cold / ff_hot, so the window of three spreads is
wide. `make model-level`, `make model-rc`, `make model-dc` and
`make model-phases` write the model's records in `runs/model/`.

The second integrator's output also reaches the first virtual ground through the sum, the direct
path and the DAC's switched node, as positive feedback worth 14 / 22 / 11 % of the resonator's
current at tt / ss_cold / ff_hot (the block runs of `runs/model/params_*.txt`, transistors with
the first integrator extracted). The block runs count it in g. With the integrators' finite DC
gains of about 250 and 185, a tone at -70 dBFS does not reach the bitstream of the noiseless
model at all, while one at -65 dBFS does (scratch runs of the model on the tt parameters). With
noise the model's SNDR is -4.3 dB at -70 dBFS and 12.5 dB at -60 dBFS (`runs/model/level.txt`).

## The drawn first integrator

![Layout of linsd_integ1](doc/img/integ1_layout.png)

`layout/integ1.py` draws `linsd_integ1` with gdstk and the kit's PCells (`make layout`, plot by
`make layout-png`). It reads every device's size from `spice/linsd_integ1.spice`. The input pair
is common-centroid with dummies, C1, Cc, Rin and Rc are drawn as symmetric pairs, and the right
half of each row is mirrored. The cell measures 209.9 um x 177.0 um (37,143 um2). DRC is clean,
LVS matches and the differential loop margin on Magic's extracted netlist is at least
52.5 degrees in the run of `signoff/integ1.toml` within the sign-off above.

Each tap of an NMOS row is a column of the kit's ptap1 as tall as the row's tallest active, and
the output row, where the middle of each 62 um wide sink, XMSP and XMSN, would lie 35 um from
the nearest tap, also has a tie rail along its top, joined to every tap of the row. The rail
sits in the margin between the row's gate bars and the channel above, so no row moves for it,
and it lies under the gate stubs of NB and EN alone; the input pair's virtual grounds get tie
columns beside their dummies and no rail. `tools/latchup.py` holds the drawn cell to the kit's
latch-up rule LU.b as the rule is written, every part of N+ Activ outside NWell within 20 um of
a contacted substrate tie, and `make test` runs it: the farthest N+ Activ lies 11.55 um from a
tie (its run on the layout of commit c647b67 in that commit's `.ci/run`). The kit's KLayout deck, which signoff's drc runs, flags only an N+ shape that touches none
of the grown ties, so a long finger with one end near a tie passes there. Against the cell
drawn without columns or rail, the ties add 2.58 fF to VSS, 1.05 fF to EN and 0.80 fF to AN,
whose channel track runs above the rail, and at most 0.13 fF to any other named net of Magic's
extraction (scratch extractions of both layouts).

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
Verilog, Verilator 5, Yosys and the IHP SG13G2 kit under `$PDK_ROOT`, and the Python packages in
`requirements.txt`, which `make` installs. `signoff run signoff/linsd.toml` signs the design off. Only a last line of
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`.

On a fresh clone:

```
make sine     # the modulator converting a -6 dBFS sine at typical; spectrum in build/sine/spectrum.png
make test     # the tests
```

`make sine` runs for about 70 minutes on one core, and the loop model's side of the bench on a
second core for a few minutes. It draws the spectrum even when the SNDR misses
its limit, and then exits non-zero.

`.ci/run` builds everything, runs `make test`, then `signoff run` on each configuration in
`signoff/`, and prints `signoff/pending`.

## CPU budget

Wall time of the runs of the whole `.ci/run` of commit b80f447 on a clean clone, on this 8-core
machine, one ngspice thread a run, first integrator extracted (the sign-off options, trtol 2).
The times are those of each run's folder, from its netlist to its last file:

| Bench | Simulated | Wall time |
|---|---|---|
| modulator_sine, each corner | 2,109 cycles, 32.6 us, and beside it the model's block runs and records | 65 to 70 min, each on a core of its own |
| modulator_dc, each corner or sample | two wake-ups at the default count, 10.0 us | 53 to 55 min, eight runs at nice 15 |
| model_agreement, each corner | two one-wake-up runs of 4.5 us side by side, and the model's block runs | 34 to 35 min at nice 15 |
| model, each corner | block runs with the noise bench, then the model's four tones | 4 to 6 min at nice 15 |
| powerdown, ff_hot | 0.5 us of conversion and 10 ms of sleep with the references up, then with them grounded, 1.5 us with CLK running | 34 min at nice 15 |
| startup, each corner | 1 us ramp and the first wake-up, 1.7 us (1.6 us since commit c647b67) | 4 to 5 min at nice 15 |
| noise, each corner | centring search and a 4,991-point linear sweep | 2 to 3 min at nice 15 |

The whole `.ci/run` took 80 minutes (exit 0). With the first integrator's substrate ties, the
whole `.ci/run` of commits be2db30, 1f65c1f and c647b67 took 72.6, 76.7 and 67.4 minutes. The
test suite takes about 3 minutes of it and
the sine records the rest, since every other run ended before them. In single-bench runs on this
machine, with two to four other runs beside them, the sine records took 65 to 70 minutes and a
`model_agreement` run 10 minutes (`signoff sim`, commit ed44e96 with this change's model and
benches). A 4 us cut of the tt sine record cost the same CPU time with the DAC's well switch as
without it (8 min 11 s against 8 min 15 s, scratch runs), so the sine's cost did not come from
the switch. signoff starts at most 16 runs at once, and with the model benches added the
ss_cold and ff_hot sine records started 4 to 6 minutes after the first, which the total carries.
If a whole run nears CI's 100 minutes, the planned cut is fewer PSP instances in the sine deck (the
quantizer holds 36 % of them) or fewer time points a cycle, with the latch's decisions kept.
The whole `.ci/run` of commit 22a34d2 took 65 to 83 minutes over two runs of the same decks, so
the same work varies by about a third from run to run here.

With trtol 1 the sine record took 91 to 99 minutes on the schematic (`runs/function/attempt2.txt`),
more than CI can give it, so the sign-off runs at trtol 2, which kept every latch decision of a
reltol 1e-4 reference in the short runs of `runs/tolerances.txt`. On a 4 us cut of the tt sine
record, a bound of 2 ns or 4 ns on the step instead of 1 ns changed the analysis time by less than
2 % (scratch runs of the sign-off deck on the extracted first integrator), because the clock and
latch edges set the steps, so the 1 ns bound stays. `.ci/run` starts every run at once and lowers
all but the three sine runs to nice 15, so each sine run keeps a core and the rest share the
other five.
