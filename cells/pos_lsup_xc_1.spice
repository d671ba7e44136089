* ============================================================================
* pos_lsup_xc_1.spice  cross-coupled level-up shifter, X = A
* ============================================================================
.subckt pos_lsup_xc_1 A X VDD VDDH VSS
*.PININFO A:I X:O VDD:B VDDH:B VSS:B

* input inverter on VDD
XMN0 A_N A VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XMP0 A_N A VDD VDD sg13_lv_pmos w=0.55u l=0.13u ng=1 m=1

* pull-downs
XMN1 N1 A VSS VSS sg13_hv_nmos w=3.00u l=0.45u ng=3 m=1
XMN2 N2 A_N VSS VSS sg13_hv_nmos w=3.00u l=0.45u ng=3 m=1

* cross-coupled pull-ups
XMP1 N1 N2 VDDH VDDH sg13_hv_pmos w=0.30u l=0.45u ng=1 m=1
XMP2 N2 N1 VDDH VDDH sg13_hv_pmos w=0.30u l=0.45u ng=1 m=1

* output inverter on VDDH
XMN3 X N1 VSS VSS sg13_hv_nmos w=0.50u l=0.45u ng=1 m=1
XMP3 X N1 VDDH VDDH sg13_hv_pmos w=1.08u l=0.45u ng=1 m=1
.ends
