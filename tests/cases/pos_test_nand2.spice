* ============================================================================
* pos_test_nand2.spice  two-input NAND for the characteriser's tests
* ============================================================================
.subckt pos_test_nand2 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
XMN1 Y A N1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN2 N1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP2 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends
