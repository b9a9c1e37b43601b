linsd modulator, DC mean after two wake-ups with the clock stopped in sleep
.include ../spice/linsd_top.spice
.include include/supplies.sp

.param vdd=1.2 vcm=0.6 vrefp=1.0 vrefn=0.2
.param period=15.625n count=16

* TIMING
* Each wake-up lasts the reset count and 270 cycles more, which hold the synchroniser, the two
* cycles to DVALID and the 256 bits.
.param ten1=50n span={(count+270)*period}
.param tsleep={ten1+span} tstop_clk={(floor(tsleep/period)+1.1)*period} tswap={tsleep+0.4u}
.param trestart={(floor(tsleep/period)+64.08)*period} ten2={trestart+5n} tstop={ten2+span+50n}

* INPUT
* 1 kOhm a side from the bench completes the 20 kOhm input resistor.
rinp vinp_src vinp 1k
rinn vinn_src vinn 1k
* +0.2 V differential (half scale) for the first wake-up, -0.2 V for the second.
vdcp vinp_src 0 pwl(0 {vcm+0.1} {tswap} {vcm+0.1} {tswap+10n} {vcm-0.1})
vdcn vinn_src 0 pwl(0 {vcm-0.1} {tswap} {vcm-0.1} {tswap+10n} {vcm+0.1})

* CLOCK
* The hub stops CLK after one edge in sleep and restarts it 5 ns before EN rises again.
* The gate moves just after a falling edge, while the clock is low, so no short pulse
* reaches the chip.
vclkrun clk_run 0 pulse(0 {vdd} {period/2} 100p 100p {period/2-100p} {period})
vclkgate clk_gate 0 pwl(0 1 {tstop_clk} 1 {tstop_clk+10p} 0 {trestart} 0 {trestart+10p} 1)
bclk clk_src 0 v = v(clk_run)*v(clk_gate)
xclkin clk clk_src vdd 0 sg13g2_buf_4
ven en 0 pwl(0 0 {ten1} 0 {ten1+100p} {vdd} {tsleep} {vdd} {tsleep+100p} 0 {ten2} 0 {ten2+100p} {vdd})

* RSTCNT
* Both wake-ups run at the default count.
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

.save v(clk) v(dout) v(dvalid) v(en) v(vinp_src) v(vinn_src) v(vdd) v(vcm) v(xdut.integ_reset)
+ v(xdut.xcore.x1p) v(xdut.xcore.x1n) v(xdut.xcore.x2p) v(xdut.xcore.x2n)
* The 1 ns step bounds the step between clock edges only; edges take their own small steps.
.tran 1n {tstop}
.csparam alive_vdd = {vdd}

.control
* SEQUENCER AND RUN
* EN first rises at 50 ns, and in sleep before it the sequencer holds integ_reset high. In the
* sleep between the wake-ups CLK is stopped low.
set alive_clock = clk
set alive_enable = en
set alive_supply = vdd
set alive_node = xdut.integ_reset
.include include/sequencer_alive.ctl

* COMMON MODE AFTER RELEASE
* Each integrator's output common mode 100 ns after integ_reset falls, worst of both wake-ups.
let vmid = v(vdd)[0]/2
let cm1 = (v(xdut.xcore.x1p) + v(xdut.xcore.x1n))/2
let cm2 = (v(xdut.xcore.x2p) + v(xdut.xcore.x2n))/2
let cm_release_mv = 0
let wake = 1
while wake <= 2
  let release = -1
  let cm1_at = -1
  let cm2_at = -1
  meas tran release when v(xdut.integ_reset)=$&vmid fall=$&wake
  let read = release + 100e-9
  meas tran cm1_at find cm1 at=$&read
  meas tran cm2_at find cm2 at=$&read
  if release lt 0
    let cm_release_mv = 1e3
  end
  if abs(cm1_at - v(vcm)[0])*1e3 gt cm_release_mv
    let cm_release_mv = abs(cm1_at - v(vcm)[0])*1e3
  end
  if abs(cm2_at - v(vcm)[0])*1e3 gt cm_release_mv
    let cm_release_mv = abs(cm2_at - v(vcm)[0])*1e3
  end
  let wake = wake + 1
end
print cm_release_mv

wrdata bits.txt v(clk) v(dout) v(dvalid) v(en) v(vinp_src)-v(vinn_src)
.endc
.end
