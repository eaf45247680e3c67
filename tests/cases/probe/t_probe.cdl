* Hand-written schematic of the LVS harness probe t_probe (two inverters in series, no ties).
.SUBCKT t_probe A Y VDD VSS
MN0 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 n1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN1 Y n1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP1 Y n1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
