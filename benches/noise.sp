linsd input-referred noise, loop held in one DAC state
.include ../spice/linsd_bias.spice
.include ../spice/linsd_integ1.spice
.include ../spice/linsd_integ2.spice
.include ../spice/linsd_sum.spice
.include ../spice/linsd_reson.spice
.include ../spice/linsd_quant.spice
.include ../spice/linsd_dac.spice
.include include/supplies.sp

.param vdd=1.2 vcm=0.6 vrefp=1.0 vrefn=0.2

* DC CONVERGENCE
* 1 TOhm from every node to ground. Without it, at ss_cold (-40 C), 7 of the search's 21
* operating points, the last among them, fell through gmin and source stepping to ngspice's
* transient fallback. With it every point converges by gmin or source stepping. 1 TOhm draws
* 0.6 pA at VCM, and its noise current of 0.13 fA per root hertz is negligible at the bench's
* nodes.
.option rshunt=1e12

* INPUT
* 1 kOhm a side from the bench completes the 20 kOhm input resistor.
rinp vinp_src vinp 1k
rinn vinn_src vinn 1k
* Near +0.4 V differential (full scale) balances the DAC held high. The search below trims it.
vdiff vdiff 0 dc 0.4 ac 1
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

* DC PATH
* A noiseless 1 MOhm across the first integration capacitor holds the operating point. Its corner
* near 100 kHz shapes signal and noise alike, so the input-referred density is unchanged. The
* second integrator stays live, and the resonator's feedback through the first sets its level.
rdcp x1n vgp 1meg noisy=0
rdcn x1p vgn 1meg noisy=0

.control
set num_threads=1

* CENTRING SEARCH
* x2 settles at about 217 times the input's residual imbalance, so at exactly 0.4 V the second
* integrator rails. The input is trimmed until x2 sits near zero.
set centre_source = vdiff
set centre_low = 0.36
set centre_high = 0.44
set centre_plus = x2p
set centre_minus = x2n
.include include/centre_search.ctl
let x2_op_v = abs(centre_value)
let vin_trim_v = $centre_input
print x2_op_v vin_trim_v

* NOISE
* ngspice integrates between analysis points only, and a decade sweep from 1 kHz stops short of
* 500 kHz, so the sweep is linear and its last point lands on the band edge.
noise v(x1p,x1n) vdiff lin 4991 1k 500k
let in_uvrms = inoise_total*1e6
print in_uvrms
.endc
.end
