* SUPPLY POWER
* Takes, in the current transient plot, the sources and nodes of include/supplies.sp and the
* scalars power_from and power_to. Leaves power_w, the sum over the supply, the references, VCM
* and the bias input of the size of each one's mean delivered power over that window. A reference
* that sinks current adds to the figure, since the hub must still supply it.
let power_vdd_inst = -v(vdd)*i(vvdd)
let power_vcm_inst = -v(vcm)*i(vvcm)
let power_vrefp_inst = -v(vrefp)*i(vvrefp)
let power_vrefn_inst = -v(vrefn)*i(vvrefn)
let power_vibias_inst = -v(vibias)*i(vvibias)
meas tran power_vdd avg power_vdd_inst from=$&power_from to=$&power_to
meas tran power_vcm avg power_vcm_inst from=$&power_from to=$&power_to
meas tran power_vrefp avg power_vrefp_inst from=$&power_from to=$&power_to
meas tran power_vrefn avg power_vrefn_inst from=$&power_from to=$&power_to
meas tran power_vibias avg power_vibias_inst from=$&power_from to=$&power_to
let power_w = abs(power_vdd) + abs(power_vcm) + abs(power_vrefp) + abs(power_vrefn) + abs(power_vibias)
