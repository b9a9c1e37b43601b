* linsd_bias
.subckt linsd_bias IBIAS EN IB1 IB2 IBQ VDD VSS

* ENABLE INVERTER
XMPI ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNI ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* INPUT SWITCH
* Opens the IBIAS pin in power-down, so the hub's 10 uA is not sunk to VSS through the clamps below.
* The pin sits near 0.73 V at ss_cold, too low for an NMOS switch. The PMOS has its own n-well on
* the pin side, which removes the body effect. L = 0.26u cuts its sleep leakage at ff_hot from 52 nA
* (0.13u) to 8 nA.
XMSW NCAS ENB IBIAS IBIAS sg13_lv_pmos w=16u l=0.26u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; 6 mV at ss_cold

* REFERENCE
* Low-voltage cascode biased by XRB. Every bottom device then sees the same drain voltage, so the
* outputs no longer follow the load diodes, which sit between 0.44 V (ss_cold) and 0.85 V (ff_hot).
XRB NCAS NREF VSS rppd w=0.5u l=24u ; 12 kOhm, 0.11 to 0.14 V of cascode bias
XMCR NREF NCAS NXR VSS sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMREF NXR NREF VSS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; Vgs near 0.6 V, which leaves the reference cascode 0.2 V at ff_hot

* OUTPUTS
* Compliance is 0.32 V at ss_cold for 1 % of current, against the quantizer's diode at 0.44 V.
XMO1 NX1 NREF VSS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 10 uA to the first integrator
XMC1 IB1 NCAS NX1 VSS sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMO2 NX2 NREF VSS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 10 uA to the second integrator
XMC2 IB2 NCAS NX2 VSS sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMOQ NXQ NREF VSS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 10 uA to the quantizer
XMCQ IBQ NCAS NXQ VSS sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* GATE CLAMPS
XMCL NREF ENB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCC NCAS ENB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WIRE LOADS
XCW1 NREF VSS cparasitic c=20f
XCW2 NCAS VSS cparasitic c=20f
XCW3 IB1 VSS cparasitic c=30f ; runs across the core to each block
XCW4 IB2 VSS cparasitic c=30f
XCW5 IBQ VSS cparasitic c=30f
.ends linsd_bias
