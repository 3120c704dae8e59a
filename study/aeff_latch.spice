* aeff_latch: storage latch of the Area Efficient FF, transparent while E = 1
*
* Source: the single-edge flip-flop comparison paper, section 2 (Previously Proposed Single Edge
* Triggered Flip-Flops). "In this design the feedback circuit of the master section is removed
* and in slave section, feedback loop consists of a transmission gate." Table 7 gives the
* flip-flop 10 transistors, 4 of them clocked. The feedback transmission gate takes two of the
* clocked devices, so the master's input and the slave's input have one clocked device each, and
* the six unclocked devices left make three inverters, one for the master and two for the slave's
* loop. The text does not name the kind of the input device. Section 3 calls the proposed
* flip-flop a modification of this one, with NMOS in its master latch and, because an NMOS passes
* a 1 only to VDD less a threshold, a transmission gate in its slave. We read that as single NMOS
* inputs here, so the latch takes an NMOS pass device on E. Fig. 5 is lost in the text copy.
*
* S is the storage node, brought out as a port for the hold margin bench only.
* Sizes: devices on the D-to-QB path at 0.50 um (forward PMOS 0.75 um), the rest at 0.30 um, the
* narrowest width that holds a contact.
.subckt aeff_latch D E E_B S QB VDD VSS
* input pass device
XMN1 S E D VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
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
