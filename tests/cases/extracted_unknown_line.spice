* a device that the tool does not know
.subckt unknown A B VSS
X0 A B VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
Q1 A B VSS npn13G2
.ends unknown
