* ----------------------------------------------------------------------------
* stack_unequal.sp    Two nmos stacks of unequal widths, both orders
* ----------------------------------------------------------------------------

.subckt stack_unequal Y Z A B VDD VSS
XN1 Y A n1 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XN2 n1 B VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1
XN3 Z A n2 VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1
XN4 n2 B VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP1 Y A VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 m=1
XP2 Z A VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 m=1
.ends
