* demand_boost divider: ratio, plate voltages and discharge from 9.4 V
* ------------------------------------------------------------------------------
* divider.sp  divider ratio, MIM voltages and discharge time
* ------------------------------------------------------------------------------

* supplies through 1 Ohm
vvdd     vdd_source   0          {vdd}
rvdd     vdd_source   vdd        1
vvddl    vddl_source  0          {vddl}
rvddl    vddl_source  vddl       1

* discharge rises at 200 ns, 1 ns edge through 50 Ohm
vdis     discharge_source  0    pwl(0 0  200n 0  201n {vddl})
rdis     discharge_source  discharge  50

xdiv     vdd vddl 0 vout fb discharge   divider

* load: 50 pF and an estimate of 10 pF for the pump's own nodes
vsense   vout         load_top   0
cload    load_top     0          60p

* comparator gate and fb route
cgate    fb           0          80f

.ic v(vout)=9.4
.save v(vout) v(fb) v(discharge) i(vsense) v(xdiv.dis_drain) v(xdiv.dis_mid) v(xdiv.string_039) v(xdiv.string_064) v(xdiv.string_088)
.tran 1n 3u

.control
run

* ratio before the discharge
meas tran fb_start find v(fb) at=100n > /dev/null
meas tran out_start find v(vout) at=100n > /dev/null
let trip_ideal_v = 1.2 * out_start / fb_start

* highest voltage on a compensation MIM and on each switch device
let segment_1 = v(xdiv.string_039) - v(fb)
let segment_2 = v(xdiv.string_064) - v(xdiv.string_039)
let segment_3 = v(xdiv.string_088) - v(xdiv.string_064)
let segment_4 = v(vout) - v(xdiv.string_088)
let mim_max_v = max(max(vecmax(segment_1), vecmax(segment_2)), max(vecmax(segment_3), vecmax(segment_4)))
let fb_mim_max_v = vecmax(v(fb))
let top_vds = v(xdiv.dis_drain) - v(xdiv.dis_mid)
let stack_top_max_v = vecmax(top_vds)
let stack_bottom_max_v = vecmax(v(xdiv.dis_mid))

* discharge
* 999 is printed where vout stays above 3.6 V.
let tdis_us = 999
meas tran out_low min v(vout) > /dev/null
if out_low < 3.6
  meas tran cross_time when v(vout)=3.6 fall=1 > /dev/null
  let tdis_us = (cross_time - 200.5n) * 1e6
end
let idis_ma = -vecmin(i(vsense)) * 1e3
meas tran out_end find v(vout) at=3u > /dev/null
let vout_end_mv = out_end * 1e3

echo "trip_ideal_v = $&trip_ideal_v"
echo "mim_max_v = $&mim_max_v"
echo "fb_mim_max_v = $&fb_mim_max_v"
echo "stack_top_max_v = $&stack_top_max_v"
echo "stack_bottom_max_v = $&stack_bottom_max_v"
echo "idis_ma = $&idis_ma"
echo "tdis_us = $&tdis_us"
echo "vout_end_mv = $&vout_end_mv"
.endc

.end
