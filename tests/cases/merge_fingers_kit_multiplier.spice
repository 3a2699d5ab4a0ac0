.subckt core vdd vss bias in out
X0 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5 mult=2
.ends
