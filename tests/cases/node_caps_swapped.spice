* as node_caps_known.spice with ref on the other side of the pair
.subckt pair vdd vss ref dig inp inn
C0 ref inn 2f
C1 inp ref 0.5f
C2 inp inn 1f
C3 inp vss 1.5p
C4 inn vss 1500f
C8 inn ref 1f
C9 dig inp 1.2f
C10 dig inn 0.4f
.ends pair
