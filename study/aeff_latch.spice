* aeff_latch: storage latch of the Area Efficient FF, transparent while E = 1
*
* Source: the single-edge flip-flop comparison paper, section 2 (Previously Proposed Single Edge
* Triggered Flip-Flops). "In this design the feedback circuit of the master section is removed
* and in slave section, feedback loop consists of a transmission gate." A loop needs two
* inversions, so we read the slave latch as an input transmission gate, two inverters and a
* transmission gate from the second inverter back to S, on while E = 0. Fig. 5 is lost in the
* text copy. Table 7 gives the flip-flop 10 transistors, which also fits a feedback gate that
* closes the loop through the master's inverter, so our latch is one reading of two.
*
* S is the storage node, brought out as a port for the hold margin bench only.
* Sizes: devices on the D-to-QB path at 0.50 um (forward PMOS 0.75 um), the rest at 0.30 um, the
* narrowest width that holds a contact.
.subckt aeff_latch D E E_B S QB VDD VSS
* input transmission gate
XMN1 S E D VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMP1 S E_B D VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
* forward inverter
XMN2 QB S VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMP2 QB S VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1
* second inverter
XMN3 nfb QB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMP3 nfb QB VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
* feedback transmission gate, on while E = 0
XMN4 S E_B nfb VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMP4 S E nfb VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
.ends aeff_latch
