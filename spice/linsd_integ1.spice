* linsd_integ1
.subckt linsd_integ1 VINP VINN VGP VGN VOUTP VOUTN VFBP VFBN VCM RST EN IB VDD VSS

* ENABLE AND RESET INVERTERS
XMIP ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRIP RSTB RST VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRIN RSTB RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* BIAS
XMPB IB IB VDD VDD sg13_lv_pmos w=12u l=2u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u ; 10 uA from linsd_bias, gm/ID 9, L = 2u for the flicker noise of the loads
XMPN NB IB VDD VDD sg13_lv_pmos w=24u l=2u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u ; 20 uA into the nmos reference, so NB and its 224 um2 of gates settle within the first reset
XMNB NB NB VSS VSS sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=13.04u pd=9.52u ; 5 uA a 2u finger, gm/ID 14 at tt
XMT TAIL NB TAILS VSS sg13_lv_nmos w=32u l=1u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u ; 75 uA, twice the first cut for gm1, Vds near 0.29 V at ss_cold

* INPUT PAIR
XM1 AP VGP TAIL VSS sg13_lv_nmos w=180u l=1.2u ng=6 as=43.2p ad=34.2p ps=242.9u pd=182.3u ; 37 uA, gm1 0.97 mS at tt, 216 um2 for flicker noise
XM2 AN VGN TAIL VSS sg13_lv_nmos w=180u l=1.2u ng=6 as=43.2p ad=34.2p ps=242.9u pd=182.3u ; matched to XM1

* FIRST-STAGE LOADS
XML1P AP IB VDD VDD sg13_lv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; fixed part at 16 uA, 2u long so that IB settles within the first reset
XML1N AN IB VDD VDD sg13_lv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; fixed part
XML2P AP VCTRL VDD VDD sg13_lv_pmos w=18u l=2u ng=3 as=4.32p ad=4.32p ps=25.44u pd=25.44u ; 21 uA steered by the CMFB, area held for the control node's pole
XML2N AN VCTRL VDD VDD sg13_lv_pmos w=18u l=2u ng=3 as=4.32p ad=4.32p ps=25.44u pd=25.44u ; 21 uA steered by the CMFB

* OUTPUT STAGE
XMOP VOUTP AP VDD VDD sg13_lv_pmos w=80u l=0.25u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u ; gm2 2.9 mS at 240 uA, sets the loop margin against the doubled gm1 and Cc
XMON VOUTN AN VDD VDD sg13_lv_pmos w=80u l=0.25u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u ; gm2 2.9 mS at 240 uA
XMSP VOUTP NB SINKP VSS sg13_lv_nmos w=90u l=1u ng=45 as=18.08p ad=16.72p ps=114.1u pd=104.7u ; 240 uA class A
XMSN VOUTN NB SINKN VSS sg13_lv_nmos w=90u l=1u ng=45 as=18.08p ad=16.72p ps=114.1u pd=104.7u ; 240 uA class A

* COMMON-MODE FEEDBACK
* The control node carries the gates of the 18u x 2u loads. At 5 uA its pole fell near 17 MHz and
* left the common-mode loop with 4.6 dB of closed-loop peaking at ss_cold, so it runs at 10 uA.
* That pole still lies near 25 MHz, where the loop crosses. XRDP and XRDN halve the sense gain so
* that the crossing falls well below it. They carry no differential signal and no current at
* balance, and they also halve the sense node's resistance. The diodes are narrow, so the steered
* loads carry more than the fixed ones and absorb the tail's spread over the corners.
XRSP VFBP VCMS VSS rppd w=0.5u l=78.5u ; 40 kOhm sense, light against the 9.2 kOhm load
XRSN VFBN VCMS VSS rppd w=0.5u l=78.5u ; 40 kOhm sense
XRDP VCMS VCM VSS rppd w=0.5u l=78.5u ; 40 kOhm, matched to the sense pair for a gain of exactly one half
XRDN VCMS VCM VSS rppd w=0.5u l=78.5u ; 40 kOhm
XMC1 VCTRL VCMS CTAIL VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; gm/ID 16 at 10 uA, nmos for the 0.6 V common mode
XMC2 VDUM VCM CTAIL VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matched to XMC1
XMCT CTAIL NB CTAILS VSS sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=13.04u pd=9.52u ; 20 uA
XMC3 VCTRL VCTRL VDD VDD sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; diode, 10 uA mirrored 2.25 times, near what the pair leaves the loads at balance
XMC4 VDUM VDUM VDD VDD sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; balances XMC3

* INTEGRATION AND COMPENSATION
XC1P VGP XN cap_cmim w=32.22u l=32.22u ; C1 1.5625 pF, a1 = T/(Rin C1) = 0.5 with the 1 kOhm source
XC1N VGN XP cap_cmim w=32.22u l=32.22u ; C1
XCCP AP XP cap_cmim w=24.5u l=24.5u ; Cc 0.90 pF, raised with gm1 so that gm1/Cc stays above 150 MHz at tt
XCCN AN XN cap_cmim w=24.5u l=24.5u ; Cc
XRCP XP VFBP VSS rsil w=0.5u l=25.9u ; Rc 370 Ohm, keeps the zero 1/(Rc (C1 + Cc)) where 450 Ohm put it with the first cut's Cc
XRCN XN VFBN VSS rsil w=0.5u l=25.9u ; Rc

* INPUT RESISTORS
XRIP VINP VGP VSS rppd w=0.5u l=37.14u ; Rin 19 kOhm
XRIN VINN VGN VSS rppd w=0.5u l=37.14u ; Rin

* RESET SWITCHES
* Reset shorts the integrator differentially: virtual grounds together, first-stage outputs together
* and feedback nodes together. Both C1 then hold the same charge and the input common mode stays
* with the resistors at VCM. A short from each virtual ground to its own feedback node ties the
* input common mode to the output's and can lock both near VSS. The input current still drops
* across the virtual-ground switch, and the first-stage short keeps that from steering one output
* device fully on, so the CMFB keeps the output common mode in reset.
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
* An NMOS with its gate at VSS still leaks at ff_hot, so each sink and tail has a second device in
* series that EN turns off.
XMXT TAILS EN VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; 6 mV at 66 uA, ss_cold
XMXSP SINKP EN VSS VSS sg13_lv_nmos w=40u l=0.13u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u ; 4 mV at 225 uA, ss_cold
XMXSN SINKN EN VSS VSS sg13_lv_nmos w=40u l=0.13u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u
XMXC CTAILS EN VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends linsd_integ1
