* ============================================================================
* pos_tap_dh.spice  double-height tap and row end, ports only
* ============================================================================
.subckt pos_tap_dh VDD VDDH VSS
*.PININFO VDD:B VDDH:B VSS:B
.ends
