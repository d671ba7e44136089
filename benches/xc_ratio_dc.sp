xc_ratio_dc  hv transistor transfer curves in saturation
* ============================================================================
* xc_ratio_dc.sp  hv nmos and pmos transfer sweeps for Vt and K'
* ============================================================================
* The corner section, temperature and drain bias below are rewritten for each
* corner by xc_ratio_eq1.py, which also places the kit's .spiceinit beside it.

.lib cornerMOShv.lib mos_ss
.temp 125
.param vds = 3.00

* devices under test
Xn   nd  ng  0  0  sg13_hv_nmos  w=1.0u  l=0.45u
Xp   pd  pg  0  0  sg13_hv_pmos  w=1.0u  l=0.45u

* drain bias
Vdn  nd  0  {vds}
Vdp  pd  0  {-vds}

* gate drive, pmos gate mirrored below ground
Vgn  ng  0  0
Egp  pg  0  ng  0  -1

.control
set num_threads=1
set wr_singlescale
dc Vgn 0 3.6 5m
wrdata xc_ratio_dc.dat v(ng) i(vdn) i(vdp)
.endc

.end
