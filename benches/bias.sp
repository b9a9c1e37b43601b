linsd_bias output currents into the integrators' and quantizer's diodes, input switch drop, sleep current
.include ../spice/linsd_bias.spice
.include ../spice/linsd_integ1.spice
.include ../spice/linsd_integ2.spice
.include ../spice/linsd_quant.spice
.include include/supplies.sp

.param vdd=1.2 vcm=0.6 vrefp=1.0 vrefn=0.2
.param tsleep=1u

* CONTROLS
* EN is high for the operating point and the first microsecond, then the block sleeps with
* IBIAS still on and CLK stopped.
ven en 0 pwl(0 {vdd} {tsleep} {vdd} {tsleep+100p} 0)
vrst rst 0 0
vclk clk 0 0

* READ WINDOWS
* The circuit is static, so the run takes long steps. The corners of this source are
* breakpoints, which keep points inside each window.
vwindow window 0 pwl(0 0 0.9u 0 0.95u 1 1u 0 1.19u 0 1.2u 1 1.21u 0 9.9m 0 9.95m 1 10m 0)

* BIAS BLOCK
* Its VSS and each output run through a 0 V source, so the sunk currents are read one by one.
xbias ibias en ib1s ib2s ibqs vdd vssb linsd_bias
vvssb vssb 0 0
vib1 ib1 ib1s 0
vib2 ib2 ib2s 0
vibq ibq ibqs 0

* LOADS
* The blocks wired as in the core with their inputs at VCM, so each output sinks from its own
* PMOS diode.
xint1 vcm vcm vg1p vg1n x1p x1n x1p x1n vcm rst en ib1 vdd 0 linsd_integ1
xint2 x1p x1n x2p x2n x2p x2n vcm rst en ib2 vdd 0 linsd_integ2
xquant vcm vcm clk en ibq q qb vdd 0 linsd_quant
cq q 0 25f
cqb qb 0 25f

.control
set num_threads=1
save i(vib1) i(vib2) i(vibq) i(vvssb) i(vvibias) v(ibias) v(xbias.ncas) v(ib1) v(ib2) v(ibq)

* OPERATING POINT
op
echo
echo operating point
let ib1_ua = i(vib1)*1e6
let ib2_ua = i(vib2)*1e6
let ibq_ua = i(vibq)*1e6
let ibias_ua = -i(vvibias)*1e6
let switch_mv = (v(ibias) - v(xbias.ncas))*1e3
print ib1_ua ib2_ua ibq_ua ibias_ua switch_mv
let ib1_v = v(ib1)
let ib2_v = v(ib2)
let ibq_v = v(ibq)
print ib1_v ib2_v ibq_v

* TRANSIENT
* A failed operating point would fall back to a transient one without a word, so the same
* figures are read again from a run, and both are judged.
tran 1n 10m 0 10u
echo
echo transient
meas tran ib1_a avg i(vib1) from=0.9u to=1u
meas tran ib2_a avg i(vib2) from=0.9u to=1u
meas tran ibq_a avg i(vibq) from=0.9u to=1u
meas tran ibias_a avg i(vvibias) from=0.9u to=1u
meas tran vpin avg v(ibias) from=0.9u to=1u
meas tran vcas avg v(xbias.ncas) from=0.9u to=1u
let ib1_ua = ib1_a*1e6
let ib2_ua = ib2_a*1e6
let ibq_ua = ibq_a*1e6
let ibias_ua = -ibias_a*1e6
let switch_mv = (vpin - vcas)*1e3
print ib1_ua ib2_ua ibq_ua ibias_ua switch_mv

* SLEEP CURRENT
* Everything that the block sinks leaves through its VSS: leakage from the pin, from the load
* diodes' clamps and from its own supply. Read 200 ns into sleep and again after 10 ms.
meas tran sleep_early_a avg i(vvssb) from=1.19u to=1.21u
meas tran sleep_late_a avg i(vvssb) from=9.9m to=10m
let sleep_na = sleep_early_a*1e9
print sleep_na
let sleep_na = sleep_late_a*1e9
print sleep_na
.endc
.end
