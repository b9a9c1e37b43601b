* two resistors of one size; the body node at (2.5, 1.25) belongs to the one drawn there
.subckt body A B C D VSS
X0 A B VSS rppd l=10u w=0.5u
X1 C D VSS rppd l=10u w=0.5u
X2 VSS A VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
C0 net_2_5_1_25 VSS 4e-15
C1 net_2_5_1_25 A 1e-15
C2 C VSS 3e-15
Rfloat0 net_2_5_1_25 0 1e15
.ends body
