* demand_boost model fit: comparator thresholds and delays referred to vout
* ------------------------------------------------------------------------------
* comparator_fit.sp  trip levels, delays at the pump's slopes, bias current
* ------------------------------------------------------------------------------

* supplies through 1 Ohm
vvdd      vdd_source     0          {vdd}
rvdd      vdd_source     vdd        1
vvddl     vddl_source    0          {vddl}
rvddl     vddl_source    vddl       1

* active high, discharge low, 50 Ohm
vactive   active_source  0          {vddl}
ractive   active_source  active     50
vdis      dis_source     0          0
rdis      dis_source     discharge  50
vref      vref_source    0          1.2
rref      vref_source    vref       10k

* blocks and the top level's wire loads
xdiv      vdd vddl 0 vout fb discharge                   divider
xcmp      vdd vddl 0 vref fb active cmp_out              comparator
cw_vout   vout       0   30f
cw_fb     fb         0   5f
cw_cmp    cmp_out    0   15f

* next stage of cmp_out, one standard-cell input
xload_p   load_out  cmp_out  vddl  vddl  sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xload_n   load_out  cmp_out  0     0     sky130_fd_pr__nfet_01v8  w=0.65 l=0.15  ad=0.19  as=0.19  pd=1.88  ps=1.88

* output through 1 kOhm
* The first run ramps 8.7 to 9.3 V and back at 20 mV/us; the control section
* then rewrites the source as ramps at the pump's slopes in regulation
* (slope_up and slope_down in V/s, given with the run).
vout      out_source     0          pwl(0 8.7  1u 8.7  31u 9.3  61u 8.7)
rout      out_source     vout       1k

.csparam threshold = {vddl/2}
.csparam rise_slope = {slope_up}
.csparam fall_slope = {slope_down}
.option klu
.save v(vout) v(cmp_out) i(vvdd) i(vvddl)

.control
* thresholds and bias current
tran 10n 61u 0 50n
meas tran v_rise find v(vout) when v(cmp_out)=threshold rise=1
meas tran v_fall find v(vout) when v(cmp_out)=threshold fall=1
meas tran i_vdd  avg i(vvdd)  from=2u to=10u
meas tran i_vddl avg i(vvddl) from=2u to=10u
let iq_vdd_a  = -i_vdd
let iq_vddl_a = -i_vddl
echo "vtrip_rise_v = $&v_rise"
echo "vtrip_fall_v = $&v_fall"
echo "iq_vdd_a = $&iq_vdd_a"
echo "iq_vddl_a = $&iq_vddl_a"
set rise_level = $&v_rise
set fall_level = $&v_fall
destroy all

* delay on the way up, from 100 mV below the rising level
let start = $rise_level - 0.1
let ramp_end = 1u + 0.3/rise_slope
let final = start + 0.3
alter @vout[pwl] = [ 0 $&start 1u $&start $&ramp_end $&final ]
let stop_time = ramp_end + 200n
tran 0.05n $&stop_time 0 0.05n
meas tran t_level when v(vout)=$rise_level rise=1
meas tran t_out   when v(cmp_out)=threshold rise=1
let tcmp_rise_s = t_out - t_level
echo "tcmp_rise_s = $&tcmp_rise_s"
destroy all

* delay on the way down, from 100 mV above the rising level
let start = $rise_level + 0.1
let final = $fall_level - 0.2
let ramp_end = 2u + (start - final)/fall_slope
alter @vout[pwl] = [ 0 $&start 2u $&start $&ramp_end $&final ]
let stop_time = ramp_end + 200n
tran 0.2n $&stop_time 0 0.2n
meas tran t_level when v(vout)=$fall_level fall=1
meas tran t_out   when v(cmp_out)=threshold fall=1
let tcmp_fall_s = t_out - t_level
echo "tcmp_fall_s = $&tcmp_fall_s"
.endc

.end
