.param vdd=1.2
.param period=15.625n
.param clock_on=8.5n
.param clock_off=338n
.param en_rise=18n
.param en_fall=341n

VDD VDD 0 {vdd}
VSS VSS 0 0

* CLOCK
* The clock is switched on and off in its low phase, so the gate makes no edge.
Vclock_free clock_free 0 PULSE(0 {vdd} 0 100p 100p {period/2 - 100p} {period})
Bclock CLK 0 V = (time > clock_on && time < clock_off) ? v(clock_free) : 0

* ENABLE AND RSTCNT=16
Ven EN 0 PWL(0 0 {en_rise} 0 {en_rise + 100p} {vdd} {en_fall} {vdd} {en_fall + 100p} 0)
Vrstcnt0 RSTCNT0 0 0
Vrstcnt1 RSTCNT1 0 0
Vrstcnt2 RSTCNT2 0 0
Vrstcnt3 RSTCNT3 0 0
Vrstcnt4 RSTCNT4 0 {vdd}
Vrstcnt5 RSTCNT5 0 0
Vrstcnt6 RSTCNT6 0 0

* LOADS
Cbias_en BIAS_EN 0 20f
Cinteg_reset INTEG_RESET 0 20f
Cdvalid DVALID 0 20f
