quantizer driving the DAC, two decision patterns
.include ../../spice/linsd_quant.spice
.include ../../spice/linsd_dac.spice
.include ../../spice/linsd_bias.spice

.param vdd=1.2 vcm=0.6 vrefp=1.0 vrefn=0.2
.param period=15.625n

vvdd vdd 0 {vdd}
vvcm vcm 0 {vcm}
vvrefp vrefp 0 {vrefp}
vvrefn vrefn 0 {vrefn}
ven en 0 {vdd}
iibref ibref 0 20u
XMIB1 ibref ibref vdd vdd sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMIB2 ibias ibref vdd vdd sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbias ibias en ib1 ib2 ibq vdd 0 linsd_bias
rib1 vdd ib1 100k
rib2 vdd ib2 100k
vclk clk_src 0 pulse(0 {vdd} {period/2} 100p 100p {period/2-100p} {period})
xck clk clk_src vdd 0 sg13g2_buf_4

* decision patterns: input changes at falling edges
vina ina 0 pulse(-0.05 0.05 {period} 50p 50p {period-50p} {2*period})
vinb inb 0 pulse(-0.05 0.05 {period} 50p 50p {2*period-50p} {4*period})
bpa pa 0 v = {vcm} + 0.5*v(ina)
bna na 0 v = {vcm} - 0.5*v(ina)
bpb pb 0 v = {vcm} + 0.5*v(inb)
bnb nb 0 v = {vcm} - 0.5*v(inb)
xqa pa na clk en ibq qa qba vdd 0 linsd_quant
xqb pb nb clk en ibq qb qbb vdd 0 linsd_quant
xdoa douta qa vdd 0 sg13g2_buf_2
xdob doutb qb vdd 0 sg13g2_buf_2
vgpa vgpa vcm 0
vgna vgna vcm 0
vgpb vgpb vcm 0
vgnb vgnb vcm 0
xdaca qa en vrefp vrefn vgpa vgna tapa tana vdd 0 linsd_dac
xdacb qb en vrefp vrefn vgpb vgnb tapb tanb vdd 0 linsd_dac
rta tapa tana 1meg
rtb tapb tanb 1meg

.tran 50p 687.5n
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
meas tran tck when v(clk)=0.6 fall=10
meas tran tqr when v(qa)=0.6 rise=5
meas tran tqf when v(qa)=0.6 fall=5
meas tran tck2 when v(clk)=0.6 fall=11
meas tran tck3 when v(clk)=0.6 fall=12
let d1 = (tqr - tck)*1e12
let d2 = (tqf - tck)*1e12
let rise_ps = d1
let fall_ps = (tqf - tck2)*1e12
print rise_ps fall_ps
.endc
.end
