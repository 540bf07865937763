driver: clock driver into the pump core
* ------------------------------------------------------------------------------
* driver.sp  clock driver timing, charge and leakage
* ------------------------------------------------------------------------------
.include ../sink.inc

* supplies
Vvddl    vddl_source   0  {vddl}
Rvddl    vddl_source   vddl      1
Vvdd     vdd_source    0  {vdd}
Rvdd     vdd_source    vdd       1
Vpump    pump_source   0  {vdd}
Rpump    pump_source   vdd_pump  1

* pump clock, 20 MHz, 18 cycles from 100 ns, then held low
Vclk     clk_source    0  pulse(0 {vddl} 100n 1n 1n 24n 50n 18)
Rclk     clk_source    pump_clk  50

* active from 40 ns to 1000 ns
Vactive  active_source 0  pwl(0 0  40n 0  41n {vddl}  1000n {vddl}  1001n 0)
Ractive  active_source active    50

* run
* Rises with the clock at 100 ns and 650 ns, 1 ns early at 449 ns and 1 ns
* late at 551 ns. Falls in the middle of a phase a half at 412.5 ns and of a
* phase b half at 487.5 ns, and with the clock at 600 ns and 900 ns.
Vrun     run_source    0  pwl(0 0  100n 0  101n {vddl}  412.5n {vddl}  413.5n 0  449n 0  450n {vddl}
+                               487.5n {vddl}  488.5n 0  551n 0  552n {vddl}  600n {vddl}  601n 0
+                               650n 0  651n {vddl}  900n {vddl}  901n 0)
Rrun     run_source    run       50

Xdut     vddl vdd 0 pump_clk run active pha phb off_h  clock_driver

* phase buses and header route, as at the top level
Cwire_pha    pha     0  10f
Cwire_phb    phb     0  10f
Cwire_off_h  off_h   0  15f

* pump and its output load
* A kit diode to 9.4 V keeps vout at or below 10 V at every corner.
Xpump    vdd_pump 0 pha phb off_h vout  pump_core
Cout     vout          0  50p
Xsink    vout          0  sink  current=5u
Vclamp   clamp_source  0  9.4
Rclamp   clamp_source  clamp     1
Xclamp   vout clamp  sky130_fd_pr__diode_pw2nd_11v0  area=100  perim=40

* thresholds
.csparam vlow      = {0.1*vdd}
.csparam vhigh     = {0.9*vdd}
.csparam vmid      = {0.5*vdd}
.csparam vdd_level = {vdd}
.csparam vddl_level = {vddl}

.save pump_clk run active pha phb off_h vout vdd i(Vvdd) i(Vvddl) i(Vpump)
* The 0.1 ns step limit avoids a timestep failure at ss_cold with the pump.
.tran 0.02n 1600n 0 0.1n

.control
run

* phases for the post script
set wr_singlescale
set wr_vecnames
wrdata driver.dat v(pha) v(phb) v(vdd)

* non-overlap, pha falling to phb rising and back
let gap_ab = 1
let gap_ba = 1
foreach cycle_start 149.5e-9 199.5e-9 249.5e-9 299.5e-9 349.5e-9 699.5e-9 749.5e-9 799.5e-9
  let edge_fall = $cycle_start + 25e-9
  let edge_rise = $cycle_start + 50e-9
  let t1 = -1
  let t2 = -1
  let t3 = -1
  let t4 = -1
  meas tran t1 when v(pha)=vlow fall=1 from=$&edge_fall
  meas tran t2 when v(phb)=vlow rise=1 from=$&edge_fall
  meas tran t3 when v(phb)=vlow fall=1 from=$&edge_rise
  meas tran t4 when v(pha)=vlow rise=1 from=$&edge_rise
  if t1 < 0 or t2 < 0 or t3 < 0 or t4 < 0
    let gap_ab = -1
    let gap_ba = -1
  end
  if t2 - t1 < gap_ab
    let gap_ab = t2 - t1
  end
  if t4 - t3 < gap_ba
    let gap_ba = t4 - t3
  end
end
let nonoverlap_ab_ns = gap_ab*1e9
let nonoverlap_ba_ns = gap_ba*1e9
let nonoverlap_min_ns = nonoverlap_ab_ns
if nonoverlap_ba_ns < nonoverlap_min_ns
  let nonoverlap_min_ns = nonoverlap_ba_ns
end

* edges, 10 to 90 percent
let ta_rise = -1e-9
let ta_fall = -1e-9
let tb_rise = -1e-9
let tb_fall = -1e-9
meas tran ta_rise trig v(pha) val=vlow  rise=1 from=799.5n targ v(pha) val=vhigh rise=1 from=799.5n
meas tran ta_fall trig v(pha) val=vhigh fall=1 from=824.5n targ v(pha) val=vlow  fall=1 from=824.5n
meas tran tb_rise trig v(phb) val=vlow  rise=1 from=824.5n targ v(phb) val=vhigh rise=1 from=824.5n
meas tran tb_fall trig v(phb) val=vhigh fall=1 from=849.5n targ v(phb) val=vlow  fall=1 from=849.5n
let pha_rise_ns = ta_rise*1e9
let pha_fall_ns = ta_fall*1e9
let phb_rise_ns = tb_rise*1e9
let phb_fall_ns = tb_fall*1e9

* charge per cycle while running
meas tran q_vdd  integ i(Vvdd)  from=699.5n to=899.5n
meas tran q_vddl integ i(Vvddl) from=699.5n to=899.5n
meas tran q_pump integ i(Vpump) from=699.5n to=899.5n
let vdd_charge_pc   = -q_vdd/4*1e12
let vddl_charge_pc  = -q_vddl/4*1e12
let pump_charge_pc  = -q_pump/4*1e12
let idd_run_ma      = vdd_charge_pc*1e-12/50e-9*1e3
let pwr_10pct_mw    = 0.1*(vdd_charge_pc*vdd_level + vddl_charge_pc*vddl_level)*1e-12/50e-9*1e3
meas tran vout_max max v(vout) from=0 to=1000n
meas tran vout_end find v(vout) at=899n

* shortest pulse on either phase at half VDD, restarts and stops included
let pulse_min_ns = 1000
let restart_pulse_min_ns = 1000
let pulses = 0
foreach phase pha phb
  let n = 1
  let more = 1
  while more > 0
    let t_up = -1
    let t_down = -1
    meas tran t_up   when v($phase)=vmid rise=$&n from=90n to=1000n
    if t_up < 0
      let more = 0
    else
      meas tran t_down when v($phase)=vmid fall=1 from=$&t_up
      let width = (t_down - t_up)*1e9
      if t_down < 0
        let width = 0
      end
      if width < pulse_min_ns
        let pulse_min_ns = width
      end
      let restart = 0
      foreach run_rise 100e-9 449e-9 551e-9 650e-9
        if t_up > $run_rise and t_up < $run_rise + 10e-9
          let restart = 1
        end
      end
      if restart > 0 and width < restart_pulse_min_ns
        let restart_pulse_min_ns = width
      end
      let pulses = pulses + 1
      let n = n + 1
    end
  end
end

* header control
meas tran off_idle   find v(off_h) at=30n
meas tran off_active find v(off_h) at=500n

* disabled leakage
meas tran i_vdd_off  avg i(Vvdd)  from=1300n to=1600n
meas tran i_vddl_off avg i(Vvddl) from=1300n to=1600n
let leak_vdd_na  = -i_vdd_off*1e9
let leak_vddl_na = -i_vddl_off*1e9

* results
echo "nonoverlap_min_ns = $&nonoverlap_min_ns"
echo "nonoverlap_ab_ns = $&nonoverlap_ab_ns"
echo "nonoverlap_ba_ns = $&nonoverlap_ba_ns"
echo "pha_rise_ns = $&pha_rise_ns"
echo "pha_fall_ns = $&pha_fall_ns"
echo "phb_rise_ns = $&phb_rise_ns"
echo "phb_fall_ns = $&phb_fall_ns"
echo "vdd_charge_pc = $&vdd_charge_pc"
echo "vddl_charge_pc = $&vddl_charge_pc"
echo "idd_run_ma = $&idd_run_ma"
echo "pwr_10pct_mw = $&pwr_10pct_mw"
echo "pump_header_charge_pc = $&pump_charge_pc"
echo "vout_max_v = $&vout_max"
echo "vout_end_v = $&vout_end"
echo "pulse_min_ns = $&pulse_min_ns"
echo "restart_pulse_min_ns = $&restart_pulse_min_ns"
echo "pulses = $&pulses"
echo "off_h_idle_v = $&off_idle"
echo "off_h_active_v = $&off_active"
echo "leak_vdd_na = $&leak_vdd_na"
echo "leak_vddl_na = $&leak_vddl_na"
.endc

.end
