pu2_powerup  pos_lsup_pu_2 power-up of VDDH with VDD and A at 0 V, and VDD first
* ============================================================================
* pu2_powerup.sp  pos_lsup_pu_2 power-up level, current and node split
* ============================================================================
* Copies run side by side, each on its own supplies, so that one deck covers
* every sequence. The first two have VDD and A at 0 V throughout; the last two
* have VDD up before VDDH ramps, with A held low and high. The power cycle is
* in pu2_cycle.sp.
.param tstep = 0.1n
.param hold_step = 1n
.csparam vddh_level = {vddh}
.csparam step_size = {tstep}
.csparam hold_size = {hold_step}

* ----------------------------------------------------------------------------
* cells under test
* ----------------------------------------------------------------------------
Xslow  a  x_slow  vdd  vddh_slow  0  pos_lsup_pu_2
Xfast  a  x_fast  vdd  vddh_fast  0  pos_lsup_pu_2
Xlow   0     x_low   vdd_on  vddh_low   0  pos_lsup_pu_2
Xhigh  a_on  x_high  vdd_on  vddh_high  0  pos_lsup_pu_2
Cslow  x_slow  0  10f
Cfast  x_fast  0  10f
Clow   x_low   0  10f
Chigh  x_high  0  10f

* supplies, VDDH ramped from 0 V in 1 us and in 10 ns
Vvdd        vdd        0  0
Va          a          0  0
Vvddh_slow  vddh_slow  0  PWL(0 0 1u {vddh})
Vvddh_fast  vddh_fast  0  PWL(0 0 10n {vddh})

* Vtick drives nothing. Its corners, one every tstep over the first 200 ns,
* hold the step there to tstep, because the race between N1 and N2 during
* the 10 ns ramp can end otherwise with longer steps. After 200 ns the step
* may grow to hold_step.
Vtick  tick  0  PULSE(0 1 0 {tstep} {tstep} {tstep} {4 * tstep} {ceil(200n / (4 * tstep))})

* VDD first, up in 10 ns, then VDDH ramped from 0.1 us to 1.1 us
Vvdd_on     vdd_on     0  PWL(0 0 10n {vdd})
Va_on       a_on       0  PWL(0 0 10n {vdd})
Vvddh_low   vddh_low   0  PWL(0 0 0.1u 0 1.1u {vddh})
Vvddh_high  vddh_high  0  PWL(0 0 0.1u 0 1.1u {vddh})

.control
set num_threads=1

* A failed meas leaves its vector as it was and the run goes on, so every
* measure is preset to -1e30, which none can give, and a figure is printed
* only when each measure it is built from found a value.
let unset = -1e30
let level_slow = unset
let level_fast = unset
let drawn_slow = unset
let drawn_fast = unset
let n1_slow = unset
let n2_slow = unset
let n1_fast = unset
let n2_fast = unset
let level_low = unset
let level_high = unset

tran $&step_size 2u 0 $&hold_size
meas tran level_slow find v(x_slow) at=2u
meas tran level_fast find v(x_fast) at=1.01u
meas tran drawn_slow find i(vvddh_slow) at=2u
meas tran drawn_fast find i(vvddh_fast) at=1.01u
meas tran level_low find v(x_low) at=2u
meas tran level_high find v(x_high) at=2u

* inner nodes as VDDH first passes 1.0 V
meas tran n1_slow find v(xslow.n1) when v(vddh_slow)=1.0 rise=1
meas tran n2_slow find v(xslow.n2) when v(vddh_slow)=1.0 rise=1
meas tran n1_fast find v(xfast.n1) when v(vddh_fast)=1.0 rise=1
meas tran n2_fast find v(xfast.n2) when v(vddh_fast)=1.0 rise=1

* misses
let missed = 0
foreach measure level_slow level_fast drawn_slow drawn_fast n1_slow n2_slow n1_fast n2_fast level_low level_high
  if $measure = unset
    let missed = missed + 1
  end
end
if missed > 0
  echo "pu2_powerup: $&missed measures found nothing, so no figure is built from them"
end

* ----------------------------------------------------------------------------
* figures
* ----------------------------------------------------------------------------

* level, the worse ramp
if level_slow <> unset
  let x_slow_pct = level_slow / vddh_level * 100
  print x_slow_pct
end
if level_fast <> unset
  let x_fast_pct = level_fast / vddh_level * 100
  print x_fast_pct
end
if (level_slow <> unset) and (level_fast <> unset)
  let x_final_pct = x_slow_pct
  if x_fast_pct < x_slow_pct
    let x_final_pct = x_fast_pct
  end
  print x_final_pct
end

* VDDH current, the larger ramp
if drawn_slow <> unset
  let ivddh_slow_na = -drawn_slow * 1e9
  print ivddh_slow_na
end
if drawn_fast <> unset
  let ivddh_fast_na = -drawn_fast * 1e9
  print ivddh_fast_na
end
if (drawn_slow <> unset) and (drawn_fast <> unset)
  let ivddh_na = ivddh_slow_na
  if ivddh_fast_na > ivddh_slow_na
    let ivddh_na = ivddh_fast_na
  end
  print ivddh_na
end

* N2 minus N1, the worse ramp
if (n1_slow <> unset) and (n2_slow <> unset)
  let split_slow_mv = (n2_slow - n1_slow) * 1e3
  print split_slow_mv
end
if (n1_fast <> unset) and (n2_fast <> unset)
  let split_fast_mv = (n2_fast - n1_fast) * 1e3
  print split_fast_mv
end
if (n1_slow <> unset) and (n2_slow <> unset) and (n1_fast <> unset) and (n2_fast <> unset)
  let split_mv = split_slow_mv
  if split_fast_mv < split_slow_mv
    let split_mv = split_fast_mv
  end
  print split_mv
end

* VDD first, A low and high
if level_low <> unset
  let x_vddfirst_a0_pct = level_low / vddh_level * 100
  print x_vddfirst_a0_pct
end
if level_high <> unset
  let x_vddfirst_a1_pct = level_high / vddh_level * 100
  print x_vddfirst_a1_pct
end
.endc

.end
