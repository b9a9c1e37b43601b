linsd start-up from a supply ramp, integrator common mode after the first release
.include ../spice/linsd_top.spice

.param vdd=1.2 vcm=0.6 vrefp=1.0 vrefn=0.2
.param period=15.625n tramp=1u ten=1.2u count=16

* SUPPLIES
* VDD ramps in 1 us with EN low. The references, VCM and the hub's IBIAS mirror are up already.
vvdd vdd 0 pwl(0 0 {tramp} {vdd})
vvcm vcm 0 {vcm}
vvrefp vrefp 0 {vrefp}
vvrefn vrefn 0 {vrefn}
vvibias vibias 0 {vdd}
iibref ibref 0 10u
XMIB1 ibref ibref vibias vibias sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMIB2 ibias ibref vibias vibias sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* INPUTS AT VCM
* The hub's input sources sit at VCM through the bench's 1 kOhm, each its own source so that its
* current during the ramp can be read.
vvinp vinp_src 0 {vcm}
vvinn vinn_src 0 {vcm}
rinp vinp_src vinp 1k
rinn vinn_src vinn 1k

* CLOCK AND ENABLE
* The bench's clock buffer runs from the full supply, so CLK is clean while VDD ramps.
vclkvdd clkvdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} {period/2} 100p 100p {period/2-100p} {period})
xclkin clk clk_src clkvdd 0 sg13g2_buf_4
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

.save v(vdd) v(vcm) v(clk) v(en) v(dvalid) v(xdut.integ_reset)
+ v(xdut.xcore.x1p) v(xdut.xcore.x1n) v(xdut.xcore.x2p) v(xdut.xcore.x2n)
+ i(vvrefp) i(vvrefn) i(vvcm) i(vvinp) i(vvinn)
* The sequencer releases the integrators within two cycles after the count, the common mode is
* read 100 ns after that, and the run ends one period later: the bench simulates no further
* conversion than it reads.
.tran 1n {ten+(count+2)*period+100n+period}
.csparam alive_vdd = {vdd}

.control
* SEQUENCER AND RUN
* VDD is up at 1 us and EN rises at 1.2 us; in between the sequencer holds integ_reset high.
set alive_clock = clk
set alive_enable = en
set alive_supply = vdd
set alive_node = xdut.integ_reset
.include include/sequencer_alive.ctl

* REFERENCE CURRENT DURING THE RAMP
* From the start of the ramp until EN rises (tramp and ten above), no reference, VCM or input
* may drive current into the unpowered chip through a forward junction.
let peak_from = 0
let peak_to = 1.2u
.include include/reference_peak.ctl
print peak_refp_ua peak_refn_ua peak_vcm_ua peak_inp_ua peak_inn_ua ref_peak_ua

* COMMON MODE
* Each integrator's output common mode at the end of reset and 100 ns after release.
let vmid = vecmax(v(vdd))/2
let vref = v(vcm)[0]
let cm1 = (v(xdut.xcore.x1p) + v(xdut.xcore.x1n))/2
let cm2 = (v(xdut.xcore.x2p) + v(xdut.xcore.x2n))/2
let release = -1
let cm1_reset = -1
let cm2_reset = -1
let cm1_after = -1
let cm2_after = -1
* integ_reset follows VDD up the ramp and wanders across half supply there, so its fall is only
* looked for after EN has risen.
let enabled = -1
meas tran enabled when v(en)=$&vmid rise=1
meas tran release when v(xdut.integ_reset)=$&vmid fall=1 td=$&enabled
let before = release - 1e-9
let after = release + 100e-9
meas tran cm1_reset find cm1 at=$&before
meas tran cm2_reset find cm2 at=$&before
meas tran cm1_after find cm1 at=$&after
meas tran cm2_after find cm2 at=$&after
let run_end = time[length(time) - 1]
if after gt run_end
  echo "Error: the release came too late to read the common mode 100 ns after it within the run"
  quit 1
end
let startup_cm_mv = 1e3
if release gt enabled
  let startup_cm_mv = abs(cm1_reset - vref)*1e3
  if abs(cm2_reset - vref)*1e3 gt startup_cm_mv
    let startup_cm_mv = abs(cm2_reset - vref)*1e3
  end
  if abs(cm1_after - vref)*1e3 gt startup_cm_mv
    let startup_cm_mv = abs(cm1_after - vref)*1e3
  end
  if abs(cm2_after - vref)*1e3 gt startup_cm_mv
    let startup_cm_mv = abs(cm2_after - vref)*1e3
  end
end
print cm1_reset cm2_reset cm1_after cm2_after startup_cm_mv
.endc
.end
