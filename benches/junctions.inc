* ------------------------------------------------------------------------------
* junctions.inc  largest forward bias of each core junction
* ------------------------------------------------------------------------------
* Written by benches/junctions.tcl; edit that script, not this file.
.control

* lift drains to their n-wells
let bias = vecmax(v(xdut.xcore.gate2a) - v(xdut.xcore.b2))
echo "lift lift2a $&bias" >> junction.txt
let bias = vecmax(v(xdut.xcore.gate3a) - v(xdut.xcore.b3))
echo "lift lift3a $&bias" >> junction.txt
let bias = vecmax(v(xdut.xcore.gate4a) - v(xdut.xcore.b4))
echo "lift lift4a $&bias" >> junction.txt
let bias = vecmax(v(xdut.xcore.gate2b) - v(xdut.xcore.a2))
echo "lift lift2b $&bias" >> junction.txt
let bias = vecmax(v(xdut.xcore.gate3b) - v(xdut.xcore.a3))
echo "lift lift3b $&bias" >> junction.txt
let bias = vecmax(v(xdut.xcore.gate4b) - v(xdut.xcore.a4))
echo "lift lift4b $&bias" >> junction.txt

* header drain to its n-well
let bias = vecmax(v(xdut.xcore.input) - v(vdd))
echo "header header $&bias" >> junction.txt

* pull drains to their pockets
let bias = vecmax(v(xdut.xcore.a1) - v(xdut.xcore.gate2a))
echo "pull pull2a $&bias" >> junction.txt
let bias = vecmax(v(xdut.xcore.a2) - v(xdut.xcore.gate3a))
echo "pull pull3a $&bias" >> junction.txt
let bias = vecmax(v(xdut.xcore.a3) - v(xdut.xcore.gate4a))
echo "pull pull4a $&bias" >> junction.txt
let bias = vecmax(v(xdut.xcore.b1) - v(xdut.xcore.gate2b))
echo "pull pull2b $&bias" >> junction.txt
let bias = vecmax(v(xdut.xcore.b2) - v(xdut.xcore.gate3b))
echo "pull pull3b $&bias" >> junction.txt
let bias = vecmax(v(xdut.xcore.b3) - v(xdut.xcore.gate4b))
echo "pull pull4b $&bias" >> junction.txt

* clamp sources to their pockets
let bias = vecmax(v(xdut.xcore.input) - v(xdut.xcore.a2))
echo "clamp clamp2a $&bias" >> junction.txt
let bias = vecmax(v(xdut.xcore.a1) - v(xdut.xcore.a3))
echo "clamp clamp3a $&bias" >> junction.txt
let bias = vecmax(v(xdut.xcore.a2) - v(xdut.xcore.a4))
echo "clamp clamp4a $&bias" >> junction.txt
let bias = vecmax(v(xdut.xcore.input) - v(xdut.xcore.b2))
echo "clamp clamp2b $&bias" >> junction.txt
let bias = vecmax(v(xdut.xcore.b1) - v(xdut.xcore.b3))
echo "clamp clamp3b $&bias" >> junction.txt
let bias = vecmax(v(xdut.xcore.b2) - v(xdut.xcore.b4))
echo "clamp clamp4b $&bias" >> junction.txt

* pockets, n-wells and midpoint taps to the substrate
let bias = vecmax(-v(xdut.xcore.input))
echo "substrate well_input $&bias" >> junction.txt
let bias = vecmax(-v(xdut.xcore.a1))
echo "substrate well_a1 $&bias" >> junction.txt
let bias = vecmax(-v(xdut.xcore.a2))
echo "substrate well_a2 $&bias" >> junction.txt
let bias = vecmax(-v(xdut.xcore.a3))
echo "substrate well_a3 $&bias" >> junction.txt
let bias = vecmax(-v(xdut.xcore.a4))
echo "substrate well_a4 $&bias" >> junction.txt
let bias = vecmax(-v(xdut.xcore.b1))
echo "substrate well_b1 $&bias" >> junction.txt
let bias = vecmax(-v(xdut.xcore.b2))
echo "substrate well_b2 $&bias" >> junction.txt
let bias = vecmax(-v(xdut.xcore.b3))
echo "substrate well_b3 $&bias" >> junction.txt
let bias = vecmax(-v(xdut.xcore.b4))
echo "substrate well_b4 $&bias" >> junction.txt
let bias = vecmax(-v(xdut.xcore.mid2a))
echo "substrate well_mid2a $&bias" >> junction.txt
let bias = vecmax(-v(xdut.xcore.mid3a))
echo "substrate well_mid3a $&bias" >> junction.txt
let bias = vecmax(-v(xdut.xcore.mid4a))
echo "substrate well_mid4a $&bias" >> junction.txt
let bias = vecmax(-v(xdut.xcore.mid2b))
echo "substrate well_mid2b $&bias" >> junction.txt
let bias = vecmax(-v(xdut.xcore.mid3b))
echo "substrate well_mid3b $&bias" >> junction.txt
let bias = vecmax(-v(xdut.xcore.mid4b))
echo "substrate well_mid4b $&bias" >> junction.txt

* pass and output switch junctions, which conduct by design
let bias = vecmax(v(xdut.xcore.input) - v(xdut.xcore.a1))
echo "pass pass1a $&bias" >> junction.txt
let bias = vecmax(v(xdut.xcore.a1) - v(xdut.xcore.a2))
echo "pass pass2a $&bias" >> junction.txt
let bias = vecmax(v(xdut.xcore.a2) - v(xdut.xcore.a3))
echo "pass pass3a $&bias" >> junction.txt
let bias = vecmax(v(xdut.xcore.a3) - v(xdut.xcore.a4))
echo "pass pass4a $&bias" >> junction.txt
let bias = vecmax(v(xdut.xcore.a4) - v(vout))
echo "pass output_a $&bias" >> junction.txt
let bias = vecmax(v(xdut.xcore.input) - v(xdut.xcore.b1))
echo "pass pass1b $&bias" >> junction.txt
let bias = vecmax(v(xdut.xcore.b1) - v(xdut.xcore.b2))
echo "pass pass2b $&bias" >> junction.txt
let bias = vecmax(v(xdut.xcore.b2) - v(xdut.xcore.b3))
echo "pass pass3b $&bias" >> junction.txt
let bias = vecmax(v(xdut.xcore.b3) - v(xdut.xcore.b4))
echo "pass pass4b $&bias" >> junction.txt
let bias = vecmax(v(xdut.xcore.b4) - v(vout))
echo "pass output_b $&bias" >> junction.txt
.endc
