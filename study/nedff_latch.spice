* nedff_latch: storage latch of the 10-transistor negative-edge flip-flop, transparent while E = 1
*
* Source: the single-edge flip-flop comparison paper, section 3 (Proposed Single Edge Triggered
* Flip-Flop). "In the proposed flip-flop, the feedback circuit of the master section is removed
* and in slave section a PMOS transistor with an inverter is used in the feedback path." "A PMOS
* transistor with complemented clock signal is used to make feedback path functional only during
* OFF cycle of the clock." "So in the proposed flip-flop, a transmission gate is used in slave
* latch." The paper's slave is open while its clock is low; ours is open while E = 1, so the
* feedback PMOS takes E and conducts while E = 0. A stored 0 passes back through the PMOS and rests
* at one threshold above VSS. Fig. 8 is lost in the text copy.
*
* S is the storage node, brought out as a port for the hold margin bench only.
* Sizes: devices on the D-to-QB path at 0.50 um (forward PMOS 0.75 um), the rest at 0.30 um, the
* narrowest width that holds a contact.
.subckt nedff_latch D E E_B S QB VDD VSS
* input transmission gate
XMN1 S E D VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMP1 S E_B D VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
* forward inverter
XMN2 QB S VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMP2 QB S VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1
* inverter and PMOS in the feedback path, on while E = 0
XMN3 nfb QB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMP3 nfb QB VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XMP4 S E nfb VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
.ends nedff_latch
