linsd_integ2 open-loop DC gain at the loop's peak output swing
.include ../spice/linsd_bias.spice
.include ../spice/linsd_integ1.spice
.include ../spice/linsd_integ2.spice
.include ../spice/linsd_sum.spice
.include ../spice/linsd_reson.spice
.include ../spice/linsd_quant.spice
.include ../spice/linsd_dac.spice
.include include/supplies.sp

.param vdd=1.2 vcm=0.6 vrefp=1.0 vrefn=0.2

* INPUT
* The DAC is held high, so 0.4 V differential balances it. The first integrator and the resonator
* then hold x1 near zero and x2 at 217 times the input's offset from 0.4 V, and the sweep takes
* x2 through the 0.5 V (0.25 V a side) that the loop reaches at RC x0.80.
rinp vinp_src vinp 1k
rinn vinn_src vinn 1k
vdiff vdiff 0 0.4
einp vinp_src vcm vdiff 0 0.5
einn vinn_src vcm vdiff 0 -0.5

* CONTROLS
ven en 0 {vdd}
vrst rst 0 0
vq q 0 {vdd}
vqb qb 0 0
vclk clk 0 0

xbias ibias en ib1 ib2 ibq vdd 0 linsd_bias
xint1 vinp vinn vgp vgn x1p x1n x1p x1n vcm rst en ib1 vdd 0 linsd_integ1
xint2 x1p x1n x2p x2n x2p x2n vcm rst en ib2 vdd 0 linsd_integ2
xsum x1p x1n x2p x2n tapp tapn sp sn 0 linsd_sum
xreson x2p x2n vgp vgn 0 linsd_reson
xquant sp sn clk en ibq qo qbo vdd 0 linsd_quant
xdac q qb en vrefp vrefn vgp vgn tapp tapn vdd 0 linsd_dac
cqo qo 0 25f
cqbo qbo 0 25f

.control
dc vdiff 0.385 0.415 0.1m
let x2_diff = v(x2p) - v(x2n)
let vg2_diff = v(xint2.vgp) - v(xint2.vgn)
let error_pos = 0
let error_neg = 0
meas dc error_pos find vg2_diff when x2_diff=0.5
meas dc error_neg find vg2_diff when x2_diff=-0.5
let gain_pos_db = 20*log10(0.5/abs(error_pos))
let gain_neg_db = 20*log10(0.5/abs(error_neg))
let swing_gain_db = gain_pos_db
if gain_neg_db lt swing_gain_db
  let swing_gain_db = gain_neg_db
end
print gain_pos_db gain_neg_db swing_gain_db
.endc
.end
