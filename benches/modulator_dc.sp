linsd modulator, DC mean after two wake-ups with the clock stopped in sleep
.include ../spice/linsd_top.spice
.include include/supplies.sp

.param vdd=1.2 vcm=0.6 vrefp=1.0 vrefn=0.2
.param period=15.625n
.param ten1=50n tsleep=4.6u tstop_clk={295.1*period} tswap=5.0u trestart=5.595u ten2=5.6u

* INPUT
* 1 kOhm a side from the bench completes the 20 kOhm input resistor.
rinp vinp_src vinp 1k
rinn vinn_src vinn 1k
* +0.2 V differential (half scale) for the first wake-up, -0.2 V for the second.
vdcp vinp_src 0 pwl(0 {vcm+0.1} {tswap} {vcm+0.1} {tswap+10n} {vcm-0.1})
vdcn vinn_src 0 pwl(0 {vcm-0.1} {tswap} {vcm-0.1} {tswap+10n} {vcm+0.1})

* CLOCK
* The hub stops CLK after one edge in sleep and restarts it 5 ns before EN rises again.
* The gate moves only while the clock is low, so no short pulse reaches the chip.
vclkrun clk_run 0 pulse(0 {vdd} {period/2} 100p 100p {period/2-100p} {period})
vclkgate clk_gate 0 pwl(0 1 {tstop_clk} 1 {tstop_clk+10p} 0 {trestart} 0 {trestart+10p} 1)
bclk clk_src 0 v = v(clk_run)*v(clk_gate)
xclkin clk clk_src vdd 0 sg13g2_buf_4
ven en 0 pwl(0 0 {ten1} 0 {ten1+100p} {vdd} {tsleep} {vdd} {tsleep+100p} 0 {ten2} 0 {ten2+100p} {vdd})

* RSTCNT
* 16, the floor, for the first wake-up and 120, the ceiling, for the second.
vr0 r0 0 0
vr1 r1 0 0
vr2 r2 0 0
vr3 r3 0 pwl(0 0 {tswap} 0 {tswap+100p} {vdd})
vr4 r4 0 {vdd}
vr5 r5 0 pwl(0 0 {tswap} 0 {tswap+100p} {vdd})
vr6 r6 0 pwl(0 0 {tswap} 0 {tswap+100p} {vdd})

xdut vinp vinn vcm vrefp vrefn ibias clk en r0 r1 r2 r3 r4 r5 r6 dout dvalid vdd 0 linsd_top
cdout dout 0 20f
cdvalid dvalid 0 20f

.save v(clk) v(dout) v(dvalid) v(en) v(vinp_src) v(vinn_src)
* The 1 ns step bounds the step between clock edges only; edges take their own small steps.
.tran 1n 11.8u

.control
run
wrdata bits.txt v(clk) v(dout) v(dvalid) v(en) v(vinp_src)-v(vinn_src)
.endc
.end
