* px_bit_1: latch bit, transparent while WL = 1 and WL_B = 0, QB = not the stored bit
*
* From tgff_latch of the candidate study, which survived every corner and mismatch sample and was
* picked as the bit: a transmission gate from D onto the storage node ns, the forward inverter onto
* QB, and a clocked feedback inverter from QB back onto ns, on while WL = 0. The sizes are the
* study's. ns is internal here; the study brought it out as S for its hold margin bench only.
.subckt px_bit_1 D WL WL_B QB VDD VSS
* input transmission gate
XMN1 ns WL D VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMP1 ns WL_B D VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
* forward inverter
XMN2 QB ns VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMP2 QB ns VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1
* clocked feedback inverter
XMP3 np QB VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XMP4 ns WL np VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XMN3 nn QB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMN4 ns WL_B nn VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
.ends px_bit_1
