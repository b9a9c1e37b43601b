* linsd_reson
.subckt linsd_reson X2P X2N VGP VGN VSS

* T NETWORKS
* The second integrator's output is fed back to the first integrator's virtual ground through
* 4.35 MOhm, which places the noise transfer function's zero near 290 kHz. The crossing to the
* opposite side makes the feedback negative. A T network gives the 4.35 MOhm from 100 kOhm arms
* and a 4.84 kOhm bridge between the two sides' centres, which is the differential ground.
XRAP X2P MP VSS rppd w=0.5u l=197u ; 100 kOhm
XRBP MP VGN VSS rppd w=0.5u l=197u ; 100 kOhm
XRAN X2N MN VSS rppd w=0.5u l=197u ; 100 kOhm
XRBN MN VGP VSS rppd w=0.5u l=197u ; 100 kOhm
XRM MP MN VSS rppd w=0.5u l=9.26u ; 4.84 kOhm, g = T/(Rg C1) = 2.3e-3

* WIRE LOADS
XCW1 MP VSS cparasitic c=10f
XCW2 MN VSS cparasitic c=10f
.ends linsd_reson
