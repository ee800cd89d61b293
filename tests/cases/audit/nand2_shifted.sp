* sg13g2_nand2_1 with the shifts of shift.toml in this folder
.subckt sg13g2_nand2_1 Y A B VDD VSS
VXP1_dvth XP1_g B DC 0.00317
XP1 Y XP1_g VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
VXP0_dvth XP0_g A DC 0.00317
XP0 Y XP0_g VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
VXN1_dvth XN1_g B DC -0.00142
XN1 net1 XN1_g VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
VXN0_dvth XN0_g A DC -0.00142
XN0 Y XN0_g net1 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
.ends
