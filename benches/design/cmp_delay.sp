* demand_boost comparator delay against overdrive at fb
* ------------------------------------------------------------------------------
* cmp_delay.sp  comparator thresholds and delay against overdrive
* ------------------------------------------------------------------------------

* supplies through 1 Ohm
vvdd     vdd_source   0          {vdd}
rvdd     vdd_source   vdd        1
vvddl    vddl_source  0          {vddl}
rvddl    vddl_source  vddl       1

* reference through 10 kOhm
vref     vref_source  0          1.2
rref     vref_source  vref       10k

* active high through 50 Ohm
vactive  active_source  0        pwl(0 {vddl})
ractive  active_source  active   50

* fb through 1 kOhm
* The first run ramps fb up and down through the thresholds at 2 mV/us; the
* control section then rewrites this source as slow ramps across each
* threshold and as the overdrive steps.
vfb      fb_source    0          pwl(0 1.19  1u 1.19  13.5u 1.215  28.5u 1.185)
rfb      fb_source    fb         1k

xcmp     vdd vddl 0 vref fb active cmp_out    comparator

* next stage of cmp_out, one standard-cell input
xload_p  load_out  cmp_out  vddl  vddl  sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xload_n  load_out  cmp_out  0     0     sky130_fd_pr__nfet_01v8  w=0.65 l=0.15  ad=0.19  as=0.19  pd=1.88  ps=1.88

.csparam threshold = {vddl/2}
.save v(fb) v(cmp_out) i(vvdd) i(vvddl)

.control

* coarse thresholds
tran 5n 28.5u 0 20n
let coarse_rise = 0
let coarse_fall = 0
meas tran fb_high max v(cmp_out) > /dev/null
if fb_high > threshold
  meas tran coarse_rise find v(fb) when v(cmp_out)=threshold rise=1 > /dev/null
  meas tran coarse_fall find v(fb) when v(cmp_out)=threshold fall=1 > /dev/null
end
meas tran supply_low avg i(vvdd) from=1u to=2u > /dev/null
let idd_active_ua = -supply_low * 1e6
echo "idd_active_ua = $&idd_active_ua"

* fine thresholds
* Near a threshold the decision slows down, so at 2 mV/us the falling one
* reads up to 0.5 mV low. Each is crossed again at 0.01 mV/us, from 1 mV on
* its near side to 0.2 mV past the coarse value.
let rise_start = coarse_rise - 1.0m
let rise_end = coarse_rise + 0.2m
let fall_start = coarse_fall + 1.0m
let fall_end = coarse_fall - 0.2m
alter @vfb[pwl] = [ 0 1.185 1u 1.185 2u $&rise_start 122u $&rise_end 123u 1.215 124u 1.215 125u $&fall_start 245u $&fall_end 246u 1.185 ]
tran 5n 246u 0 20n
meas tran rise_fb find v(fb) when v(cmp_out)=threshold rise=1 from=2u to=122u > /dev/null
meas tran fall_fb find v(fb) when v(cmp_out)=threshold fall=1 from=125u to=245u > /dev/null
let offset_mv = (rise_fb - 1.2) * 1000
let hysteresis_mv = (rise_fb - fall_fb) * 1000
set rise_level = $&rise_fb
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"

* steps from 20 mV below the rising threshold
* Each step has a 1 ns edge at 1 us; the delay runs from its midpoint to
* cmp_out at vddl/2, and 999 is printed where cmp_out never rises.
foreach overdrive 1 2 5 10
  let start = $rise_level - 0.020
  let final = $rise_level + $overdrive * 1e-3
  alter @vfb[pwl] = [ 0 $&start 1u $&start 1.001u $&final 2u $&final ]
  tran 0.1n 1.3u 0 0.5n
  let delay_ns = 999
  meas tran step_high max v(cmp_out) from=1u to=1.3u > /dev/null
  if step_high > threshold
    meas tran crossing when v(cmp_out)=threshold rise=1 from=1u > /dev/null
    let delay_ns = (crossing - 1.0005u) * 1e9
  end
  echo "dly_{$overdrive}mv_ns = $&delay_ns"
end

* supply current while inactive
* active falls at 0.5 us and the mean runs over the fifth microsecond after
* it, as in the idle bench. Both supplies count, so the load's leakage is in.
let vddl_level = 2 * threshold
alter @vactive[pwl] = [ 0 $&vddl_level 0.5u $&vddl_level 0.501u 0 ]
tran 5n 5.5u 0 20n
meas tran vdd_off avg i(vvdd) from=4.5u to=5.5u > /dev/null
meas tran vddl_off avg i(vvddl) from=4.5u to=5.5u > /dev/null
let idd_inactive_na = -(vdd_off + vddl_off) * 1e9
echo "idd_inactive_na = $&idd_inactive_na"
.endc

.end
