pu2_cycle  pos_lsup_pu_2 output after both supplies were off for a time
* ============================================================================
* pu2_cycle.sp  pos_lsup_pu_2 power cycle with A low
* ============================================================================
.param tstep = 1n
.param off_time = 1u
.param restart = {0.11u+off_time}
.csparam vddh_level = {vddh}
.csparam step_size = {tstep}
.csparam hold_size = {max(tstep,off_time/2000)}
.csparam read_time = {restart+1.01u}
.csparam stop_time = {restart+1.5u}

* ----------------------------------------------------------------------------
* cells under test
* ----------------------------------------------------------------------------
Xcycle  0  x_cycle  vdd_cycle  vddh_cycle  0  pos_lsup_pu_2
Ccycle  x_cycle  0  10f

* power cycle, both rails up in 10 ns and down in 10 ns at 0.1 us, off for
* off_time, then VDDH alone up in 10 ns and held 1 us
Vvdd_cycle   vdd_cycle   0  PWL(0 0 10n {vdd} 0.1u {vdd} 0.11u 0)
Vvddh_cycle  vddh_cycle  0  PWL(0 0 10n {vddh} 0.1u {vddh} 0.11u 0 {restart} 0 {restart + 10n} {vddh})

* Vtick drives nothing. Its corners, one every tstep over 200 ns from the
* restart, hold the step there to tstep while N1 and N2 race again.
Vtick  tick  0  PULSE(0 1 {restart} {tstep} {tstep} {tstep} {4 * tstep} {ceil(200n / (4 * tstep))})

.control
set num_threads=1

* Over long off times leakage alone empties N1 and N2, so gmin and abstol
* are lowered as in pu2_ramps.sp.
option gmin=1e-15
option abstol=1e-16
tran $&step_size $&stop_time 0 $&hold_size

* every measure preset to a value none can give, as in pu2_powerup.sp
let unset = -1e30
let level_before = unset
let level_cycle = unset
meas tran level_before find v(x_cycle) at=0.1u
meas tran level_cycle find v(x_cycle) at=$&read_time

let missed = 0
foreach measure level_before level_cycle
  if $measure = unset
    let missed = missed + 1
  end
end
if missed > 0
  echo "pu2_cycle: $&missed measures found nothing, so no figure is built from them"
end

* The cycle counts only from X low, because an output that never went low
* would pass it without having come back up.
if (level_before <> unset) and (level_cycle <> unset)
  if level_before < 0.1 * vddh_level
    let x_cycle_pct = level_cycle / vddh_level * 100
    print x_cycle_pct
  else
    echo "pu2_cycle: X was not low before the power cycle, so no cycle figure is printed"
  end
end
.endc

.end
