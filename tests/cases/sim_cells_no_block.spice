* The cells of bench top
.subckt pump_core vdd vss pha phb off_h vout
.ends pump_core
