pu1_vddoff  pos_lsup_pu_1 output with VDD off and VDDH up
* ============================================================================
* pu1_vddoff.sp  pos_lsup_pu_1 held level after VDD falls
* ============================================================================
* Two copies with both supplies up, A low in one and high in the other.
* VDD then falls to 0 V in 10 ns at 0.1 us, A with it, and VDDH stays up
* for hold_time.
.param hold_time = 1m
.param fall = 0.1u
.csparam vddh_level = {vddh}
.csparam hold_size = {max(1n,hold_time/2000)}
.csparam read_time = {fall+10n+hold_time}
.csparam stop_time = {fall+10n+hold_time+10n}

* ----------------------------------------------------------------------------
* cells under test
* ----------------------------------------------------------------------------
Xlow   0      x_low   vdd  vddh  0  pos_lsup_pu_1
Xhigh  a_up   x_high  vdd  vddh  0  pos_lsup_pu_1
Clow   x_low   0  10f
Chigh  x_high  0  10f

* supplies, both up in 10 ns, then VDD down in 10 ns at fall
Vvdd   vdd   0  PWL(0 0 10n {vdd} {fall} {vdd} {fall+10n} 0)
Va     a_up  0  PWL(0 0 10n {vdd} {fall} {vdd} {fall+10n} 0)
Vvddh  vddh  0  PWL(0 0 10n {vddh})

.control
set num_threads=1

* Long holds leave the latch to leakage, so gmin and abstol are lowered as
* in pu1_ramps.sp.
option gmin=1e-15
option abstol=1e-16
tran 1n $&stop_time 0 $&hold_size

* every measure preset to a value none can give, as in pu1_powerup.sp
let unset = -1e30
let before_low = unset
let before_high = unset
let level_low = unset
let level_high = unset
meas tran before_low find v(x_low) at=0.1u
meas tran before_high find v(x_high) at=0.1u
meas tran level_low find v(x_low) at=$&read_time
meas tran level_high find v(x_high) at=$&read_time

let missed = 0
foreach measure before_low before_high level_low level_high
  if $measure = unset
    let missed = missed + 1
  end
end
if missed > 0
  echo "pu1_vddoff: $&missed measures found nothing, so no figure is built from them"
end

* X before and after VDD fell, as a share of VDDH
if (before_low <> unset) and (before_high <> unset)
  let x_on_a0_pct = before_low / vddh_level * 100
  let x_on_a1_pct = before_high / vddh_level * 100
  print x_on_a0_pct x_on_a1_pct
end
if (level_low <> unset) and (level_high <> unset)
  let x_off_a0_pct = level_low / vddh_level * 100
  let x_off_a1_pct = level_high / vddh_level * 100
  print x_off_a0_pct x_off_a1_pct
end
.endc

.end
