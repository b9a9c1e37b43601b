* SUPPLIES AND REFERENCES
vvdd vdd 0 {vdd}
vvcm vcm 0 {vcm}
vvrefp vrefp 0 {vrefp}
vvrefn vrefn 0 {vrefn}

* IBIAS SOURCE
* The hub's 10 uA comes from a PMOS mirror, so the pin rises to VDD and no further when the block opens it.
* The mirror output has its own supply, so the pin's power can be read apart from the reference branch.
vvibias vibias 0 {vdd}
vvibref vibref 0 {vdd}
iibref ibref 0 10u
XMIB1 ibref ibref vibref vibref sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMIB2 ibias ibref vibias vibias sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u

