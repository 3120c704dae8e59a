* px_wld_2: wordline driver, WL = A and WL_B = !A
* Sized for eight bit loads and 15 um of Metal2, about 12 fF on each of WL and WL_B.
* The first stage also carries the second stage's gate, so it is the wider of the two.
.subckt px_wld_2 A WL WL_B VDD VSS
XMN1 WL_B A VSS VSS sg13_lv_nmos w=0.90u l=0.13u ng=1
XMP1 WL_B A VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1
XMN2 WL WL_B VSS VSS sg13_lv_nmos w=1.80u l=0.13u ng=2
XMP2 WL WL_B VDD VDD sg13_lv_pmos w=2.40u l=0.13u ng=2
.ends px_wld_2
