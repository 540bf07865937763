* demand_boost toggle bench: en dropped during start-up, regulation and discharge
* ------------------------------------------------------------------------------
* toggle.sp  core junctions and ready through enable toggles
* ------------------------------------------------------------------------------
.include ../../spice/demand_boost.spice
.include ../../build/logic/sequencer.spice

* supplies through 1 Ohm
vvdd    vdd_source   0          {vdd}
rvdd    vdd_source   vdd        1
vvddl   vddl_source  0          {vddl}
rvddl   vddl_source  vddl       1

* 20 MHz clock, 1 ns edges through 50 Ohm
vclk    clk_source   0          pulse(0 {vddl} 0 1n 1n 24n 50n)
rclk    clk_source   clk        50

* enable
* High at 0.1 us; low for 150 ns in the ramp (1.6 us) and in regulation
* (9.0 us); low at 13.0 us and high again 300 ns into the discharge; low for
* good at 19.5 us. The level is read from 17.0 to 19.5 us.
ven     en_source    0          pwl(0 0  0.1u 0  0.101u {vddl}
+                                   1.6u {vddl}  1.601u 0  1.75u 0  1.751u {vddl}
+                                   9.0u {vddl}  9.001u 0  9.15u 0  9.151u {vddl}
+                                   13.0u {vddl}  13.001u 0  13.3u 0  13.301u {vddl}
+                                   19.5u {vddl}  19.501u 0)
ren     en_source    en         50

* reference through 10 kOhm
vref    vref_source  0          1.2
rref    vref_source  vref       10k

* macro
xdut    vdd vddl 0 clk en vref vout ready   demand_boost

* load
.include ../load.inc

* as the top bench: KLU and a 0.25 ns step limit
.option klu
.tran 0.25n 21u 0 0.25n
.save v(vout) v(en) v(ready) v(vdd)
.save v(xdut.pha) v(xdut.phb) v(xdut.off_h)
.save v(xdut.xcore.input) v(xdut.xcore.a1) v(xdut.xcore.a2) v(xdut.xcore.a3) v(xdut.xcore.a4)
.save v(xdut.xcore.b1) v(xdut.xcore.b2) v(xdut.xcore.b3) v(xdut.xcore.b4)
.save v(xdut.xcore.mid2a) v(xdut.xcore.mid3a) v(xdut.xcore.mid4a)
.save v(xdut.xcore.mid2b) v(xdut.xcore.mid3b) v(xdut.xcore.mid4b)
.save v(xdut.xcore.gate2a) v(xdut.xcore.gate3a) v(xdut.xcore.gate4a)
.save v(xdut.xcore.gate2b) v(xdut.xcore.gate3b) v(xdut.xcore.gate4b)

.control
set wr_singlescale
set wr_vecnames
run
wrdata toggle.dat v(en) v(ready) v(vout)
.endc

* junction forward bias over the whole run
.include ../junctions.inc
.end
