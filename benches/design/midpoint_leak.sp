midpoint_leak: drift of the stage-4 and stage-2 series-MIM midpoints
* ------------------------------------------------------------------------------
* midpoint_leak.sp  series-MIM midpoint drift from its tap leakage
* ------------------------------------------------------------------------------

* levels
.param stage4_level = 11.0
.param stage2_level = 6.0
.param phase_level  = {vdd / 2}

* stage-4 top MIM peak in the top bench, offset carried over, rating
.csparam top_peak     = 4.02
.csparam carried_over = 0.5
.csparam mim_rating   = 5.0

* held nodes through 1 kOhm, up from 0 V in 100 ns
* The midpoints start where their MIMs divide the ramps, as when the pump
* starts; the held nodes do not move after, so the drift is the tap's alone.
Vstage4      stage4_source  0  pwl(0 0  100n {stage4_level})
Rstage4      stage4_source  stage4     1k
Vstage2      stage2_source  0  pwl(0 0  100n {stage2_level})
Rstage2      stage2_source  stage2     1k
Vphase       phase_source   0  pwl(0 0  100n {phase_level})
Rphase       phase_source   phase      1k

* stage-4 midpoint, as in spice/pump_core.spice
Xtop4_1      stage4  mid4   sky130_fd_pr__cap_mim_m3_1      w=27.3  l=27.3
Xtop4_2      stage4  mid4   sky130_fd_pr__cap_mim_m3_1      w=27.3  l=27.3
Xbottom4_1   mid4    phase  sky130_fd_pr__cap_mim_m3_1      w=27.3  l=27.3
Xbottom4_2   mid4    phase  sky130_fd_pr__cap_mim_m3_1      w=27.3  l=27.3
Xtap4        tap4    mid4   sky130_fd_pr__diode_pw2nd_11v0  area=1  perim=4
Vtap4        tap4    0      0

* stage-2 midpoint
Xtop2_1      stage2  mid2   sky130_fd_pr__cap_mim_m3_1      w=27.3  l=27.3
Xtop2_2      stage2  mid2   sky130_fd_pr__cap_mim_m3_1      w=27.3  l=27.3
Xbottom2_1   mid2    phase  sky130_fd_pr__cap_mim_m3_1      w=27.3  l=27.3
Xbottom2_2   mid2    phase  sky130_fd_pr__cap_mim_m3_1      w=27.3  l=27.3
Xtap2        tap2    mid2   sky130_fd_pr__diode_pw2nd_11v0  area=1  perim=4
Vtap2        tap2    0      0

* ngspice puts gmin across every junction, 1 pS by default, which at 5 V is as
* much as the tap's own leakage: keep it far below, and the tolerances with it.
.option gmin=1e-18 abstol=1e-18 reltol=1e-7
.save v(mid4) v(mid2) v(stage4) v(stage2) v(phase) i(Vtap4) i(Vtap2)
.tran 10n 10m 0 10u

.control
run

* drift from 10 us to 10 ms, and the tap current over the same time
meas tran mid4_start find v(mid4) at=10u > /dev/null
meas tran mid4_end   find v(mid4) at=10m > /dev/null
meas tran mid2_start find v(mid2) at=10u > /dev/null
meas tran mid2_end   find v(mid2) at=10m > /dev/null
meas tran tap4       avg  i(Vtap4) from=10u to=10m > /dev/null
meas tran tap2       avg  i(Vtap2) from=10u to=10m > /dev/null
let mid4_v = mid4_start
let mid2_v = mid2_start
let drift4_v_per_s = (mid4_end - mid4_start) / 9.99m
let drift2_v_per_s = (mid2_end - mid2_start) / 9.99m
let tap4_pa = tap4 * 1e12
let tap2_pa = tap2 * 1e12

* longest continuous enable before the stage-4 top MIM passes its rating,
* starting from the offset that bursts carry over
let margin = mim_rating - top_peak - carried_over
let enable_s = margin / abs(drift4_v_per_s)

echo "mid4_v = $&mid4_v"
echo "mid2_v = $&mid2_v"
echo "tap4_pa = $&tap4_pa"
echo "tap2_pa = $&tap2_pa"
echo "drift4_v_per_s = $&drift4_v_per_s"
echo "drift2_v_per_s = $&drift2_v_per_s"
echo "enable_s = $&enable_s"
.endc

.end
