pu1_ramps  pos_lsup_pu_1 power-up with slow VDDH ramps and VDD at 0 V
* ============================================================================
* pu1_ramps.sp  pos_lsup_pu_1 output after VDDH ramps of 100 us to 10 ms
* ============================================================================
* Three copies, each on its own VDDH, with VDD and A at 0 V.
.csparam vddh_level = {vddh}

* ----------------------------------------------------------------------------
* cells under test
* ----------------------------------------------------------------------------
Xshort  0  x_short  0  vddh_short  0  pos_lsup_pu_1
Xmid    0  x_mid    0  vddh_mid    0  pos_lsup_pu_1
Xlong   0  x_long   0  vddh_long   0  pos_lsup_pu_1
Cshort  x_short  0  10f
Cmid    x_mid    0  10f
Clong   x_long   0  10f

* VDDH ramped from 0 V in 100 us, 1 ms and 10 ms
Vvddh_short  vddh_short  0  PWL(0 0 100u {vddh})
Vvddh_mid    vddh_mid    0  PWL(0 0 1m {vddh})
Vvddh_long   vddh_long   0  PWL(0 0 10m {vddh})

.control
set num_threads=1

* every measure preset to a value none can give, as in pu1_powerup.sp
let unset = -1e30
let level_short = unset
let level_mid = unset
let level_long = unset
let drawn_short = unset
let drawn_mid = unset
let drawn_long = unset

* One run per ramp, each held for half its length and in 3000 steps or
* more. The cold corners leave the latch to currents of femtoamps, under the
* simulator's default gmin and abstol, so both are lowered.
option gmin=1e-15
option abstol=1e-16
tran 50n 150u 0 50n
meas tran level_short find v(x_short) at=150u
meas tran drawn_short find i(vvddh_short) at=150u
tran 0.5u 1.5m 0 0.5u
meas tran level_mid find v(x_mid) at=1.5m
meas tran drawn_mid find i(vvddh_mid) at=1.5m
tran 5u 15m 0 5u
meas tran level_long find v(x_long) at=15m
meas tran drawn_long find i(vvddh_long) at=15m

let missed = 0
foreach measure level_short level_mid level_long drawn_short drawn_mid drawn_long
  if $measure = unset
    let missed = missed + 1
  end
end
if missed > 0
  echo "pu1_ramps: $&missed measures found nothing, so no figure is built from them"
end

* X as a share of VDDH, and the worst of the three
if level_short <> unset
  let x_100us_pct = level_short / vddh_level * 100
  print x_100us_pct
end
if level_mid <> unset
  let x_1ms_pct = level_mid / vddh_level * 100
  print x_1ms_pct
end
if level_long <> unset
  let x_10ms_pct = level_long / vddh_level * 100
  print x_10ms_pct
end
if (level_short <> unset) and (level_mid <> unset) and (level_long <> unset)
  let x_ramps_pct = x_100us_pct
  if x_1ms_pct < x_ramps_pct
    let x_ramps_pct = x_1ms_pct
  end
  if x_10ms_pct < x_ramps_pct
    let x_ramps_pct = x_10ms_pct
  end
  print x_ramps_pct
end

* VDDH current at the end of each hold, the largest; it varies with
* mismatch where the levels do not
if (drawn_short <> unset) and (drawn_mid <> unset) and (drawn_long <> unset)
  let ivddh_ramps_na = -drawn_short * 1e9
  if -drawn_mid * 1e9 > ivddh_ramps_na
    let ivddh_ramps_na = -drawn_mid * 1e9
  end
  if -drawn_long * 1e9 > ivddh_ramps_na
    let ivddh_ramps_na = -drawn_long * 1e9
  end
  print ivddh_ramps_na
end
.endc

.end
