* px_bit_1 with its clocked feedback inverter removed, so ns holds its level on charge alone
.subckt px_bit_1 D WL WL_B QB VDD VSS
* input transmission gate
XMN1 ns WL D VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMP1 ns WL_B D VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
* forward inverter
XMN2 QB ns VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMP2 QB ns VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1
.ends px_bit_1
