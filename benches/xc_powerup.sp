xc_powerup  pos_lsup_xc_1 power-up of VDDH with VDD off
* ============================================================================
* xc_powerup.sp  pos_lsup_xc_1 output level and VDDH current, VDD at 0 V
* ============================================================================
* Copies run side by side, each on its own supplies, so that one deck covers
* every sequence. The first two have VDD and A at 0 V throughout; the last two
* have VDD up before VDDH ramps, with A held low and high.
.param tstep = 0.1n
.csparam vddh_level = {vddh}
.csparam step_size = {tstep}

* ----------------------------------------------------------------------------
* cells under test
* ----------------------------------------------------------------------------
Xslow  a  x_slow  vdd  vddh_slow  0  pos_lsup_xc_1
Xfast  a  x_fast  vdd  vddh_fast  0  pos_lsup_xc_1
Xlow   0     x_low   vdd_on  vddh_low   0  pos_lsup_xc_1
Xhigh  a_on  x_high  vdd_on  vddh_high  0  pos_lsup_xc_1
Cslow  x_slow  0  10f
Cfast  x_fast  0  10f
Clow   x_low   0  10f
Chigh  x_high  0  10f

* supplies, VDDH ramped from 0 V in 1 us and in 10 ns
Vvdd       vdd        0  0
Va         a          0  0
Vvddh_slow vddh_slow  0  PWL(0 0 1u {vddh})
Vvddh_fast vddh_fast  0  PWL(0 0 10n {vddh})

* VDD first, up in 10 ns, then VDDH ramped from 0.1 us to 1.1 us
Vvdd_on    vdd_on     0  PWL(0 0 10n {vdd})
Va_on      a_on       0  PWL(0 0 10n {vdd})
Vvddh_low  vddh_low   0  PWL(0 0 0.1u 0 1.1u {vddh})
Vvddh_high vddh_high  0  PWL(0 0 0.1u 0 1.1u {vddh})

.control
set num_threads=1

* each ramp then held 1 us; the step is held to tstep, 0.1 ns unless the
* run sets it, because the race between N1 and N2 during the 10 ns ramp can
* end otherwise with longer steps
tran $&step_size 2u 0 $&step_size
meas tran x_slow find v(x_slow) at=2u
meas tran x_fast find v(x_fast) at=1.01u
meas tran i_slow find i(vvddh_slow) at=2u
meas tran i_fast find i(vvddh_fast) at=1.01u
meas tran x_low find v(x_low) at=2u
meas tran x_high find v(x_high) at=2u

* figures, the worse ramp of each
let x_slow_pct = x_slow / vddh_level * 100
let x_fast_pct = x_fast / vddh_level * 100
let x_final_pct = x_slow_pct
if x_fast_pct < x_slow_pct
  let x_final_pct = x_fast_pct
end
let ivddh_slow_na = -i_slow * 1e9
let ivddh_fast_na = -i_fast * 1e9
let ivddh_na = ivddh_slow_na
if ivddh_fast_na > ivddh_slow_na
  let ivddh_na = ivddh_fast_na
end
let x_vddfirst_a0_pct = x_low / vddh_level * 100
let x_vddfirst_a1_pct = x_high / vddh_level * 100
print x_slow_pct x_fast_pct x_final_pct
print x_vddfirst_a0_pct x_vddfirst_a1_pct
print ivddh_slow_na ivddh_fast_na ivddh_na
.endc

.end
