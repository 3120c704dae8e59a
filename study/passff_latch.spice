* passff_latch: storage latch of the Pass FF, transparent while E = 1
*
* Source: the single-edge flip-flop comparison paper, section 2 (Previously Proposed Single Edge
* Triggered Flip-Flops). "The four transistors in the feedback path of conventional TGFF are
* replaced by single PMOS transistor." We read the single PMOS as a half keeper from VDD to S,
* gated by QB, so a stored 1 is held and a stored 0 rests on leakage alone. Fig. 3 is lost in the
* text copy. A PMOS pass device from a second inverter would be the other reading, but the text
* names no second inverter.
*
* S is the storage node, brought out as a port for the hold margin bench only.
* Sizes: devices on the D-to-QB path at 0.50 um (forward PMOS 0.75 um), the keeper at 0.30 um,
* the narrowest width that holds a contact, so that the input gate overpowers it.
.subckt passff_latch D E E_B S QB VDD VSS
* input transmission gate
XMN1 S E D VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMP1 S E_B D VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
* forward inverter
XMN2 QB S VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMP2 QB S VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1
* keeper, never clocked
XMP3 S QB VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
.ends passff_latch
