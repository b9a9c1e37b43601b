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

* TIME CONSTANT
* From the switched node's mid-swing to 63.2 % of the sum node's step.
meas tran tap_before find tapd at=4n
meas tran tap_after find tapd at=24n
meas tran sum_before find sumd at=4n
meas tran sum_after find sumd at=24n
meas tran sum_x1 find sumd at=44n
meas tran sum_x2 find sumd at=64n
let tap_mid = (tap_before + tap_after)/2
let sum_mark = sum_before + 0.632*(sum_after - sum_before)
meas tran t_tap when tapd=$&tap_mid cross=1
meas tran t_sum when sumd=$&sum_mark cross=1
let tau_ns = (t_sum - t_tap)*1e9

* WEIGHTS
let weight_tap = (sum_after - sum_before)/(tap_after - tap_before)
let weight_x1 = (sum_x1 - sum_after)/0.02
let weight_x2 = (sum_x2 - sum_x1)/0.02
let k0_weight_ratio = (weight_tap/weight_x1)/(0.35/2.8)
let c2_weight_ratio = (weight_x2/weight_x1)/(2.4/2.8)
print tau_ns
print k0_weight_ratio
print c2_weight_ratio
print weight_x1
.endc
.end
