pu2_tran  pos_lsup_pu_2 transient bench after the level-shifter comparison metrics
* ============================================================================
* pu2_tran.sp  pos_lsup_pu_2 delay, edges, power and static current
* ============================================================================
.csparam vdd_level = {vdd}
.csparam vddh_level = {vddh}

* ----------------------------------------------------------------------------
* cell under test
* ----------------------------------------------------------------------------
Xdut   a  x  vdd  vddh  0  pos_lsup_pu_2
Cload  x  0  10f

* supplies
Vvdd   vdd   0  {vdd}
Vvddh  vddh  0  {vddh}

* input, 10 ns period, 50 ps edges, rising edges at 1 ns + k * 10 ns
Va  a  0  DC 0  PULSE(0 {vdd} 1n 50p 50p 4.95n 10n)

.control
set num_threads=1

* five cycles, measured over cycles 2 to 5 (10 ns to 50 ns)
tran 2p 51n 0 5p
write pu2_tran.raw v(a) v(x) v(vdd) v(vddh) i(vvdd) i(vvddh)
set tran_plot = $curplot

let period = 10n
let first = 1n
let half = vdd_level / 2
let xhalf = vddh_level / 2

* Each measure is preset to -1, which none can give, and tested after it
* runs, because a failed meas leaves its vector as it was and the run goes
* on. After any miss no transient figure is printed, so a stuck output gives
* none rather than delays of 0.
let unset = -1
let missed = 0

* output levels over the last 1 ns before each input edge, worst of four
let voh_v = vddh_level
let vol_v = 0
let cycle = 2
while cycle <= 5
  let rise_at = first + (cycle - 1) * period
  let fall_at = rise_at + period / 2
  let settled_low = rise_at - 1n
  let settled_high = fall_at - 1n
  let level_low = unset
  let level_high = unset
  meas tran level_low avg v(x) from=$&settled_low to=$&rise_at
  meas tran level_high avg v(x) from=$&settled_high to=$&fall_at
  if level_low = unset
    let missed = missed + 1
  end
  if level_high = unset
    let missed = missed + 1
  end
  if level_low > vol_v
    let vol_v = level_low
  end
  if level_high < voh_v
    let voh_v = level_high
  end
  let cycle = cycle + 1
end
let low = vol_v + 0.1 * (voh_v - vol_v)
let high = vol_v + 0.9 * (voh_v - vol_v)

* delays and 10-90% edges of the swing, one rising and one falling input edge per cycle
let tplh_sum = 0
let tphl_sum = 0
let trise_sum = 0
let tfall_sum = 0
let cycle = 2
while cycle <= 5
  let rise_at = first + (cycle - 1) * period
  let fall_at = rise_at + period / 2
  let lh = unset
  let hl = unset
  let up = unset
  let down = unset
  meas tran lh trig v(a) val=$&half td=$&rise_at rise=1 targ v(x) val=$&xhalf td=$&rise_at rise=1
  meas tran hl trig v(a) val=$&half td=$&fall_at fall=1 targ v(x) val=$&xhalf td=$&fall_at fall=1
  meas tran up trig v(x) val=$&low td=$&rise_at rise=1 targ v(x) val=$&high td=$&rise_at rise=1
  meas tran down trig v(x) val=$&high td=$&fall_at fall=1 targ v(x) val=$&low td=$&fall_at fall=1
  if lh = unset
    let missed = missed + 1
  end
  if hl = unset
    let missed = missed + 1
  end
  if up = unset
    let missed = missed + 1
  end
  if down = unset
    let missed = missed + 1
  end
  let tplh_sum = tplh_sum + lh
  let tphl_sum = tphl_sum + hl
  let trise_sum = trise_sum + up
  let tfall_sum = tfall_sum + down
  let cycle = cycle + 1
end

* power over four whole periods, both rails
let charge_vdd = unset
let charge_vddh = unset
meas tran charge_vdd integ i(vvdd) from=10n to=50n
meas tran charge_vddh integ i(vvddh) from=10n to=50n
if charge_vdd = unset
  let missed = missed + 1
end
if charge_vddh = unset
  let missed = missed + 1
end
let pavg = -(vdd_level * charge_vdd + vddh_level * charge_vddh) / (4 * period)

* figures of the transient
let tplh_ps = tplh_sum / 4 * 1e12
let tphl_ps = tphl_sum / 4 * 1e12
let tp_ps = (tplh_ps + tphl_ps) / 2
let trise_ps = trise_sum / 4 * 1e12
let tfall_ps = tfall_sum / 4 * 1e12
let tedge_ps = trise_ps
if tfall_ps > trise_ps
  let tedge_ps = tfall_ps
end
let swing_pct = (voh_v - vol_v) / vddh_level * 100
let pavg_uw = pavg * 1e6
let pdp_fj = pavg * tp_ps * 1e-12 * 1e15
let ecycle_fj = pavg * period * 1e15

* static, input held low then high; each op opens its own plot, so the
* currents come back to the transient plot as text
option abstol=1e-15
op
let istat = -(i(vvdd) + i(vvddh)) * 1e9
set istat_low = "$&istat"
alter va dc = $&vdd_level
op
let istat = -(i(vvdd) + i(vvddh)) * 1e9
set istat_high = "$&istat"
setplot $tran_plot
let istat_a0_na = $istat_low
let istat_a1_na = $istat_high
let istat_na = istat_a0_na
if istat_a1_na > istat_a0_na
  let istat_na = istat_a1_na
end

* no transient figure at all once a measure found nothing
if missed = 0
  print tplh_ps tphl_ps tp_ps trise_ps tfall_ps tedge_ps
  print voh_v vol_v swing_pct
  print pavg_uw pdp_fj ecycle_fj
else
  echo "pu2_tran: $&missed measures found nothing, so no transient figure is printed"
end
print istat_a0_na istat_a1_na istat_na
.endc

.end
