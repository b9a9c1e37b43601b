linsd_dac pulse symmetry, two bit patterns with equal ones and zeros
.include ../spice/linsd_dac.spice

.param vdd=1.2 vcm=0.6 vrefp=1.0 vrefn=0.2
.param period=15.625n

* SUPPLIES
vvdd vdd 0 {vdd}
vvcm vcm 0 {vcm}
vvrefp vrefp 0 {vrefp}
vvrefn vrefn 0 {vrefn}

* PATTERNS
* 1010... changes every cycle and 1100... every second cycle. Both average to zero, so any
* difference between their mean output currents comes from unequal rising and falling transitions.
* Each leg gets its own buffered copy, as the quantizer's two flip-flops drive Q and QB.
vpa qa_src 0 pulse(0 {vdd} {period/2} 100p 100p {period-100p} {2*period})
vpab qab_src 0 pulse({vdd} 0 {period/2} 100p 100p {period-100p} {2*period})
vpb qb_src 0 pulse(0 {vdd} {period/2} 100p 100p {2*period-100p} {4*period})
vpbb qbb_src 0 pulse({vdd} 0 {period/2} 100p 100p {2*period-100p} {4*period})
xbufa qa qa_src vdd 0 sg13g2_buf_2
xbufab qab qab_src vdd 0 sg13g2_buf_2
xbufb qb qb_src vdd 0 sg13g2_buf_2
xbufbb qbb qbb_src vdd 0 sg13g2_buf_2
ven en 0 {vdd}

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
meas tran mean_a avg ia from=125n to=625n
meas tran mean_b avg ib from=125n to=625n
meas tran high_a max ia from=125n to=625n
let full_scale = abs(high_a)
let isi_ppm = abs(mean_a - mean_b)/full_scale*1e6
print isi_ppm
.endc
.end
