* linsd_reson
.subckt linsd_reson X2P X2N VGP VGN VSS

* COEFFICIENT
* The resonator's transresistance Rg = T/(g C1) sets g, and so the noise transfer function's zero
* near 290 kHz. To retarget g, change g alone, and the shunt follows from it. rs stays positive
* only while rg exceeds ra + rb, which holds up to g of about 8e-3.
.param period = 15.625n
.param c1 = 1.5625p
.param g = 2.3e-3
.param rg = {period / (g * c1)}            ; 4.35 MOhm at g = 2.3e-3

* T NETWORK
* Each side is a T crossed to the opposite virtual ground (X2P to VGN), which makes the feedback
* negative. The transresistance of a T is ra + rb + ra rb / rs, where rs is half the bridge
* between the two sides' centres, the differential ground. The virtual ground sees the noise of
* rb plus ra parallel rs, and the first OTA's noise gain rises as that resistance falls, so rb is
* large. rb stays near 1 MOhm because its spread capacitance delays the feedback by a sixth of
* its own RC (4 degrees at 290 kHz). It is drawn as four segments so that the simulation
* carries that delay, since the kit's model puts the capacitance at the two ends.
.param ra = 100k
.param rb = 1.1meg
.param rs = {ra * rb / (rg - ra - rb)}     ; 35.0 kOhm at g = 2.3e-3

* rppd length for a resistance, fitted to the kit's model at tt: 260 Ohm/sq over 0.512 um of
* effective width, and 143 Ohm for both heads
.func rppd_l(r) {(r - 143) * 0.512u / 260}

XRAP X2P MP VSS rppd w=0.5u l={rppd_l(ra)}
XRBP1 MP BP1 VSS rppd w=0.5u l={rppd_l(rb / 4)}
XRBP2 BP1 BP2 VSS rppd w=0.5u l={rppd_l(rb / 4)}
XRBP3 BP2 BP3 VSS rppd w=0.5u l={rppd_l(rb / 4)}
XRBP4 BP3 VGN VSS rppd w=0.5u l={rppd_l(rb / 4)}
XRAN X2N MN VSS rppd w=0.5u l={rppd_l(ra)}
XRBN1 MN BN1 VSS rppd w=0.5u l={rppd_l(rb / 4)}
XRBN2 BN1 BN2 VSS rppd w=0.5u l={rppd_l(rb / 4)}
XRBN3 BN2 BN3 VSS rppd w=0.5u l={rppd_l(rb / 4)}
XRBN4 BN3 VGP VSS rppd w=0.5u l={rppd_l(rb / 4)}
XRM MP MN VSS rppd w=0.5u l={rppd_l(2 * rs)}

* WIRE LOADS
XCW1 MP VSS cparasitic c=10f
XCW2 MN VSS cparasitic c=10f
.ends linsd_reson
