* demand_boost model fit: divider load on the output
* ------------------------------------------------------------------------------
* divider_fit.sp  divider resistance and capacitance
* ------------------------------------------------------------------------------

* supplies through 1 Ohm
vvdd      vdd_source     0          {vdd}
rvdd      vdd_source     vdd        1
vvddl     vddl_source    0          {vddl}
rvddl     vddl_source    vddl       1

* discharge low, active high
vdis      dis_source     0          0
rdis      dis_source     discharge  50
vref      vref_source    0          1.2
rref      vref_source    vref       10k
vactive   active_source  0          {vddl}
ractive   active_source  active     50

* blocks and the top level's wire loads
xdiv      vdd vddl 0 vout fb discharge                   divider
xcmp      vdd vddl 0 vref fb active cmp_out              comparator
cw_vout   vout       0   30f
cw_fb     fb         0   5f
cw_cmp    cmp_out    0   15f

* output through 1 Ohm, a 100 mV step at 100 ns
vout      out_source     0          pwl(0 8.9  100n 8.9  101n 9.0)
rout      out_source     vout       1

.option klu
.save v(vout) i(vout) v(discharge)

.control
* divider current before the step, and the charge of the step
* The step's charge over 20 ns, less the resistive part, is the capacitance
* that the output sees.
tran 0.02n 200n 0 0.02n
meas tran idc  avg i(vout) from=50n to=100n
meas tran qstep integ i(vout) from=99n to=121n
let rdiv_ohm = -8.9/idc
let cdiv_f = (-qstep + idc*22n)/0.1
echo "rdiv_ohm = $&rdiv_ohm"
echo "cdiv_f = $&cdiv_f"
.endc

.end
