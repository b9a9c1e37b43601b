* linsd_integ2
.subckt linsd_integ2 VINP VINN VOUTP VOUTN VFBP VFBN VCM RST EN IB VDD VSS

* ENABLE AND RESET INVERTERS
XMIP ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRIP RSTB RST VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRIN RSTB RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* BIAS
XMPB IB IB VDD VDD sg13_lv_pmos w=6u l=1u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; 10 uA from linsd_bias, gm/ID 9 at L = 1u from the tables
XMPN NB IB VDD VDD sg13_lv_pmos w=6u l=1u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; 10 uA into the nmos reference
XMNB NB NB VSS VSS sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; 5 uA a 2u finger, gm/ID 14 at tt
XMT TAIL NB TAILS VSS sg13_lv_nmos w=12u l=1u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u ; 32 uA

* INPUT PAIR
XM1 AP VGP TAIL VSS sg13_lv_nmos w=18u l=1u ng=2 as=6.12p ad=3.42p ps=37.36u pd=18.76u ; gm/ID 20 at 16 uA, gm1 0.32 mS, noise shaped by the first integrator
XM2 AN VGN TAIL VSS sg13_lv_nmos w=18u l=1u ng=2 as=6.12p ad=3.42p ps=37.36u pd=18.76u ; matched to XM1

* FIRST-STAGE LOADS
XML1P AP IB VDD VDD sg13_lv_pmos w=3u l=1u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; fixed part, 5 uA
XML1N AN IB VDD VDD sg13_lv_pmos w=3u l=1u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; fixed part
XML2P AP VCTRL VDD VDD sg13_lv_pmos w=6u l=1u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; 10 uA steered by the CMFB
XML2N AN VCTRL VDD VDD sg13_lv_pmos w=6u l=1u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; 10 uA steered by the CMFB

* OUTPUT STAGE
XMOP VOUTP AP VDD VDD sg13_lv_pmos w=40u l=0.25u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; gm2 1.1 mS at 72 uA, gm/ID 15, sets the loop margin
XMON VOUTN AN VDD VDD sg13_lv_pmos w=40u l=0.25u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; gm2 1.1 mS at 72 uA
XMSP VOUTP NB SINKP VSS sg13_lv_nmos w=24u l=1u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u ; 72 uA class A against 26 uA into the 9.8 kOhm sum at 0.25 V
XMSN VOUTN NB SINKN VSS sg13_lv_nmos w=24u l=1u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u ; 72 uA class A

* COMMON-MODE FEEDBACK
XRSP VFBP VCMS VSS rppd w=0.5u l=78.5u ; 40 kOhm sense
XRSN VFBN VCMS VSS rppd w=0.5u l=78.5u ; 40 kOhm sense
XMC1 VCTRL VCMS CTAIL VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; gm/ID 16 at 5 uA
XMC2 VDUM VCM CTAIL VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matched to XMC1
XMCT CTAIL NB CTAILS VSS sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; 10 uA
XMC3 VCTRL VCTRL VDD VDD sg13_lv_pmos w=3u l=1u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; diode, 5 uA mirrored twice into XML2P and XML2N
XMC4 VDUM VDUM VDD VDD sg13_lv_pmos w=3u l=1u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; balances XMC3

* INTEGRATION AND COMPENSATION
XC2P VGP XN cap_cmim w=22.77u l=22.77u ; C2 0.78125 pF, a2 = T/(R2 C2) = 0.35
XC2N VGN XP cap_cmim w=22.77u l=22.77u ; C2
XCCP AP XP cap_cmim w=12.86u l=12.86u ; Cc 0.25 pF, OTA unity gain gm1/Cc near 200 MHz
XCCN AN XN cap_cmim w=12.86u l=12.86u ; Cc
XRCP XP VFBP VSS rsil w=0.5u l=42.4u ; Rc 600 Ohm, its zero offsets the gm1/Cc pole at tt
XRCN XN VFBN VSS rsil w=0.5u l=42.4u ; Rc

* INPUT RESISTORS
XRIP VINP VGP VSS rppd w=0.5u l=112.3u ; R2 57.1 kOhm, a2 = 0.35 keeps the output within 0.25 V a side
XRIN VINN VGN VSS rppd w=0.5u l=112.3u ; R2

* RESET SWITCHES
* As in linsd_integ1, reset shorts the integrator differentially so that its common mode stays at VCM.
XMRG VGP RST VGN VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 7 kOhm with XMRGP at 0.6 V and ss_cold
XMRGP VGP RSTB VGN VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMRA AP RST AN VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMRAP AP RSTB AN VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMRX XP RST XN VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMRXP XP RSTB XN VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* POWER-DOWN CLAMPS
XMKB IB EN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMKN NB ENB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMKC VCTRL EN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMKD VDUM EN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMKP AP EN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMKM AN EN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* SLEEP COMMON MODE
* Clamping AP and AN to VDD kicks both outputs up by some 0.2 V through Cc, and the floating
* outputs would take microseconds to leak back. These hold the feedback nodes at VCM in sleep.
XMSLP XP ENB VCM VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSLN XN ENB VCM VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* POWER-DOWN CUT-OFFS
XMXT TAILS EN VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; 4 mV at 32 uA, ss_cold
XMXSP SINKP EN VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; 9 mV at 72 uA, ss_cold
XMXSN SINKN EN VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMXC CTAILS EN VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* WIRE LOADS
XWGP VGP VSS cparasitic c=10f
XWGN VGN VSS cparasitic c=10f
XWOP VOUTP VSS cparasitic c=20f
XWON VOUTN VSS cparasitic c=20f
XWAP AP VSS cparasitic c=10f
XWAN AN VSS cparasitic c=10f
.ends linsd_integ2
