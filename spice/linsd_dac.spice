* linsd_dac
.subckt linsd_dac Q QB EN VREFP VREFN OUTP OUTN TAPP TAPN VDD VSS

* LEG DRIVERS
* Both legs are the same circuit, the P leg driven by Q and the N leg by QB from the quantizer's
* two matched flip-flops. Each decision moves one leg up and the other down after the same clock
* edge, so unequal rising and falling delays cancel in the differential output.
* Each switch gate is two stages from its leg input, and EN low opens both switches.
XMEP ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMEN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

XMP1 NAP Q VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP2 NAP EN VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP3 NAP Q SAP VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP4 SAP EN VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP5 GNP NAP VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP6 GNP NAP VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP7 SOP Q VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP8 NOP ENB SOP VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP9 NOP Q VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP10 NOP ENB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP11 GPP NOP VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP12 GPP NOP VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

XMN1 NAN QB VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN2 NAN EN VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN3 NAN QB SAN VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN4 SAN EN VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN5 GNN NAN VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN6 GNN NAN VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN7 SON QB VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN8 NON ENB SON VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN9 NON QB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN10 NON ENB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN11 GPN NON VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN12 GPN NON VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WELL SWITCH
* The PMOS switches' n-well follows the higher of VDD and VREFP. A well on VDD is forward-biased by
* VREFP when the hub drops VDD with its references up, and a well on VREFP by the legs, which sit
* near VCM, when it grounds the references in sleep.
* Near ss_cold VDD is only 0.08 V above VREFP and both devices stay off, so the junctions alone
* hold the well. It rests near VREFP there and dips by about 0.17 V at each decision, and after a
* ramp that brings VDD and VREFP up together it sits about 0.4 V below them for milliseconds.
XMWD WELL VREFP VDD WELL sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; carries only junction leakage and the well's charge
XMWR WELL VDD VREFP WELL sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; the same as XMWD, so neither supply order is favoured

* P LEG
* Q high pulls TAPP to VREFN, so a high decision takes charge out of the P virtual ground.
* The leg never rises above VREFP and the off gate sits at VDD, so the switch still turns off.
XMPP TAPP GPP VREFP WELL sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u ; 235 ohm at tt, matches the NMOS leg
XMPN TAPP GNP VREFN VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 230 ohm at tt with 1.0 V of drive
XRP TAPP OUTP VSS rppd w=1u l=155.4u ; 39.77 kOhm, with the switch 40 kOhm sets the 0.4 V full scale

* N LEG
XMNP TAPN GPN VREFP WELL sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMNN TAPN GNN VREFN VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRN TAPN OUTN VSS rppd w=1u l=155.4u

* WIRE LOADS
XCW1 OUTP VSS cparasitic c=15f ; run to the first integrator's virtual ground
XCW2 OUTN VSS cparasitic c=15f
XCW3 TAPP VSS cparasitic c=10f
XCW4 TAPN VSS cparasitic c=10f
.ends linsd_dac
