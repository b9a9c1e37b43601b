linsd_seq through d_cosim: wake-up at RSTCNT=16 and sleep with CLK stopped

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include linsd_seq_cosim.spice
.include seq_wake_stimulus.spice

XSEQ CLK EN RSTCNT0 RSTCNT1 RSTCNT2 RSTCNT3 RSTCNT4 RSTCNT5 RSTCNT6
+ BIAS_EN INTEG_RESET DVALID VDD VSS linsd_seq_cosim

.tran 200p 360n
.csparam alive_vdd = {vdd}

.control
set num_threads=1
save v(VDD) v(CLK) v(EN) v(BIAS_EN) v(INTEG_RESET) v(DVALID)
set alive_clock = clk
set alive_enable = en
set alive_supply = vdd
set alive_node = integ_reset
.include sequencer_alive.ctl
wrdata seq_wake.txt v(CLK) v(EN) v(BIAS_EN) v(INTEG_RESET) v(DVALID)
.endc

.end
