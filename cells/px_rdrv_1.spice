* px_rdrv_1: three-state read-port driver, Z = !A while RE = 1 and RE_B = 0, open while RE = 0
* and RE_B = 1
*
* The enable devices sit next to Z, so that an idle driver shows the bitline only their drains:
* the stacks' inner nodes stay behind devices that are off. The NMOS stack is the narrower of the
* two, because A's input capacitance slows both edges through its driver and the NMOS edge has the
* margin; the PMOS stack takes the full height that the NWell edge leaves in the bottom half.
.subckt px_rdrv_1 A RE RE_B Z VDD VSS
XMN1 nn A VSS VSS sg13_lv_nmos w=0.70u l=0.13u ng=1
XMN2 Z RE nn VSS sg13_lv_nmos w=0.70u l=0.13u ng=1
XMP1 np A VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
XMP2 Z RE_B np VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
.ends px_rdrv_1
