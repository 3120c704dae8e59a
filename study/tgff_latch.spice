* tgff_latch: storage latch of the conventional transmission-gate flip-flop, transparent while E = 1
*
* Source: the single-edge flip-flop comparison paper, section 2 (Previously Proposed Single Edge
* Triggered Flip-Flops). "The four transistors in the feedback path of conventional TGFF are
* replaced by single PMOS transistor" (of the Pass FF) puts four transistors in the TGFF feedback,
* which we read as a clocked inverter. With the transmission-gate input and the forward inverter
* that makes eight. Fig. 1 is lost in the text copy, so the order of the feedback stacks (clocked
* device next to S) is our choice.
*
* S is the storage node, brought out as a port for the hold margin bench only.
* Sizes: devices on the D-to-QB path at 0.50 um (forward PMOS 0.75 um), the rest at 0.30 um, the
* narrowest width that holds a contact.
.subckt tgff_latch D E E_B S QB VDD VSS
* input transmission gate
XMN1 S E D VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMP1 S E_B D VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
* forward inverter
XMN2 QB S VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMP2 QB S VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1
* clocked feedback inverter, on while E = 0
XMP3 np QB VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XMP4 S E np VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XMN3 nn QB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMN4 S E_B nn VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
.ends tgff_latch
