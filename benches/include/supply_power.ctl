* SUPPLY POWER
* Takes, in the current transient plot, the sources and nodes of include/supplies.sp and the
* scalars power_from and power_to. Leaves power_w, the mean power that the supply, the
* references and the bias input deliver over that window. A source that sinks current delivers
* negative power.
let power_delivered = -(v(vdd)*i(vvdd) + v(vcm)*i(vvcm) + v(vrefp)*i(vvrefp) + v(vrefn)*i(vvrefn) + v(vibias)*i(vvibias))
meas tran power_w avg power_delivered from=$&power_from to=$&power_to
