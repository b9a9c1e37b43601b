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
let period = 15.625e-9
let first = 200.3125e-9 + period/2
let cycles = 48
let vsup = v(vdd)[0]
let vhalf = vsup/2
let vtenth = vsup/10
let latchlow = (v(xq.lp) + v(xq.ln) - abs(v(xq.lp) - v(xq.ln)))/2

* PER CYCLE
* A failed measure leaves its last value behind, so each one starts from -1 and is checked.
let errors = 0
let delay = 0
let hold = 1
let delay_lost = 0
let hold_lost = 0
let toggles = 0
let n = 0
while n < cycles
  let rise = first + n*period
  let sample = rise + period
  let vin = -1
  let qbefore = -1
  let qafter = -1
  let qbafter = -1
  meas tran vin find v(vd) at=$&rise
  meas tran qbefore find v(q) at=$&rise
  meas tran qafter find v(q) at=$&sample
  meas tran qbafter find v(qb) at=$&sample
  if (vin gt 0) ne (qafter gt vhalf)
    let errors = errors + 1
  end
  if (qafter gt vhalf) eq (qbafter gt vhalf)
    let errors = errors + 1
  end

* delay, on cycles where Q changes
  let fall = -1
  meas tran fall when v(clk)=$&vhalf fall=1 td=$&rise
  if (qbefore gt vhalf) ne (qafter gt vhalf)
    let toggles = toggles + 1
    let qcross = -1
    let qbcross = -1
    meas tran qcross when v(q)=$&vhalf cross=1 td=$&fall
    meas tran qbcross when v(qb)=$&vhalf cross=1 td=$&fall
    if (fall lt rise) or (qcross lt fall) or (qbcross lt fall) or (qcross gt sample) or (qbcross gt sample)
      let delay_lost = delay_lost + 1
    else
      if qcross - fall gt delay
        let delay = qcross - fall
      end
      if qbcross - fall gt delay
        let delay = qbcross - fall
      end
    end
  end

* hold margin, from the flip-flop's sampling edge to the start of the latch reset
* The master's NMOS gate still passes a low level until CK is near its threshold, so the edge is
* taken at 10 % of supply rather than at half.
  let sampled = -1
  let released = -1
  meas tran sampled when v(xq.ck)=$&vtenth fall=1 td=$&rise
  meas tran released when latchlow=$&vtenth rise=1 td=$&rise
  if (sampled lt rise) or (released lt rise) or (released gt sample)
    let hold_lost = hold_lost + 1
  else
    if released - sampled lt hold
      let hold = released - sampled
    end
  end
  let n = n + 1
end

* SUPPLY CURRENT
let iavg = -1
meas tran iavg avg i(vq) from=$&first to=$&sample

* FIGURES
* A figure whose measures failed is left out and named below.
echo
print errors
if (delay_lost eq 0) and (toggles gt 0)
  let delay_ps = delay*1e12
  print delay_ps
else
  echo delay_ps missing
end
if hold_lost eq 0
  let hold_margin_ps = hold*1e12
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
