* ----------------------------------------------------------------------------
* stack_garbled.sp    A cell whose stack device lost its model name
* ----------------------------------------------------------------------------

.subckt stack_garbled Y A B VDD VSS
XN1 Y A n1 VSS w=420.00n l=130.00n ng=1 m=1
XN2 n1 B VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1
XP1 Y A VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 m=1
XP2 Y B VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 m=1
.ends
