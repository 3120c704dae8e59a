* lvff_latch: storage latch of the Low Voltage FF, transparent while E = 1
*
* Source: the single-edge flip-flop comparison paper, section 2 (Previously Proposed Single Edge
* Triggered Flip-Flops). "In this flip-flop, the feedback is provided by only a single transistor
* ... The main advantage of this design is reduced device count and decreased parasitic
* capacitance at internal nodes." Fig. 6 is lost in the text copy, and the text does not say what
* kind the input and feedback devices are. We take an NMOS pass device on E at the input and an
* NMOS on E_B from the second inverter back to S, so a stored 1 rests at VDD less one threshold.
* A PMOS feedback device on E, which would weaken the stored 0 instead, is the other reading.
*
* S is the storage node, brought out as a port for the hold margin bench only.
* Sizes: devices on the D-to-QB path at 0.50 um (forward PMOS 0.75 um), the rest at 0.30 um, the
* narrowest width that holds a contact.
.subckt lvff_latch D E E_B S QB VDD VSS
* input pass device
XMN1 S E D VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
* forward inverter
XMN2 QB S VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMP2 QB S VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1
* second inverter
XMN3 nfb QB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMP3 nfb QB VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
* single feedback device, on while E = 0
XMN4 S E_B nfb VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
.ends lvff_latch
