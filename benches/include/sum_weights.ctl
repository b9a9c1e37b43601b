* SUM NODE TIME CONSTANT AND WEIGHTS
* Takes, in the current transient plot, sum_tap (the DAC's switched nodes, differential) and
* sum_out (the sum node, differential), and the scalars sum_before_at (settled before the DAC
* steps), sum_tap_at (settled after it, before the first integrator's output steps), sum_x1_at
* (after that step, before the second's), sum_x2_at (after the second's), sum_step (each
* integrator's differential step) and the nominal weight ratios sum_k0_nominal and
* sum_c2_nominal, each against the first integrator's weight. Leaves sum_tau (s), sum_weight_tap,
* sum_weight_x1, sum_weight_x2, sum_k0_ratio and sum_c2_ratio.

* TIME CONSTANT
* From the switched node's mid-swing to 63.2 % of the sum node's step.
meas tran sum_tap_before find sum_tap at=$&sum_before_at
meas tran sum_tap_after find sum_tap at=$&sum_tap_at
meas tran sum_out_before find sum_out at=$&sum_before_at
meas tran sum_out_after find sum_out at=$&sum_tap_at
meas tran sum_out_x1 find sum_out at=$&sum_x1_at
meas tran sum_out_x2 find sum_out at=$&sum_x2_at
let sum_tap_mid = (sum_tap_before + sum_tap_after) / 2
let sum_mark = sum_out_before + 0.632 * (sum_out_after - sum_out_before)
meas tran sum_tap_time when sum_tap=$&sum_tap_mid cross=1
meas tran sum_out_time when sum_out=$&sum_mark cross=1
let sum_tau = sum_out_time - sum_tap_time

* WEIGHTS
let sum_weight_tap = (sum_out_after - sum_out_before) / (sum_tap_after - sum_tap_before)
let sum_weight_x1 = (sum_out_x1 - sum_out_after) / sum_step
let sum_weight_x2 = (sum_out_x2 - sum_out_x1) / sum_step
let sum_k0_ratio = (sum_weight_tap / sum_weight_x1) / sum_k0_nominal
let sum_c2_ratio = (sum_weight_x2 / sum_weight_x1) / sum_c2_nominal
