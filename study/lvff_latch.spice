* lvff_latch: storage latch of the Low Voltage FF, transparent while E = 1
*
* Source: the single-edge flip-flop comparison paper, section 2 (Previously Proposed Single Edge
* Triggered Flip-Flops). "In this flip-flop, the feedback is provided by only a single transistor
* ... The main advantage of this design is reduced device count and decreased parasitic
* capacitance at internal nodes." Table 7 gives the flip-flop 9 transistors, 5 of them clocked.
* A transmission gate at each latch input and the single feedback device make the five, so the
* latch takes a transmission-gate input. The count leaves four unclocked devices, two inverters
* for the whole flip-flop, and the text does not say whether both sit in the slave, as here, or
* one in each latch with the feedback closing its loop through both. Fig. 6 is lost in the text
* copy, and the text does not give the kind of the feedback device either. We take an NMOS on
* E_B from the second inverter back to S, so a stored 1 is fed back at VDD less one threshold.
* With a PMOS on E there instead, the latch would be nedff's.
*
* S is the storage node, brought out as a port for the hold margin bench only.
* Sizes: devices on the D-to-QB path at 0.50 um (forward PMOS 0.75 um), the rest at 0.30 um, the
* narrowest width that holds a contact.
.subckt lvff_latch D E E_B S QB VDD VSS
* input transmission gate
XMN1 S E D VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMP1 S E_B D VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
* forward inverter
XMN2 QB S VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMP2 QB S VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1
* second inverter
XMN3 nfb QB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMP3 nfb QB VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
* single feedback device, on while E = 0
XMN4 S E_B nfb VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
.ends lvff_latch
