linsd_quant decisions, delay and hold margin
.include ../spice/linsd_quant.spice
.include ../spice/linsd_bias.spice

.param vdd=1.2 vcm=0.6
.param tclk=15.625n

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vq vdd vddq 0
vcm cm 0 {vcm}
ven en 0 pwl(0 0 30n 0 30.1n {vdd})
* The hub's 10 uA through a PMOS mirror, with compliance to VDD when the pin opens.
iibref ibref 0 10u
XMIB1 ibref ibref vdd vdd sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMIB2 ibias ibref vdd vdd sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbias ibias en nc1 nc2 ibq vdd 0 linsd_bias

* CLOCK
vclk clk_in 0 pulse(0 {vdd} 5n 100p 100p {tclk/2-100p} {tclk})
xck clk clk_in vdd 0 sg13g2_buf_2

* INPUT SEQUENCE
* Steps land on falling edges, so each value is settled by the next rising edge.
* Cycles 7, 9, 17, 19 and 24 (counted from 0) take a small input of opposite sign right after a large one.
vd vd 0 pwl(
+ 0n -200m 0.1n 1m 15.625n 1m 15.725n -1m 31.25n -1m 31.35n 1m 46.875n 1m 46.975n -1m
+ 62.5n -1m 62.6n 10m 78.125n 10m 78.225n -10m 93.75n -10m 93.85n 200m 109.375n 200m
+ 109.475n -1m 125n -1m 125.1n -200m 140.625n -200m 140.725n 1m 156.25n 1m 156.35n 1m
+ 171.875n 1m 171.975n 1m 187.5n 1m 187.6n -1m 203.125n -1m 203.225n -1m 218.75n -1m
+ 218.85n -1m 234.375n -1m 234.475n 10m 250n 10m 250.1n -200m 265.625n -200m 265.725n 10m
+ 281.25n 10m 281.35n 200m 296.875n 200m 296.975n -10m 312.5n -10m 312.6n -1m
+ 328.125n -1m 328.225n 200m 343.75n 200m 343.85n 1m 359.375n 1m 359.475n -200m
+ 375n -200m) r=0 td=200.3125n
bsp sp 0 v = {vcm} + 0.5*v(vd)
bsn sn 0 v = {vcm} - 0.5*v(vd)
xrsp sp inp 0 rppd w=0.5u l=11.3u
xrsn sn inn 0 rppd w=0.5u l=11.3u

* QUANTIZER
xq inp inn clk en ibq q qb vddq 0 linsd_quant
cq q 0 25f
cqb qb 0 25f

.control
save v(clk) v(q) v(qb) v(vd) v(vdd) i(vq) v(xq.ck) v(xq.lp) v(xq.ln)
tran 10p 962n
let quant_period = 15.625e-9
let quant_first = 200.3125e-9 + quant_period/2
let quant_cycles = 48
let quant_supply = v(vdd)[0]
let quant_clock = v(clk)
let quant_q = v(q)
let quant_qb = v(qb)
let quant_input = v(vd)
let quant_sample_clock = v(xq.ck)
let quant_latch_p = v(xq.lp)
let quant_latch_n = v(xq.ln)
.include include/quantizer_timing.ctl

* SUPPLY CURRENT
let iavg = -1
let quant_last = quant_first + quant_cycles*quant_period
meas tran iavg avg i(vq) from=$&quant_first to=$&quant_last

* FIGURES
* A figure whose measures failed is left out and named below.
echo
let errors = quant_errors
print errors
if (quant_delay_lost eq 0) and (quant_toggles gt 0)
  let delay_ps = quant_delay*1e12
  print delay_ps
else
  echo delay_ps missing
end
if quant_hold_lost eq 0
  let hold_margin_ps = quant_hold*1e12
  print hold_margin_ps
else
  echo hold_margin_ps missing
end
if iavg gt 0
  let iavg_ua = iavg*1e6
  print iavg_ua
else
  echo iavg_ua missing
end
.endc
.end
