linsd_integ2 differential and common-mode loop gain integrating and in reset, Tian's double injection at the OTA outputs
.include ../spice/linsd_bias.spice
.include ../spice/linsd_integ1.spice
.include ../spice/linsd_integ2.spice
.include ../spice/linsd_sum.spice
.include ../spice/linsd_reson.spice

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
* The DAC's leg resistors hang from its switched nodes, held at VCM through the switches' 235 Ohm
* while integrating. The control code lifts them in reset, where the DAC's switches are open.
xrdp gp tapp 0 rppd w=1u l=155.4u
xrdn gn tapn 0 rppd w=1u l=155.4u
rdtp tapp vcm 235
rdtn tapn vcm 235

* DRIVING STAGE
xi1 inp inn gp gn x1p x1n x1p x1n vcm rst en ib1 vdd 0 linsd_integ1
* The sum's outputs are held at VCM, a heavier load than the quantizer's gates.
xsum x1p x1n x2p x2n vcm vcm sp sn 0 linsd_sum
vsp sp vcm 0
vsn sn vcm 0
xreson x2p x2n gp gn 0 linsd_reson
xc1p x1p 0 cparasitic c=100f
xc1n x1n 0 cparasitic c=100f
xc2p x2p 0 cparasitic c=100f
xc2n x2n 0 cparasitic c=100f

* DEVICE UNDER TEST
xi2 x1p x1n x2p x2n fbp fbn vcm rst en ib2 vdd1 0 linsd_integ2

* LOOP PROBES
vpp x2p fbp dc 0 ac 0
vpn x2n fbn dc 0 ac 0
iip 0 fbp dc 0 ac 0
iin 0 fbn dc 0 ac 0

.control
set num_threads=1

* INTEGRATE
op
let vsup = v(vdd)
set supply = $&vsup
let idd_ua = i(vdd1) * 1e6
let vocm = (v(x2p) + v(x2n)) / 2
print idd_ua vocm
.include include/tian_loop.ctl
let loop_gain = loop_dm
.include include/loop_margin.ctl
if loop_found
  let pm_dm_deg = loop_pm_deg
  let ugf_dm_mhz = loop_ugf / 1e6
  print pm_dm_deg ugf_dm_mhz
else
  echo pm_dm_deg missing, the differential loop gain does not fall through 0 dB
end
let closed_peak_dm_db = loop_closed_peak_db
print closed_peak_dm_db
let tdm_peak_db = loop_peak_db
print tdm_peak_db
let loop_gain = loop_cm
.include include/loop_margin.ctl
if loop_found
  let pm_cm_deg = loop_pm_deg
  let ugf_cm_mhz = loop_ugf / 1e6
  print pm_cm_deg ugf_cm_mhz
else
  echo pm_cm_deg missing, the common-mode loop gain does not fall through 0 dB
end
let closed_peak_cm_db = loop_closed_peak_db
print closed_peak_cm_db
let tcm_dc_db = db(loop_cm[0])
print tcm_dc_db

* RESET
* The DAC's switches open in reset, so its legs are lifted from VCM.
alter vrst dc = $supply
alter rdtp = 1e12
alter rdtn = 1e12
op
let reset_idd_ua = i(vdd1) * 1e6
let reset_vocm = (v(x2p) + v(x2n)) / 2
let reset_vgcm = (v(xi2.vgp) + v(xi2.vgn)) / 2
let reset_cm_error_mv = abs(reset_vocm - v(vcm)) * 1000
print reset_idd_ua reset_vocm reset_vgcm reset_cm_error_mv
.include include/tian_loop.ctl
let loop_gain = loop_cm
.include include/loop_margin.ctl
if loop_found
  let reset_pm_cm_deg = loop_pm_deg
  let reset_ugf_cm_mhz = loop_ugf / 1e6
  print reset_pm_cm_deg reset_ugf_cm_mhz
else
  echo reset_pm_cm_deg missing, the common-mode loop gain does not fall through 0 dB
end
let reset_closed_peak_cm_db = loop_closed_peak_db
print reset_closed_peak_cm_db

* The differential loop is open in reset while the switches are strong. What remains of it is
* printed, with its margin where it still crosses 0 dB.
let loop_gain = loop_dm
.include include/loop_margin.ctl
let reset_tdm_peak_db = loop_peak_db
let reset_closed_peak_dm_db = loop_closed_peak_db
print reset_tdm_peak_db reset_closed_peak_dm_db
if loop_found
  let reset_pm_dm_deg = loop_pm_deg
  print reset_pm_dm_deg
end
.endc
.end
