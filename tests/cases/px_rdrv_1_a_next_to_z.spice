* px_rdrv_1 turned over, A devices next to Z and enable devices next to the rails, to compare with the committed order
.subckt px_rdrv_1 A RE RE_B Z VDD VSS
XMN1 Z A nn VSS sg13_lv_nmos w=0.70u l=0.13u ng=1
XMN2 nn RE VSS VSS sg13_lv_nmos w=0.70u l=0.13u ng=1
XMP1 Z A np VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
XMP2 np RE_B VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
.ends px_rdrv_1
