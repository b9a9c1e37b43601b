* linsd_sum
.subckt linsd_sum X1P X1N X2P X2N TAPP TAPN SP SN VSS

* WEIGHTS
* Conductances 2.8 : 3.43 : 0.375 give c1/a1, c2/(a1 a2) and k0/2. The direct path is taken from the
* DAC's switched node, which swings 0.8 V where the full scale is 0.4 V, so it carries half of k0.
XR1P X1P SP VSS rppd w=0.5u l=23.3u ; 12 kOhm, c1/a1 = 2.8
XR1N X1N SN VSS rppd w=0.5u l=23.3u
XR2P X2P SP VSS rppd w=0.5u l=19.0u ; 9.8 kOhm, c2/(a1 a2) = 3.43 with a2 = 0.35
XR2N X2N SN VSS rppd w=0.5u l=19.0u
XR0P TAPP SP VSS rppd w=0.5u l=174.3u ; 89.6 kOhm, k0/2 = 0.375
XR0N TAPN SN VSS rppd w=0.5u l=174.3u

* WIRE LOADS
XCW1 SP VSS cparasitic c=10f
XCW2 SN VSS cparasitic c=10f
.ends linsd_sum
