xc_ratio_tran  pos_lsup_xc_1 switching and supply current
* ============================================================================
* xc_ratio_tran.sp  pos_lsup_xc_1 transient, energy and static current
* ============================================================================
* The corner sections, temperature and the two .param lines are rewritten for
* each run by xc_ratio_sweep.py, which also places the kit's .spiceinit beside it.

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.temp 25
.param vdd = 1.20  vddh = 3.30
.csparam vdd_hold = {vdd}
.param wn = 1.0u  fingers = 1  wp = 0.30u  lp = 0.45u  wno = 0.5u  wpo = 0.6u  wn0 = 0.50u  wp0 = 0.84u

* ----------------------------------------------------------------------------
* cell under test
* ----------------------------------------------------------------------------
.subckt pos_lsup_xc_1 A X VDD VDDH VSS

* input inverter
XMN0  A_N  A    VSS   VSS   sg13_lv_nmos  w={wn0}  l=0.13u
XMP0  A_N  A    VDD   VDD   sg13_lv_pmos  w={wp0}  l=0.13u

* pull-downs
XMN1  N1   A    VSS   VSS   sg13_hv_nmos  w={wn}   l=0.45u  ng={fingers}
XMN2  N2   A_N  VSS   VSS   sg13_hv_nmos  w={wn}   l=0.45u  ng={fingers}

* cross-coupled pull-ups
XMP1  N1   N2   VDDH  VDDH  sg13_hv_pmos  w={wp}   l={lp}
XMP2  N2   N1   VDDH  VDDH  sg13_hv_pmos  w={wp}   l={lp}

* output inverter
XMN3  X    N1   VSS   VSS   sg13_hv_nmos  w={wno}  l=0.45u
XMP3  X    N1   VDDH  VDDH  sg13_hv_pmos  w={wpo}  l=0.45u

.ends pos_lsup_xc_1

* ----------------------------------------------------------------------------
* test fixture
* ----------------------------------------------------------------------------
Xdut   a  x  vdd  vddh  0  pos_lsup_xc_1
Cload  x  0  10f

* supplies
Vvdd   vdd   0  {vdd}
Vvddh  vddh  0  {vddh}

* input, 10 ns period with 50 ps edges, first rise at 2 ns
Va  a  0  DC 0  PULSE(0 {vdd} 2n 50p 50p 4.95n 10n)

.control
set num_threads=1
set wr_singlescale

* three cycles
tran 5p 32n 0 5p
wrdata xc_ratio_tran.dat v(a) v(x) i(vvdd) i(vvddh)

* static, input held low then high
op
wrdata xc_ratio_low.dat v(x) i(vvdd) i(vvddh)
alter Va dc = vdd_hold
op
wrdata xc_ratio_high.dat v(x) i(vvdd) i(vvddh)
.endc

.end
