* linsd_top
.include linsd_bias.spice
.include linsd_integ1.spice
.include linsd_integ2.spice
.include linsd_sum.spice
.include linsd_reson.spice
.include linsd_quant.spice
.include linsd_dac.spice
.include linsd_seq_cosim.spice

.subckt linsd_top VINP VINN VCM VREFP VREFN IBIAS CLK EN RSTCNT0 RSTCNT1 RSTCNT2 RSTCNT3 RSTCNT4 RSTCNT5 RSTCNT6
+ DOUT DVALID VDD VSS
xseq CLK EN RSTCNT0 RSTCNT1 RSTCNT2 RSTCNT3 RSTCNT4 RSTCNT5 RSTCNT6 BIAS_EN INTEG_RESET DVALID VDD VSS linsd_seq_cosim
xcore VINP VINN VCM VREFP VREFN IBIAS CLK BIAS_EN INTEG_RESET DOUT VDD VSS linsd_core
.ends linsd_top

* ANALOG CORE
* The sequencer stays outside, so the power-down bench can put the kit-cell netlist in its place.
.subckt linsd_core VINP VINN VCM VREFP VREFN IBIAS CLK BIAS_EN INTEG_RESET DOUT VDD VSS
xbias IBIAS BIAS_EN IB1 IB2 IBQ VDD VSS linsd_bias
xint1 VINP VINN VGP VGN X1P X1N X1P X1N VCM INTEG_RESET BIAS_EN IB1 VDD VSS linsd_integ1
xint2 X1P X1N X2P X2N X2P X2N VCM INTEG_RESET BIAS_EN IB2 VDD VSS linsd_integ2
xsum X1P X1N X2P X2N TAPP TAPN SP SN VSS linsd_sum
xreson X2P X2N VGP VGN VSS linsd_reson
xquant SP SN CLKQ BIAS_EN IBQ Q QB VDD VSS linsd_quant
xdac Q QB RUN VREFP VREFN VGP VGN TAPP TAPN VDD VSS linsd_dac

* GATES AND BUFFERS
* The quantizer and the DAC run only while the integrators integrate. In sleep only the sequencer
* sees CLK. In reset the DAC legs stay open, so no feedback current flows into the shorted
* virtual grounds, and the latch, with nothing to decide, is not clocked.
xrungate RUN INTEG_RESET BIAS_EN VDD VSS sg13g2_nor2b_1
xclkgate CLKQ CLK RUN VDD VSS sg13g2_and2_2
xdoutbuf DOUT Q VDD VSS sg13g2_buf_2
.ends linsd_core
