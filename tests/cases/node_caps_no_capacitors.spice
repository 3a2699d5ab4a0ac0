* a netlist without parasitic capacitors
.subckt pair vdd vss ref dig inp inn
X0 inp ref inn vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends pair
