* PEAK REFERENCE CURRENT
* Takes, in the current transient plot, the sources vvrefp, vvrefn, vvcm, vvinp and vvinn and the
* scalars peak_from and peak_to. Leaves the largest size of each one's current over that window
* in uA (peak_refp_ua, peak_refn_ua, peak_vcm_ua, peak_inp_ua, peak_inn_ua) and ref_peak_ua, the
* largest of the five. A window with fewer than two time points stops the deck with an error.
let peak_points = mean((time ge peak_from) * (time le peak_to)) * length(time)
if peak_points lt 2
  echo "Error: the peak current window holds fewer than two time points"
  quit 1
end
let peak_refp_abs = abs(i(vvrefp))
let peak_refn_abs = abs(i(vvrefn))
let peak_vcm_abs = abs(i(vvcm))
let peak_inp_abs = abs(i(vvinp))
let peak_inn_abs = abs(i(vvinn))
let peak_refp = -1
let peak_refn = -1
let peak_vcm = -1
let peak_inp = -1
let peak_inn = -1
meas tran peak_refp max peak_refp_abs from=$&peak_from to=$&peak_to
meas tran peak_refn max peak_refn_abs from=$&peak_from to=$&peak_to
meas tran peak_vcm max peak_vcm_abs from=$&peak_from to=$&peak_to
meas tran peak_inp max peak_inp_abs from=$&peak_from to=$&peak_to
meas tran peak_inn max peak_inn_abs from=$&peak_from to=$&peak_to
if (peak_refp lt 0) or (peak_refn lt 0) or (peak_vcm lt 0) or (peak_inp lt 0) or (peak_inn lt 0)
  echo "Error: a peak current measure failed"
  quit 1
end
let peak_refp_ua = peak_refp * 1e6
let peak_refn_ua = peak_refn * 1e6
let peak_vcm_ua = peak_vcm * 1e6
let peak_inp_ua = peak_inp * 1e6
let peak_inn_ua = peak_inn * 1e6
let ref_peak_ua = peak_refp_ua
if peak_refn_ua gt ref_peak_ua
  let ref_peak_ua = peak_refn_ua
end
if peak_vcm_ua gt ref_peak_ua
  let ref_peak_ua = peak_vcm_ua
end
if peak_inp_ua gt ref_peak_ua
  let ref_peak_ua = peak_inp_ua
end
if peak_inn_ua gt ref_peak_ua
  let ref_peak_ua = peak_inn_ua
end
