linsd modulator, DC mean after one wake-up, for the loop model's agreement
.include ../spice/linsd_top.spice
.include include/supplies.sp

.param vdd=1.2 vcm=0.6 vrefp=1.0 vrefn=0.2
.param period=15.625n count=16 vin_dc=0.2

* TIMING
* The reset count and 270 cycles more hold the synchroniser, the two cycles to DVALID and the
* 256 bits.
.param ten=50n tstop={ten+(count+270)*period+50n}

* INPUT
* 1 kOhm a side from the bench completes the 20 kOhm input resistor.
rinp vinp_src vinp 1k
rinn vinn_src vinn 1k
vdcp vinp_src 0 {vcm+vin_dc/2}
vdcn vinn_src 0 {vcm-vin_dc/2}

* CLOCK
vclk clk_src 0 pulse(0 {vdd} {period/2} 100p 100p {period/2-100p} {period})
xclkin clk clk_src vdd 0 sg13g2_buf_4
ven en 0 pwl(0 0 {ten} 0 {ten+100p} {vdd})

* RSTCNT
vr0 r0 0 {vdd*(count-2*floor(count/2))}
vr1 r1 0 {vdd*(floor(count/2)-2*floor(count/4))}
vr2 r2 0 {vdd*(floor(count/4)-2*floor(count/8))}
vr3 r3 0 {vdd*(floor(count/8)-2*floor(count/16))}
vr4 r4 0 {vdd*(floor(count/16)-2*floor(count/32))}
vr5 r5 0 {vdd*(floor(count/32)-2*floor(count/64))}
vr6 r6 0 {vdd*(floor(count/64)-2*floor(count/128))}

xdut vinp vinn vcm vrefp vrefn ibias clk en r0 r1 r2 r3 r4 r5 r6 dout dvalid vdd 0 linsd_top
cdout dout 0 20f
cdvalid dvalid 0 20f

.save v(clk) v(dout) v(dvalid) v(en) v(vinp_src) v(vinn_src) v(vdd) v(xdut.integ_reset)
* The 1 ns step bounds the step between clock edges only; edges take their own small steps.
.tran 1n {tstop}
.csparam alive_vdd = {vdd}

.control
* SEQUENCER AND RUN
set alive_clock = clk
set alive_enable = en
set alive_supply = vdd
set alive_node = xdut.integ_reset
.include include/sequencer_alive.ctl
wrdata bits.txt v(clk) v(dout) v(dvalid) v(en) v(vinp_src)-v(vinn_src)
.endc
.end
