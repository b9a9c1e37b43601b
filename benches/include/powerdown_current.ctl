* POWER-DOWN CURRENT
* Takes, in the current transient plot, the sources of include/supplies.sp and the scalars
* pd_early_from, pd_early_to, pd_static_from and pd_static_to, the two read windows. Each source's
* current counts by its size, as a reference that sinks current still draws it from the hub.
* Leaves pd_idd_early_ua, pd_idd_static_ua and pd_idd_ua, the larger of the two, with pd_read
* at 1 when each window holds at least two time points.
* A window that falls between two time points reads as zero, so the deck must place breakpoints
* in it (a PWL source with corners there) when the run takes long steps.
let pd_idd = abs(i(vvdd)) + abs(i(vvcm)) + abs(i(vvrefp)) + abs(i(vvrefn)) + abs(i(vvibias))
let pd_early_points = mean((time ge pd_early_from) * (time le pd_early_to)) * length(time)
let pd_static_points = mean((time ge pd_static_from) * (time le pd_static_to)) * length(time)
let pd_read = (pd_early_points ge 2) * (pd_static_points ge 2)
let pd_idd_early = -1
let pd_idd_static = -1
meas tran pd_idd_early avg pd_idd from=$&pd_early_from to=$&pd_early_to
meas tran pd_idd_static avg pd_idd from=$&pd_static_from to=$&pd_static_to
let pd_idd_early_ua = pd_idd_early * 1e6
let pd_idd_static_ua = pd_idd_static * 1e6
let pd_idd_ua = pd_idd_early_ua
if pd_idd_static_ua gt pd_idd_early_ua
  let pd_idd_ua = pd_idd_static_ua
end
