* demand_boost divider step: fb against vout after a 100 mV step
* ------------------------------------------------------------------------------
* divider_step.sp  divider error one half-cycle after an output step
* ------------------------------------------------------------------------------

* supplies through 1 Ohm
vvdd     vdd_source   0          {vdd}
rvdd     vdd_source   vdd        1
vvddl    vddl_source  0          {vddl}
rvddl    vddl_source  vddl       1

* discharge low through 50 Ohm
vdis     discharge_source  0    0
rdis     discharge_source  discharge  50

* output stepped from 8.97 V by 100 mV at 200 ns, 1 ns edge, through 1 kOhm
vout     out_source   0          pwl(0 8.97  200n 8.97  201n 9.07)
rout     out_source   vout       1k

xdiv     vdd vddl 0 vout fb discharge   divider

* comparator gate and fb route, as in the design bench
cgate    fb           0          80f

.save v(vout) v(fb)
.tran 0.1n 600n

.control
run

* error at fb against the ideal ratio, referred to vout
let ideal = 15 / 112
let error = (v(fb) - ideal * v(vout)) / ideal
meas tran error_step find error at=226n > /dev/null
meas tran error_tail find error at=600n > /dev/null
let fb_error_mv = error_step * 1e3
let tail_error_mv = error_tail * 1e3

echo "fb_error_mv = $&fb_error_mv"
echo "tail_error_mv = $&tail_error_mv"
.endc

.end
