* small cell library in the layout of the kit's standard-cell netlist

.subckt tiny_inv Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
.ends

.subckt tiny_nand2 Y A B
+ VDD VSS
XN0 Y A net1 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XN1 net1 B VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
.ends

.subckt tiny_tiehi L_HI VDD VSS
XP0 L_HI VSS VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
.ends

.subckt tiny_unused Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
.ends
