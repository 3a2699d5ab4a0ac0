* a capacitor value that cannot be read
.subckt pair vdd vss ref dig inp inn
C0 ref inp 2f
C1 inn ref 0.5ff
.ends pair
