* Two cells in the kit's SPICE layout, written for the core_spice tests
.subckt tiny_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=420.00n l=130.00n
XP0 Y A VDD VDD sg13_lv_pmos w=740.00n l=130.00n
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B
+ VDD VSS
XN0 Q CLK VSS VSS sg13_lv_nmos w=420.00n l=130.00n
.ends
.subckt tiny_tie Y VDD VSS par=1
.ends
