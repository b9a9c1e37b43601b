linsd_dac pulse symmetry, two bit patterns with equal ones and zeros
.include ../spice/linsd_dac.spice
.include ../spice/linsd_quant.spice
.include ../spice/linsd_bias.spice

.param vdd=1.2 vcm=0.6 vrefp=1.0 vrefn=0.2
.param period=15.625n

* SUPPLIES
vvdd vdd 0 {vdd}
vvcm vcm 0 {vcm}
vvrefp vrefp 0 {vrefp}
vvrefn vrefn 0 {vrefn}
ven en 0 {vdd}
iibias vdd ibias 10u
xbias ibias en nc1 ibqb ibqa vdd 0 linsd_bias

* CLOCK
vclk clk_src 0 pulse(0 {vdd} {period/2} 100p 100p {period/2-100p} {period})
xclk clk clk_src vdd 0 sg13g2_buf_4

* PATTERNS
* 1010... changes every cycle and 1100... every second cycle. Both average to zero, so any
* difference between their mean output currents comes from unequal rising and falling transitions.
* Each DAC is driven by its own linsd_quant, whose inputs step on falling clock edges with 50 mV
* through the sum's 6 kOhm, and whose Q also drives the DOUT buffer, as in the core.
vpa pa 0 pulse({vcm-0.025} {vcm+0.025} {period} 100p 100p {period-100p} {2*period})
vna na 0 pulse({vcm+0.025} {vcm-0.025} {period} 100p 100p {period-100p} {2*period})
vpb pb 0 pulse({vcm-0.025} {vcm+0.025} {period} 100p 100p {2*period-100p} {4*period})
vnb nb 0 pulse({vcm+0.025} {vcm-0.025} {period} 100p 100p {2*period-100p} {4*period})
xrpa pa spa 0 rppd w=0.5u l=11.3u
xrna na sna 0 rppd w=0.5u l=11.3u
xrpb pb spb 0 rppd w=0.5u l=11.3u
xrnb nb snb 0 rppd w=0.5u l=11.3u
xquanta spa sna clk en ibqa qa qab vdd 0 linsd_quant
xquantb spb snb clk en ibqb qb qbb vdd 0 linsd_quant
xdouta douta qa vdd 0 sg13g2_buf_2
xdoutb doutb qb vdd 0 sg13g2_buf_2
cdouta douta 0 20f
cdoutb doutb 0 20f

* VIRTUAL GROUNDS
vgpa vgpa vcm 0
vgna vgna vcm 0
vgpb vgpb vcm 0
vgnb vgnb vcm 0
xdaca qa qab en vrefp vrefn vgpa vgna tapa tana vdd 0 linsd_dac
xdacb qb qbb en vrefp vrefn vgpb vgnb tapb tanb vdd 0 linsd_dac
rtapa tapa tana 1meg
rtapb tapb tanb 1meg

.tran 50p 625n

.control
run
let ia = i(vgpa) - i(vgna)
let ib = i(vgpb) - i(vgnb)
let isi_a = ia
let isi_b = ib
let isi_from = 125n
let isi_to = 625n
.include include/dac_isi.ctl
print isi_ppm
.endc
.end
