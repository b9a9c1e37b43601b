* linsd_bias
.subckt linsd_bias IBIAS EN IB1 IB2 IBQ VDD VSS

* ENABLE INVERTER
XMPI ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNI ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* INPUT SWITCH
* Opens the IBIAS pin in power-down, so the hub's 10 uA is not sunk to VSS through the clamp below.
XMSW IBIAS EN NREF VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 10 uA at under 10 mV drop

* REFERENCE AND MIRRORS
XMREF NREF NREF VSS VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; gm/ID near 10 at 10 uA, long for matching
XMO1 IB1 NREF VSS VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 10 uA to the first integrator
XMO2 IB2 NREF VSS VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 10 uA to the second integrator
XMOQ IBQ NREF VSS VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 10 uA to the quantizer

* GATE CLAMP
XMCL NREF ENB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WIRE LOADS
XCW1 NREF VSS cparasitic c=20f
XCW2 IB1 VSS cparasitic c=30f ; runs across the core to each block
XCW3 IB2 VSS cparasitic c=30f
XCW4 IBQ VSS cparasitic c=30f
.ends linsd_bias
