* linsd_dac
.subckt linsd_dac Q QB EN VREFP VREFN OUTP OUTN TAPP TAPN VDD VSS

* LEG GATE LOGIC
* A leg closes only while EN is high, so both legs are open in power-down.
* NAND gates sized to drive a 12 um switch gate in about 50 ps.
XMA1 GPP QB VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMA2 GPP EN VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMA3 GPP QB MA VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMA4 MA EN VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

XMB1 NPN Q VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB2 NPN EN VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB3 NPN Q MB VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB4 MB EN VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB5 GPN NPN VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB6 GPN NPN VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

XMC1 GNP Q VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMC2 GNP EN VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMC3 GNP Q MC VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMC4 MC EN VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

XMD1 NNN QB VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD2 NNN EN VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD3 NNN QB MD VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD4 MD EN VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD5 GNN NNN VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD6 GNN NNN VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* P LEG
* Q high pulls TAPP to VREFN, so a high decision takes charge out of the P virtual ground.
XMPP TAPP GPP VREFP VDD sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u ; 235 ohm at tt, matches the NMOS leg
XMPN TAPP GPN VREFN VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 230 ohm at tt with 1.0 V of drive
XRP TAPP OUTP VSS rppd w=1u l=155.4u ; 39.77 kOhm, with the switch 40 kOhm sets the 0.4 V full scale

* N LEG
XMNP TAPN GNP VREFP VDD sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMNN TAPN GNN VREFN VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRN TAPN OUTN VSS rppd w=1u l=155.4u

* WIRE LOADS
XCW1 OUTP VSS cparasitic c=15f ; run to the first integrator's virtual ground
XCW2 OUTN VSS cparasitic c=15f
XCW3 TAPP VSS cparasitic c=10f
XCW4 TAPN VSS cparasitic c=10f
.ends linsd_dac
