linsd_integ1 differential and common-mode loop gain, Tian's double injection at the OTA outputs
.include ../spice/linsd_bias.spice
.include ../spice/linsd_integ1.spice
.include ../spice/linsd_integ2.spice

.param vdd=1.2 vcm=0.6 vrefp=1.0 vrefn=0.2

* SUPPLIES AND CONTROLS
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
vdd1 vdd vdd1 0
ven en 0 {vdd}
vrst rst 0 0

* BIAS
ibias vdd ibias 10u
xbias ibias en ib1 ib2 ibq vdd 0 linsd_bias
rbq vdd ibq 10k

* SOURCE AND DAC LEGS
rsp vcm inp 1k
rsn vcm inn 1k
xrdp gp vcm 0 rppd w=0.5u l=78.5u
xrdn gn vcm 0 rppd w=0.5u l=78.5u

* DEVICE UNDER TEST
xi1 inp inn gp gn x1p x1n f1p f1n vcm rst en ib1 vdd1 0 linsd_integ1

* LOOP PROBES
vpp x1p f1p dc 0 ac 0
vpn x1n f1n dc 0 ac 0
iip 0 f1p dc 0 ac 0
iin 0 f1n dc 0 ac 0

* NEXT STAGE
xi2 x1p x1n x2p x2n x2p x2n vcm rst en ib2 vdd 0 linsd_integ2
xs1p x1p vsum 0 rppd w=0.5u l=23.36u
xs1n x1n vsum 0 rppd w=0.5u l=23.36u
xs2p x2p vsum 0 rppd w=0.5u l=27.29u
xs2n x2n vsum 0 rppd w=0.5u l=27.29u
vsum vsum vcm 0
xc1p x1p 0 cparasitic c=100f
xc1n x1n 0 cparasitic c=100f
xc2p x2p 0 cparasitic c=100f
xc2n x2n 0 cparasitic c=100f

.control
set num_threads=1
op
let idd_ua = i(vdd1) * 1e6
let vocm = (v(x1p) + v(x1n)) / 2
print idd_ua vocm

* DIFFERENTIAL LOOP
alter @vpp[acmag]=1
alter @vpn[acmag]=1
alter @vpn[acphase]=180
ac dec 40 10k 10g
alter @vpp[acmag]=0
alter @vpn[acmag]=0
alter @iip[acmag]=1
alter @iin[acmag]=1
alter @iin[acphase]=180
ac dec 40 10k 10g

* COMMON-MODE LOOP
alter @iip[acmag]=0
alter @iin[acmag]=0
alter @iin[acphase]=0
alter @vpp[acmag]=1
alter @vpn[acmag]=1
alter @vpn[acphase]=0
ac dec 40 10k 10g
alter @vpp[acmag]=0
alter @vpn[acmag]=0
alter @iip[acmag]=1
alter @iin[acmag]=1
ac dec 40 10k 10g

* TIAN'S FORMULA
* Half-circuit quantities per run: probe current from the OTA output into the feedback side, and the feedback-side voltage.
let id1 = (ac1.i(vpp) - ac1.i(vpn)) / 2
let vd1 = (ac1.v(f1p) - ac1.v(f1n)) / 2
let id2 = (ac2.i(vpp) - ac2.i(vpn)) / 2
let vd2 = (ac2.v(f1p) - ac2.v(f1n)) / 2
let ic1 = (ac3.i(vpp) + ac3.i(vpn)) / 2
let vc1 = (ac3.v(f1p) + ac3.v(f1n)) / 2
let ic2 = (ac4.i(vpp) + ac4.i(vpn)) / 2
let vc2 = (ac4.v(f1p) + ac4.v(f1n)) / 2
let ddm = 2 * (id1 * vd2 - vd1 * id2) - vd1 - id2
let dcm = 2 * (ic1 * vc2 - vc1 * ic2) - vc1 - ic2
let tdm = 1 / (1 / ddm - 1)
let tcm = 1 / (1 / dcm - 1)
let tdm_db = db(tdm)
let tcm_db = db(tcm)
* Wrapped phase: the margin is the distance from -180 degrees at the last unity crossing.
let tdm_ph = 180 / pi * ph(tdm)
let tcm_ph = 180 / pi * ph(tcm)

meas ac ugf_dm when tdm_db=0 fall=last
meas ac ph_dm find tdm_ph at=ugf_dm
meas ac ugf_cm when tcm_db=0 fall=last
meas ac ph_cm find tcm_ph at=ugf_cm
meas ac tdm_peak_db max tdm_db
meas ac tcm_dc_db find tcm_db at=10k
let pm_dm_deg = 180 - abs(ph_dm)
let pm_cm_deg = 180 - abs(ph_cm)
let ugf_dm_mhz = ugf_dm / 1e6
let ugf_cm_mhz = ugf_cm / 1e6
print pm_dm_deg pm_cm_deg ugf_dm_mhz ugf_cm_mhz tdm_peak_db tcm_dc_db
.endc
.end
