pu2_cycle  pos_lsup_pu_2 output after both supplies were off for 1 us
* ============================================================================
* pu2_cycle.sp  pos_lsup_pu_2 power cycle with A low
* ============================================================================
.param tstep = 1n
.csparam vddh_level = {vddh}
.csparam step_size = {tstep}

* ----------------------------------------------------------------------------
* cells under test
* ----------------------------------------------------------------------------
Xcycle  0  x_cycle  vdd_cycle  vddh_cycle  0  pos_lsup_pu_2
Ccycle  x_cycle  0  10f

* power cycle, both rails up in 10 ns and down in 10 ns at 0.1 us, off for
* 1 us, then VDDH alone up in 10 ns at 1.11 us and held 1 us
Vvdd_cycle   vdd_cycle   0  PWL(0 0 10n {vdd} 0.1u {vdd} 0.11u 0)
Vvddh_cycle  vddh_cycle  0  PWL(0 0 10n {vddh} 0.1u {vddh} 0.11u 0 1.11u 0 1.12u {vddh})

.control
set num_threads=1
tran $&step_size 2.12u 0 $&step_size

* every measure preset to a value none can give, as in pu2_powerup.sp
let unset = -1e30
let level_before = unset
let level_cycle = unset
meas tran level_before find v(x_cycle) at=0.1u
meas tran level_cycle find v(x_cycle) at=2.12u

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
