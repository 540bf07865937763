* demand_boost top bench: enable, regulation and power-down in 20 us
* ------------------------------------------------------------------------------
* top.sp  whole macro through enable, regulation and disable
* ------------------------------------------------------------------------------
.include ../spice/demand_boost.spice
.include ../build/logic/sequencer.spice

* supplies through 1 Ohm
vvdd    vdd_source   0          {vdd}
rvdd    vdd_source   vdd        1
vvddl   vddl_source  0          {vddl}
rvddl   vddl_source  vddl       1

* 20 MHz clock and enable, 1 ns edges through 50 Ohm
vclk    clk_source   0          pulse(0 {vddl} 0 1n 1n 24n 50n)
rclk    clk_source   clk        50
* en_delay moves the trip to either clock phase (design runs with --at)
.param en_delay=0
ven     en_source    0          pwl(0 0  {0.1u+en_delay} 0  {0.101u+en_delay} {vddl}  {15.1u+en_delay} {vddl}  {15.101u+en_delay} 0)
ren     en_source    en         50

* reference through 10 kOhm
* vref_level moves the trip by a few mV to reach the other clock phase
.param vref_level=1.2
vref    vref_source  0          {vref_level}
rref    vref_source  vref       10k

* macro
xdut    vdd vddl 0 clk en vref vout ready   demand_boost

* load
.include load.inc

* drain current of the upper discharge device
* The divider's series resistor holds no ammeter, so a copy of it (the size of
* Xdis_limit in spice/divider.tcl) is held at its voltage and its current read;
* the figure then follows the resistor corner and temperature.
edis_copy   dis_copy_top     0                vout  xdut.xdiv.dis_drain  1
xdis_copy   dis_copy_top     dis_copy_bottom  0     sky130_fd_pr__res_high_po  w=1.41  l=42.2
vdis_copy   dis_copy_bottom  0                0

* KLU and a 0.25 ns step limit: the same vout within 0.1 mV of a 0.1 ns limit
* at 2 us, tt, in less than half the CPU time
.option klu
.tran 0.25n 20u 0 0.25n
.save v(vout) v(en) v(ready) v(vdd_source) v(vddl_source) i(vvdd) i(vvddl) v(vdd) i(vsink)
* nodes for the device stress check
.save v(xdut.pha) v(xdut.phb) v(xdut.off_h) v(xdut.fb) v(xdut.discharge)
.save v(xdut.xcore.input) v(xdut.xcore.a1) v(xdut.xcore.a2) v(xdut.xcore.a3) v(xdut.xcore.a4)
.save v(xdut.xcore.b1) v(xdut.xcore.b2) v(xdut.xcore.b3) v(xdut.xcore.b4)
.save v(xdut.xcore.mid2a) v(xdut.xcore.mid3a) v(xdut.xcore.mid4a)
.save v(xdut.xcore.mid2b) v(xdut.xcore.mid3b) v(xdut.xcore.mid4b)
.save v(xdut.xcore.gate2a) v(xdut.xcore.gate3a) v(xdut.xcore.gate4a)
.save v(xdut.xcore.gate2b) v(xdut.xcore.gate3b) v(xdut.xcore.gate4b)
.save v(xdut.xdiv.dis_drain) v(xdut.xdiv.dis_mid) v(xdut.xdiv.discharge_h) i(vdis_copy)
.save v(xdut.xdiv.string_039) v(xdut.xdiv.string_064) v(xdut.xdiv.string_088)

.control
set wr_singlescale
set wr_vecnames
run
let pwr = -(v(vdd_source) * i(vvdd) + v(vddl_source) * i(vvddl))
wrdata top.dat v(en) v(ready) v(vout) pwr i(vsink)
let dis_id = i(vdis_copy)
let dis_vds = v(xdut.xdiv.dis_drain) - v(xdut.xdiv.dis_mid)
wrdata discharge.dat v(en) dis_id dis_vds

* device stress, largest magnitude over the run: CLASS LABEL VOLTS
* Classes are rated in scripts/post_top.tcl: MIM 5 V, 5 V MOS gate 5.5 V,
* drain 10.5 V, wells to substrate 10.5 V.
define peak(plus, minus) vecmax(abs(plus - minus))
let zero = 0 * v(vout)

* wells to substrate
let stress = peak(v(xdut.xcore.input), zero)
echo "well well_input $&stress" >> stress.txt
let stress = peak(v(xdut.xcore.a1), zero)
echo "well well_a1 $&stress" >> stress.txt
let stress = peak(v(xdut.xcore.a2), zero)
echo "well well_a2 $&stress" >> stress.txt
let stress = peak(v(xdut.xcore.a3), zero)
echo "well well_a3 $&stress" >> stress.txt
let stress = peak(v(xdut.xcore.a4), zero)
echo "well well_a4 $&stress" >> stress.txt
let stress = peak(v(xdut.xcore.b1), zero)
echo "well well_b1 $&stress" >> stress.txt
let stress = peak(v(xdut.xcore.b2), zero)
echo "well well_b2 $&stress" >> stress.txt
let stress = peak(v(xdut.xcore.b3), zero)
echo "well well_b3 $&stress" >> stress.txt
let stress = peak(v(xdut.xcore.b4), zero)
echo "well well_b4 $&stress" >> stress.txt
let stress = peak(v(vdd), zero)
echo "well well_vdd $&stress" >> stress.txt

* couplers
let stress = peak(v(xdut.xcore.a1), v(xdut.pha))
echo "mim couple1a $&stress" >> stress.txt
let stress = peak(v(xdut.xcore.b1), v(xdut.phb))
echo "mim couple1b $&stress" >> stress.txt
let stress = peak(v(xdut.xcore.a2), v(xdut.xcore.mid2a))
echo "mim couple2a_top $&stress" >> stress.txt
let stress = peak(v(xdut.xcore.mid2a), v(xdut.phb))
echo "mim couple2a_bot $&stress" >> stress.txt
let stress = peak(v(xdut.xcore.b2), v(xdut.xcore.mid2b))
echo "mim couple2b_top $&stress" >> stress.txt
let stress = peak(v(xdut.xcore.mid2b), v(xdut.pha))
echo "mim couple2b_bot $&stress" >> stress.txt
let stress = peak(v(xdut.xcore.a3), v(xdut.xcore.mid3a))
echo "mim couple3a_top $&stress" >> stress.txt
let stress = peak(v(xdut.xcore.mid3a), v(xdut.pha))
echo "mim couple3a_bot $&stress" >> stress.txt
let stress = peak(v(xdut.xcore.b3), v(xdut.xcore.mid3b))
echo "mim couple3b_top $&stress" >> stress.txt
let stress = peak(v(xdut.xcore.mid3b), v(xdut.phb))
echo "mim couple3b_bot $&stress" >> stress.txt
let stress = peak(v(xdut.xcore.a4), v(xdut.xcore.mid4a))
echo "mim couple4a_top $&stress" >> stress.txt
let stress = peak(v(xdut.xcore.mid4a), v(xdut.phb))
echo "mim couple4a_bot $&stress" >> stress.txt
let stress = peak(v(xdut.xcore.b4), v(xdut.xcore.mid4b))
echo "mim couple4b_top $&stress" >> stress.txt
let stress = peak(v(xdut.xcore.mid4b), v(xdut.pha))
echo "mim couple4b_bot $&stress" >> stress.txt

* stage 1 pair and header
let stress = peak(v(xdut.xcore.a1), v(xdut.xcore.input))
echo "drain pass1a $&stress" >> stress.txt
let stress = peak(v(xdut.xcore.b1), v(xdut.xcore.input))
echo "gate pass1a $&stress" >> stress.txt
let stress = peak(v(xdut.xcore.b1), v(xdut.xcore.input))
echo "drain pass1b $&stress" >> stress.txt
let stress = peak(v(xdut.xcore.a1), v(xdut.xcore.input))
echo "gate pass1b $&stress" >> stress.txt
let stress = peak(v(xdut.off_h), v(vdd))
echo "gate header $&stress" >> stress.txt
let stress = peak(v(xdut.xcore.input), v(vdd))
echo "drain header $&stress" >> stress.txt

* stages 2 to 4: stage k of branch a runs a(k-1) to a(k) and lifts from b(k)
let stress = peak(v(xdut.xcore.a2), v(xdut.xcore.a1))
echo "drain pass2a $&stress" >> stress.txt
let stress = peak(v(xdut.xcore.gate2a), v(xdut.xcore.a1))
echo "gate pass2a $&stress" >> stress.txt
let stress = peak(v(xdut.xcore.gate2a), v(xdut.xcore.a2))
echo "gate pass2a_drain $&stress" >> stress.txt
let stress = peak(v(xdut.xcore.gate2a), v(xdut.xcore.a1))
echo "drain pull2a $&stress" >> stress.txt
let stress = peak(v(xdut.xcore.a2), v(xdut.xcore.a1))
echo "gate pull2a $&stress" >> stress.txt
let stress = peak(v(xdut.xcore.a2), v(xdut.xcore.b2))
echo "gate lift2a $&stress" >> stress.txt
let stress = peak(v(xdut.xcore.gate2a), v(xdut.xcore.b2))
echo "drain lift2a $&stress" >> stress.txt
let stress = peak(v(xdut.xcore.gate2a), v(xdut.xcore.b2))
echo "mim boot2a $&stress" >> stress.txt
let stress = peak(v(xdut.xcore.b2), v(xdut.xcore.b1))
echo "drain pass2b $&stress" >> stress.txt
let stress = peak(v(xdut.xcore.gate2b), v(xdut.xcore.b1))
echo "gate pass2b $&stress" >> stress.txt
let stress = peak(v(xdut.xcore.gate2b), v(xdut.xcore.b2))
echo "gate pass2b_drain $&stress" >> stress.txt
let stress = peak(v(xdut.xcore.gate2b), v(xdut.xcore.b1))
echo "drain pull2b $&stress" >> stress.txt
let stress = peak(v(xdut.xcore.b2), v(xdut.xcore.b1))
echo "gate pull2b $&stress" >> stress.txt
let stress = peak(v(xdut.xcore.b2), v(xdut.xcore.a2))
echo "gate lift2b $&stress" >> stress.txt
let stress = peak(v(xdut.xcore.gate2b), v(xdut.xcore.a2))
echo "drain lift2b $&stress" >> stress.txt
let stress = peak(v(xdut.xcore.gate2b), v(xdut.xcore.a2))
echo "mim boot2b $&stress" >> stress.txt
let stress = peak(v(xdut.xcore.a3), v(xdut.xcore.a2))
echo "drain pass3a $&stress" >> stress.txt
let stress = peak(v(xdut.xcore.gate3a), v(xdut.xcore.a2))
echo "gate pass3a $&stress" >> stress.txt
let stress = peak(v(xdut.xcore.gate3a), v(xdut.xcore.a3))
echo "gate pass3a_drain $&stress" >> stress.txt
let stress = peak(v(xdut.xcore.gate3a), v(xdut.xcore.a2))
echo "drain pull3a $&stress" >> stress.txt
let stress = peak(v(xdut.xcore.a3), v(xdut.xcore.a2))
echo "gate pull3a $&stress" >> stress.txt
let stress = peak(v(xdut.xcore.a3), v(xdut.xcore.b3))
echo "gate lift3a $&stress" >> stress.txt
let stress = peak(v(xdut.xcore.gate3a), v(xdut.xcore.b3))
echo "drain lift3a $&stress" >> stress.txt
let stress = peak(v(xdut.xcore.gate3a), v(xdut.xcore.b3))
echo "mim boot3a $&stress" >> stress.txt
let stress = peak(v(xdut.xcore.b3), v(xdut.xcore.b2))
echo "drain pass3b $&stress" >> stress.txt
let stress = peak(v(xdut.xcore.gate3b), v(xdut.xcore.b2))
echo "gate pass3b $&stress" >> stress.txt
let stress = peak(v(xdut.xcore.gate3b), v(xdut.xcore.b3))
echo "gate pass3b_drain $&stress" >> stress.txt
let stress = peak(v(xdut.xcore.gate3b), v(xdut.xcore.b2))
echo "drain pull3b $&stress" >> stress.txt
let stress = peak(v(xdut.xcore.b3), v(xdut.xcore.b2))
echo "gate pull3b $&stress" >> stress.txt
let stress = peak(v(xdut.xcore.b3), v(xdut.xcore.a3))
echo "gate lift3b $&stress" >> stress.txt
let stress = peak(v(xdut.xcore.gate3b), v(xdut.xcore.a3))
echo "drain lift3b $&stress" >> stress.txt
let stress = peak(v(xdut.xcore.gate3b), v(xdut.xcore.a3))
echo "mim boot3b $&stress" >> stress.txt
let stress = peak(v(xdut.xcore.a4), v(xdut.xcore.a3))
echo "drain pass4a $&stress" >> stress.txt
let stress = peak(v(xdut.xcore.gate4a), v(xdut.xcore.a3))
echo "gate pass4a $&stress" >> stress.txt
let stress = peak(v(xdut.xcore.gate4a), v(xdut.xcore.a4))
echo "gate pass4a_drain $&stress" >> stress.txt
let stress = peak(v(xdut.xcore.gate4a), v(xdut.xcore.a3))
echo "drain pull4a $&stress" >> stress.txt
let stress = peak(v(xdut.xcore.a4), v(xdut.xcore.a3))
echo "gate pull4a $&stress" >> stress.txt
let stress = peak(v(xdut.xcore.a4), v(xdut.xcore.b4))
echo "gate lift4a $&stress" >> stress.txt
let stress = peak(v(xdut.xcore.gate4a), v(xdut.xcore.b4))
echo "drain lift4a $&stress" >> stress.txt
let stress = peak(v(xdut.xcore.gate4a), v(xdut.xcore.b4))
echo "mim boot4a $&stress" >> stress.txt
let stress = peak(v(xdut.xcore.b4), v(xdut.xcore.b3))
echo "drain pass4b $&stress" >> stress.txt
let stress = peak(v(xdut.xcore.gate4b), v(xdut.xcore.b3))
echo "gate pass4b $&stress" >> stress.txt
let stress = peak(v(xdut.xcore.gate4b), v(xdut.xcore.b4))
echo "gate pass4b_drain $&stress" >> stress.txt
let stress = peak(v(xdut.xcore.gate4b), v(xdut.xcore.b3))
echo "drain pull4b $&stress" >> stress.txt
let stress = peak(v(xdut.xcore.b4), v(xdut.xcore.b3))
echo "gate pull4b $&stress" >> stress.txt
let stress = peak(v(xdut.xcore.b4), v(xdut.xcore.a4))
echo "gate lift4b $&stress" >> stress.txt
let stress = peak(v(xdut.xcore.gate4b), v(xdut.xcore.a4))
echo "drain lift4b $&stress" >> stress.txt
let stress = peak(v(xdut.xcore.gate4b), v(xdut.xcore.a4))
echo "mim boot4b $&stress" >> stress.txt

* start-up clamps and output switches
let stress = peak(v(xdut.xcore.a2), v(xdut.xcore.input))
echo "drain clamp2a $&stress" >> stress.txt
let stress = peak(v(xdut.xcore.a3), v(xdut.xcore.a1))
echo "drain clamp3a $&stress" >> stress.txt
let stress = peak(v(xdut.xcore.a4), v(xdut.xcore.a2))
echo "drain clamp4a $&stress" >> stress.txt
let stress = peak(v(xdut.xcore.a4), v(vout))
echo "drain output_a $&stress" >> stress.txt
let stress = peak(v(xdut.xcore.b2), v(xdut.xcore.input))
echo "drain clamp2b $&stress" >> stress.txt
let stress = peak(v(xdut.xcore.b3), v(xdut.xcore.b1))
echo "drain clamp3b $&stress" >> stress.txt
let stress = peak(v(xdut.xcore.b4), v(xdut.xcore.b2))
echo "drain clamp4b $&stress" >> stress.txt
let stress = peak(v(xdut.xcore.b4), v(vout))
echo "drain output_b $&stress" >> stress.txt

* divider compensation and discharge stack
let stress = peak(v(xdut.xdiv.string_039), v(xdut.fb))
echo "mim divider_comp1 $&stress" >> stress.txt
let stress = peak(v(xdut.xdiv.string_064), v(xdut.xdiv.string_039))
echo "mim divider_comp2 $&stress" >> stress.txt
let stress = peak(v(xdut.xdiv.string_088), v(xdut.xdiv.string_064))
echo "mim divider_comp3 $&stress" >> stress.txt
let stress = peak(v(vout), v(xdut.xdiv.string_088))
echo "mim divider_comp4 $&stress" >> stress.txt
let stress = peak(v(xdut.fb), zero)
echo "mim divider_comp_fb $&stress" >> stress.txt
let stress = peak(v(xdut.xdiv.dis_drain), v(xdut.xdiv.dis_mid))
echo "drain discharge_top $&stress" >> stress.txt
let stress = peak(v(vdd), v(xdut.xdiv.dis_mid))
echo "gate discharge_top $&stress" >> stress.txt
let stress = peak(v(xdut.xdiv.dis_mid), zero)
echo "drain discharge_bottom $&stress" >> stress.txt
let stress = peak(v(xdut.xdiv.discharge_h), zero)
echo "gate discharge_bottom $&stress" >> stress.txt
.endc

* junction forward bias over the whole run
.include junctions.inc
.end
