* piff_latch: storage latch of the Pass Isolation FF, transparent while E = 1
*
* Source: the single-edge flip-flop comparison paper, section 2 (Previously Proposed Single Edge
* Triggered Flip-Flops). "To activate the feedback path of pass FF only during OFF cycle, a PMOS
* transistor was added in the feedback in Pass Isolation Flip-Flop (PIFF). This reduces short
* circuit current during ON cycle." We put the added PMOS, gated by E, in series between the
* passff keeper and S. Fig. 4 is lost in the text copy, so the order of the two PMOS in the stack
* is our choice.
*
* S is the storage node, brought out as a port for the hold margin bench only.
* Sizes: devices on the D-to-QB path at 0.50 um (forward PMOS 0.75 um), the keeper stack at
* 0.30 um, the narrowest width that holds a contact.
.subckt piff_latch D E E_B S QB VDD VSS
* input transmission gate
XMN1 S E D VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMP1 S E_B D VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
* forward inverter
XMN2 QB S VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMP2 QB S VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1
* keeper, isolated while E = 1
XMP3 np QB VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XMP4 S E np VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
.ends piff_latch
