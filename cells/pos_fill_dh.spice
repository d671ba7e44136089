* ============================================================================
* pos_fill_dh.spice  double-height filler, ports only
* ============================================================================
.subckt pos_fill_dh VDD VDDH VSS
*.PININFO VDD:B VDDH:B VSS:B
.ends
