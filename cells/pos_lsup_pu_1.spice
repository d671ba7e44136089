* ============================================================================
* pos_lsup_pu_1.spice  level-up shifter that powers up high, X = A
* ============================================================================
.subckt pos_lsup_pu_1 A X VDD VDDH VSS
*.PININFO A:I X:O VDD:B VDDH:B VSS:B

* input inverter on VDD
XMN0 A_N A VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XMP0 A_N A VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1

* pull-downs
XMN1 N1 A VSS VSS sg13_hv_nmos w=3.00u l=0.45u ng=5 m=1
XMN2 N2 A_N VSS VSS sg13_hv_nmos w=3.00u l=0.45u ng=5 m=1

* cross-coupled pull-ups, each under its branch's current limiter
XMP1 S1 N2 VDDH VDDH sg13_hv_pmos w=0.30u l=0.45u ng=1 m=1
XMP2 S2 N1 VDDH VDDH sg13_hv_pmos w=0.30u l=0.45u ng=1 m=1
XMP4 N1 A S1 VDDH sg13_hv_pmos w=0.30u l=0.40u ng=1 m=1
XMP5 N2 A_N S2 VDDH sg13_hv_pmos w=0.30u l=0.40u ng=1 m=1

* power-up PMOS, its gate on N2 and the rest on VDDH, so that N2 follows
* VDDH up while VDDH ramps with VDD off
XMP6 VDDH N2 VDDH VDDH sg13_hv_pmos w=0.46u l=1.02u ng=1 m=1

* off PMOS beside MP2, whose leakage holds N2 above N1 while a slow VDDH
* ramp leaves the latch to leakage
XMP7 N2 VDDH VDDH VDDH sg13_hv_pmos w=1.20u l=0.40u ng=1 m=1

* cross-coupled NMOS pair
XMN4 N1 N2 VSS VSS sg13_hv_nmos w=0.60u l=0.45u ng=1 m=1
XMN5 N2 N1 VSS VSS sg13_hv_nmos w=0.60u l=0.45u ng=1 m=1

* output inverter on VDDH
XMN3 X N1 VSS VSS sg13_hv_nmos w=0.50u l=0.45u ng=1 m=1
XMP3 X N1 VDDH VDDH sg13_hv_pmos w=1.08u l=0.45u ng=1 m=1
.ends
