linsd modulator converting a -6 dBFS sine
.include ../spice/linsd_top.spice
.include include/supplies.sp

.param vdd=1.2 vcm=0.6 vrefp=1.0 vrefn=0.2
.param period=15.625n ten=50n
.param amplitude=0.1 fin=125k

* STIMULUS
* 1 kOhm a side from the bench completes the 20 kOhm input resistor.
rinp vinp_src vinp 1k
rinn vinn_src vinn 1k
* 0.1 V a side is 0.2 V peak differential, -6 dB below the 0.4 V full scale.
* 125 kHz is four cycles of the 2048-bit record, so the tone is coherent.
vsinp vinp_src 0 sin({vcm} {amplitude} {fin} 0 0 0)
vsinn vinn_src 0 sin({vcm} {-amplitude} {fin} 0 0 0)
vclk clk_src 0 pulse(0 {vdd} {period/2} 100p 100p {period/2-100p} {period})
xclkin clk clk_src vdd 0 sg13g2_buf_4
ven en 0 pwl(0 0 {ten} 0 {ten+100p} {vdd})

* RSTCNT
* The default count of 16.
vr0 r0 0 0
vr1 r1 0 0
vr2 r2 0 0
vr3 r3 0 0
vr4 r4 0 {vdd}
vr5 r5 0 0
vr6 r6 0 0

xdut vinp vinn vcm vrefp vrefn ibias clk en r0 r1 r2 r3 r4 r5 r6 dout dvalid vdd 0 linsd_top
cdout dout 0 20f
cdvalid dvalid 0 20f

.save v(clk) v(en) v(dout) v(dvalid) v(xdut.integ_reset) v(vdd) v(vcm) v(vrefp) v(vrefn) v(vibias) i(vvdd) i(vvcm) i(vvrefp) i(vvrefn) i(vvibias)
* The 1 ns step bounds the step between clock edges only; edges take their own small steps.
.tran 1n 32.6u
.csparam alive_vdd = {vdd}

.control
* SEQUENCER AND RUN
* EN rises at 50 ns, and in sleep before it the sequencer holds integ_reset high.
set alive_clock = clk
set alive_enable = en
set alive_supply = vdd
set alive_node = xdut.integ_reset
.include include/sequencer_alive.ctl

* POWER
let power_from = 2u
let power_to = 32.6u
.include include/supply_power.ctl
let power_mw = power_w*1e3
print power_mw
wrdata bits.txt v(clk) v(dout) v(dvalid)
.endc
.end
