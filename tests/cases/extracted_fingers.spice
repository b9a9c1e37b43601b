* three parallel fingers, two of them turned round, and devices that must stay apart
.subckt fingers D G S G2 VDD VSS
X0 D G S VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X1 S G D VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=1u pre_layout=0
X2 S G D VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X3 D G S VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X4 D G2 S VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X5 VSS VSS VSS VSS sg13_lv_nmos ad=3.4p pd=20.68u as=0 ps=0 w=10u l=1.5u pre_layout=0
X6 D G VDD VDD sg13_lv_pmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=2u pre_layout=0
X7 VDD G D VDD sg13_lv_pmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=2u pre_layout=0
X8 D S cap_cmim l=10u w=10u
C0 D G 1.5e-15
C1 G VSS 2.25e-15
C2 S VDD 4.1e-16
.ends fingers
