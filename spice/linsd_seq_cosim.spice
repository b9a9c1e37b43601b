.subckt linsd_seq_cosim CLK EN RSTCNT0 RSTCNT1 RSTCNT2 RSTCNT3 RSTCNT4 RSTCNT5 RSTCNT6
+ BIAS_EN INTEG_RESET DVALID VDD VSS

* INPUT BRIDGES
* One threshold at half supply, so that a slow edge never reaches the
* Verilog as an unknown, which would count as a second clock edge.
ain [%vd(CLK VSS) %vd(EN VSS) %vd(RSTCNT6 VSS) %vd(RSTCNT5 VSS) %vd(RSTCNT4 VSS)
+ %vd(RSTCNT3 VSS) %vd(RSTCNT2 VSS) %vd(RSTCNT1 VSS) %vd(RSTCNT0 VSS)]
+ [clk_d en_d rstcnt6_d rstcnt5_d rstcnt4_d rstcnt3_d rstcnt2_d rstcnt1_d rstcnt0_d] seq_in
.model seq_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p

* SEQUENCER
* d_cosim takes the first node of a list as the vector's top bit, so the
* lists follow pins_in[8:0] and pins_out[2:0] of the wrapper.
acosim [clk_d en_d rstcnt6_d rstcnt5_d rstcnt4_d rstcnt3_d rstcnt2_d rstcnt1_d rstcnt0_d]
+ [bias_en_d integ_reset_d dvalid_d] seq_rtl
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/linsd_seq.vvp"] delay=10p

* OUTPUT BRIDGES AND BUFFERS
aout [bias_en_d integ_reset_d dvalid_d] [bias_en_a integ_reset_a dvalid_a] seq_out
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=10p t_fall=10p
xbuf_bias_en BIAS_EN bias_en_a VDD VSS sg13g2_buf_2
xbuf_integ_reset INTEG_RESET integ_reset_a VDD VSS sg13g2_buf_2
xbuf_dvalid DVALID dvalid_a VDD VSS sg13g2_buf_2

.ends linsd_seq_cosim
