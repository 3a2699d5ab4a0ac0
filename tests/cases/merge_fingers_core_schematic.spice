.subckt core vdd vss bias in out
.ends core
