linsd power-down current after a conversion, sequencer as kit cells
.include ../spice/linsd_top.spice
.include ../build/seq/linsd_seq_cells.spice
.include include/supplies.sp

.param vdd=1.32 vcm=0.6 vrefp=1.0 vrefn=0.2
.param period=15.625n ten=50n tsleep=0.505u

* INPUTS AT VCM
* 1 kOhm a side from the bench completes the 20 kOhm input resistor.
rinp vinp_src vinp 1k
rinn vinn_src vinn 1k
vinp0 vinp_src vcm 0
vinn0 vinn_src vcm 0

* CLOCK
* 33 cycles, the last rising edge in sleep, then low. A few cycles of conversion before sleep
* leave every node where a real burst would. The source itself ends, so the 10 ms of sleep runs
* on long steps with no clock breakpoints.
vclk clk_src 0 pulse(0 {vdd} {period/2} 100p 100p {period/2-100p} {period} 33)
* The bench's clock buffer has its own supply, so only the IP's current is read.
vclkvdd clkvdd 0 {vdd}
xclkin clk clk_src clkvdd 0 sg13g2_buf_4
ven en 0 pwl(0 0 {ten} 0 {ten+100p} {vdd} {tsleep} {vdd} {tsleep+100p} 0)

* READ WINDOW
* Sleep runs on steps of up to 20 us. The corners of this source are breakpoints, so the window
* 200 ns into sleep keeps its points.
vwindow window 0 pwl(0 0 0.685u 0 0.695u 1 0.705u 0)

* REFERENCES IN SLEEP
* Series sources at 0 V, which the second case steps up to the references' own levels just after EN
* falls, so that both pins sit at 0 V in sleep while VCM stays up. Each carries its reference's
* whole current, so the supply sources still read it.
vsleeprefp vrefp refp_pin pwl(0 0 1 0)
vsleeprefn vrefn refn_pin pwl(0 0 1 0)

* RSTCNT = 16
vr0 r0 0 0
vr1 r1 0 0
vr2 r2 0 0
vr3 r3 0 0
vr4 r4 0 {vdd}
vr5 r5 0 0
vr6 r6 0 0

xseq clk en r0 r1 r2 r3 r4 r5 r6 bias_en integ_reset dvalid vdd 0 linsd_seq_cells
xcore vinp vinn vcm refp_pin refn_pin ibias clk bias_en integ_reset dout vdd 0 linsd_core
cdout dout 0 20f
cdvalid dvalid 0 20f

.save v(integ_reset) v(dvalid) v(bias_en) i(vvdd) i(vvcm) i(vvrefp) i(vvrefn) i(vvibias)
.tran 1n 10m 0 20u


.control
set pd_worst_ua = 0
set pd_all_read = 1
set pd_state_errors = 0
foreach pd_case 1 2
  set pd_name = up
  if $pd_case = 2
    * REFERENCES GROUNDED
    * VREFP and VREFN fall to 0 V from 10 ns after EN falls, and stay there through the sleep.
    set pd_name = grounded
    let refp_level = @vvrefp[dc]
    let refn_level = @vvrefn[dc]
    alter @vsleeprefp[pwl] = [ 0 0 0.515u 0 0.525u $&refp_level ]
    alter @vsleeprefn[pwl] = [ 0 0 0.515u 0 0.525u $&refn_level ]
  end
  run

  * SLEEP STATE
  * Dot-measures leave no vectors for the control code, so the state is read here.
  let reset_early = -1
  let valid_early = 2
  let reset_static = -1
  let valid_static = 2
  let dvalid_seen = -1
  meas tran reset_early find v(integ_reset) at=0.705u
  meas tran valid_early find v(dvalid) at=0.705u
  meas tran reset_static find v(integ_reset) at=9.99m
  meas tran valid_static find v(dvalid) at=9.99m
  meas tran dvalid_seen max v(dvalid) from=50n to=0.505u
  let state_errors = $pd_state_errors
  if reset_early < 0.55
    let state_errors = state_errors + 1
  end
  if reset_static < 0.55
    let state_errors = state_errors + 1
  end
  if valid_early > 0.55
    let state_errors = state_errors + 1
  end
  if valid_static > 0.55
    let state_errors = state_errors + 1
  end
  if dvalid_seen < 0.55
    let state_errors = state_errors + 1
  end
  set pd_state_errors = "$&state_errors"

  * SUPPLY CURRENT
  * Read 200 ns into sleep and again after 10 ms, once nodes left floating would have drifted.
  let pd_early_from = 0.685u
  let pd_early_to = 0.705u
  let pd_static_from = 9.9m
  let pd_static_to = 10m
.include include/powerdown_current.ctl
.include include/powerdown_cases.ctl
  if pd_read
    let idd_{$pd_name}_early_ua = pd_idd_early_ua
    let idd_{$pd_name}_static_ua = pd_idd_static_ua
    print idd_{$pd_name}_early_ua
    print idd_{$pd_name}_static_ua
  end
  meas tran vdd_{$pd_name}_static_a avg i(vvdd) from=9.9m to=10m
  meas tran vrefp_{$pd_name}_static_a avg i(vvrefp) from=9.9m to=10m
  meas tran vrefn_{$pd_name}_static_a avg i(vvrefn) from=9.9m to=10m
  meas tran vcm_{$pd_name}_static_a avg i(vvcm) from=9.9m to=10m
  meas tran ibias_{$pd_name}_static_a avg i(vvibias) from=9.9m to=10m
end

* WORSE CASE
let sleep_state_errors = $pd_state_errors
if $pd_all_read
  let idd_ua = $pd_worst_ua
  print idd_ua
else
  echo idd_ua missing, a read window holds fewer than two time points
end
print sleep_state_errors
if sleep_state_errors > 0
  echo "Error: the sequencer is not in its sleep state when idd_ua is read, or never converted"
end

* REFERENCES UP AGAIN
alter @vsleeprefp[pwl] = [ 0 0 1 0 ]
alter @vsleeprefn[pwl] = [ 0 0 1 0 ]

* SLEEP WITH CLK RUNNING
* A datasheet figure with no limit: the hub keeps the clock running through the sleep.
let vsupply = @vvdd[dc]
alter @vclk[pulse] = [ 0 $&vsupply 7.8125n 100p 100p 7.7125n 15.625n 0 ]
tran 1n 1.5u
let pd_early_from = 1.0u
let pd_early_to = 1.5u
let pd_static_from = 1.0u
let pd_static_to = 1.5u
.include include/powerdown_current.ctl
let idd_clk_ua = pd_idd_ua
print idd_clk_ua
.endc
.end
