* px_wld_2: wordline driver, WL = A and WL_B = !A
* Each output has a stage of its own on A, so that its delay depends on its own load alone. WL's
* stage is two inverters, the first small; WL_B's is one. Sized for eight bits and 15 um of Metal2,
* about 14 fF on WL and 16 fF on WL_B.
.subckt px_wld_2 A WL WL_B VDD VSS
XMN1 nin A VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XMP1 nin A VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1
XMN2 WL nin VSS VSS sg13_lv_nmos w=1.80u l=0.13u ng=2
XMP2 WL nin VDD VDD sg13_lv_pmos w=2.40u l=0.13u ng=2
XMN3 WL_B A VSS VSS sg13_lv_nmos w=0.90u l=0.13u ng=1
XMP3 WL_B A VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1
.ends px_wld_2
