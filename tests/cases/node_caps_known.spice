* known couplings for scripts/node_caps.tcl
.subckt pair vdd vss ref dig inp inn
X0 inp ref m1_5_5# vss sky130_fd_pr__nfet_01v8 w=1 l=1
C0 ref inp 2f
C1 inn ref 0.5f
C2 inp inn 1f
C3 inp vss 1.5p
C4 inn vss 1500f
C5 m1_5_5# inp 0.2f $ **FLOATING
C6 m1_7_7# inn 300a
C7 ref vss 0
C8 inp ref 1f
C9 dig inn 1.2f
C10 dig inp 0.4f
.ends pair
