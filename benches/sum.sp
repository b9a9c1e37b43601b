linsd_sum node time constant and weights, preamplifier as load
.include ../spice/linsd_bias.spice
.include ../spice/linsd_sum.spice
.include ../spice/linsd_quant.spice
.include ../spice/linsd_dac.spice
.include include/supplies.sp

.param vdd=1.2 vcm=0.6 vrefp=1.0 vrefn=0.2
.param tdac=5n tx1=25n tx2=45n step=10m

* INTEGRATOR OUTPUTS
* Each steps by 20 mV differential in turn, after the DAC has stepped, to read the three weights.
vx1p x1p 0 pwl(0 {vcm} {tx1} {vcm} {tx1+100p} {vcm+step})
vx1n x1n 0 pwl(0 {vcm} {tx1} {vcm} {tx1+100p} {vcm-step})
vx2p x2p 0 pwl(0 {vcm} {tx2} {vcm} {tx2+100p} {vcm+step})
vx2n x2n 0 pwl(0 {vcm} {tx2} {vcm} {tx2+100p} {vcm-step})

* DAC
* Driven as the quantizer drives it, into a virtual ground held at VCM.
vqsrc qsrc 0 pwl(0 0 {tdac} 0 {tdac+100p} {vdd})
xqbuf q qsrc vdd 0 sg13g2_buf_2
xqinv qb q vdd 0 sg13g2_inv_1
ven en 0 {vdd}
vclk clk 0 0
xdac q qb en vrefp vrefn vcm vcm tapp tapn vdd 0 linsd_dac

xbias ibias en ib1 ib2 ibq vdd 0 linsd_bias
xsum x1p x1n x2p x2n tapp tapn sp sn 0 linsd_sum
xquant sp sn clk en ibq qo qbo vdd 0 linsd_quant
cqo qo 0 25f
cqbo qbo 0 25f
cib1 ib1 0 1p
cib2 ib2 0 1p
rib1 vdd ib1 100k
rib2 vdd ib2 100k

.tran 5p 65n

.control
run
let tapd = v(tapp) - v(tapn)
let sumd = v(sp) - v(sn)

* MEASUREMENT
* Weights 2.8 : 3.43 : 0.375 for c1/a1, c2/(a1 a2) and k0/2, as drawn in linsd_sum.
let sum_tap = tapd
let sum_out = sumd
let sum_before_at = 4n
let sum_tap_at = 24n
let sum_x1_at = 44n
let sum_x2_at = 64n
let sum_step = 2 * 10m
let sum_k0_nominal = 0.375 / 2.8
let sum_c2_nominal = 3.43 / 2.8
.include include/sum_weights.ctl
let tau_ns = sum_tau * 1e9
let k0_weight_ratio = sum_k0_ratio
let c2_weight_ratio = sum_c2_ratio
let weight_x1 = sum_weight_x1
print tau_ns
print k0_weight_ratio
print c2_weight_ratio
print weight_x1
.endc
.end
