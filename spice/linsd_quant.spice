* linsd_quant
.subckt linsd_quant INP INN CLK EN IB Q QB VDD VSS

* ENABLE INVERTER
XMEP ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, drives five gates
XMEN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic

* BIAS
XMPD IB IB VDD VDD sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; diode for the 10 uA sink, long to match XMPM
XMPM NB IB VDD VDD sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; half of IB into the tail reference
XMND NB NB VSS VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; tail reference diode at 5 uA
XMCP IB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; gate clamp, only leakage to hold
XMCN NB ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; gate clamp, only leakage to hold

* PREAMPLIFIER
* At ss_cold the tail node sits near 85 mV and XMTAIL leaves saturation. This is accepted because the input common mode is held at VCM.
XMTAIL TAIL NB VSS VSS sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 4 x XMND, about 25 uA with XMPM's channel-length modulation, long for a low Vdsat
XMIP PN INP TAIL VSS sg13_lv_nmos w=2u l=0.25u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; gm/ID near 20 at 10 uA (gmid.py, tt), small WL for input capacitance
XMIN PP INN TAIL VSS sg13_lv_nmos w=2u l=0.25u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches XMIP
XRLP VDD PP VSS rppd w=0.5u l=76.6u ; 40 kOhm, gain of 5 (14 dB) with the output near 0.68 V
XRLN VDD PN VSS rppd w=0.5u l=76.6u ; matches XRLP

* CLOCK
XMCKBP CKB CLK VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives the flip-flop gates and XMCKP
XMCKBN CKB CLK VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the flip-flop gates and XMCKP
XMCKP CK CKB VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; flip-flop gates, delay line, XMNOR1
XMCKN CK CKB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; flip-flop gates, delay line, XMNOR1

* RESET DELAY
XMD1P CKD1 CK VDD VDD sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; long for delay
XMD1N CKD1 CK VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long for delay
XMD2P CKD2 CKD1 VDD VDD sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; long for delay
XMD2N CKD2 CKD1 VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long for delay
XMD3P CKD3 CKD2 VDD VDD sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; long for delay
XMD3N CKD3 CKD2 VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long for delay
XMD4P CKD CKD3 VDD VDD sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; long for delay
XMD4N CKD CKD3 VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long for delay

* LATCH CLOCK
* LCK rises with CK and falls only after CKD has fallen, so the latch holds past the flip-flop's sampling edge.
XMNOR1PA NOR1A CK VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; series pair
XMNOR1PB NOR1 CKD NOR1A VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; series pair
XMNOR1NA NOR1 CK VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic
XMNOR1NB NOR1 CKD VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic
XMNOR2PA NOR2A ENB VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series pair drives the latch tail and resets
XMNOR2PB LCK NOR1 NOR2A VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series pair drives the latch tail and resets
XMNOR2NA LCK NOR1 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; pulls LCK low for the reset
XMNOR2NB LCK ENB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds the latch in reset in power-down

* LATCH
XMLT TS LCK VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; tail switch
XML1 X1 PP TS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; input pair, its offset divided by the preamplifier gain
XML2 X2 PN TS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches XML1
XML3 LN LP X1 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; cross-coupled
XML4 LP LN X2 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; cross-coupled
XML5 LN LP VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; cross-coupled
XML6 LP LN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; cross-coupled
XMR1 LN LCK VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; reset, has T/2 to settle
XMR2 LP LCK VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; reset
XMR3 X1 LCK VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; reset, clears the previous decision
XMR4 X2 LCK VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; reset

* LATCH OUTPUT BUFFERS
XMBNP D LN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic
XMBNN D LN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic
XMBPP DB LP VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; loads LP as D loads LN
XMBPN DB LP VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; loads LP as D loads LN

* FLIP-FLOP MASTER
* The master is transparent while CK is high and holds from its falling edge.
* In power-down the keepers set M1 and M1B low and S1 and S1B high, so Q and QB are both low
* with CLK stopped at either level, and the DAC has both legs open.
XMT1N M1 CK D VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; transmission gate
XMT1P M1 CKB D VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; transmission gate
XMM2P M2 M1 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives S1 through XMT3
XMM2N M2 M1 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives S1 through XMT3
XMM3PA M3A M2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak keeper, NOR with ENB
XMM3PB M3 ENB M3A VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak keeper
XMM3NA M3 M2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak keeper
XMM3NB M3 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; sets M1 low in power-down
XMT2N M1 CKB M3 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; feedback gate
XMT2P M1 CK M3 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; feedback gate

* FLIP-FLOP SLAVE
XMT3N S1 CKB M2 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; in the path to Q
XMT3P S1 CK M2 VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; in the path to Q
XMS2P S2 S1 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; keeper loop
XMS2N S2 S1 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; keeper loop
XMS3PA S3 S2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak keeper, NAND with EN
XMS3PB S3 EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; sets S1 high in power-down
XMS3NA S3 S2 S3A VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak keeper
XMS3NB S3A EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak keeper
XMT4N S1 CK S3 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; feedback gate
XMT4P S1 CKB S3 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; feedback gate

* COMPLEMENT FLIP-FLOP
* A second flip-flop takes DB through the same devices, so Q and QB rise and fall after the
* same edges and a DAC leg on each sees a rising and a falling decision alike.
* FLIP-FLOP MASTER B
XMT1NB M1B CK DB VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; transmission gate
XMT1PB M1B CKB DB VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; transmission gate
XMM2PB M2B M1B VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives S1B through XMT3NB and XMT3PB
XMM2NB M2B M1B VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives S1B through XMT3NB and XMT3PB
XMM3PAB M3AB M2B VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak keeper, NOR with ENB
XMM3PBB M3B ENB M3AB VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak keeper
XMM3NAB M3B M2B VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak keeper
XMM3NBB M3B ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; sets M1B low in power-down
XMT2NB M1B CKB M3B VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; feedback gate
XMT2PB M1B CK M3B VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; feedback gate

* FLIP-FLOP SLAVE B
XMT3NB S1B CKB M2B VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; in the path to QB
XMT3PB S1B CK M2B VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; in the path to QB
XMS2PB S2B S1B VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; keeper loop
XMS2NB S2B S1B VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; keeper loop
XMS3PAB S3B S2B VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak keeper, NAND with EN
XMS3PBB S3B EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; sets S1B high in power-down
XMS3NAB S3B S2B S3AB VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak keeper
XMS3NBB S3AB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak keeper
XMT4NB S1B CK S3B VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; feedback gate
XMT4PB S1B CKB S3B VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; feedback gate

* OUTPUTS
XMQP Q S1 VDD VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; 25 fF load in under 100 ps
XMQN Q S1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 25 fF load
XMQBP QB S1B VDD VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; 25 fF load
XMQBN QB S1B VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 25 fF load

* WIRE LOADS
XCWIP INP VSS cparasitic c=5f ; sum node to the input pair
XCWIN INN VSS cparasitic c=5f
XCWPP PP VSS cparasitic c=2f
XCWPN PN VSS cparasitic c=2f
XCWIB IB VSS cparasitic c=10f
XCWCK CK VSS cparasitic c=5f
XCWLK LCK VSS cparasitic c=3f
XCWLP LP VSS cparasitic c=2f ; latch and its buffers
XCWLN LN VSS cparasitic c=2f
XCWX1 X1 VSS cparasitic c=1f
XCWX2 X2 VSS cparasitic c=1f
XCWTS TS VSS cparasitic c=1f
XCWD D VSS cparasitic c=2f
XCWDB DB VSS cparasitic c=2f
.ends linsd_quant
