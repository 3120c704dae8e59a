* dynamic_pass_latch: lvff_latch with its feedback device and second inverter removed, so S holds its level on charge alone
.subckt dynamic_pass_latch D E E_B S QB VDD VSS
* input pass device
XMN1 S E D VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
* forward inverter
XMN2 QB S VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMP2 QB S VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1
.ends dynamic_pass_latch
