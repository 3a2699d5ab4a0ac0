* MEMS differential capacitor for the testbenches
* the voltage on dcin is the capacitance change in fF, seen in transient only; a small-signal
* analysis sees a fixed change given by the parameter dcfixed (in F); cp is the parasitic of each
* electrode to vss

.subckt spanull_sensor pm sp sn dcin vss params: cp=0 dcfixed=0
c1 pm sp {1p + dcfixed}
c2 pm sn {1p - dcfixed}
b1 pm sp i = ddt(1e-15*v(dcin)*(v(pm)-v(sp)))
b2 pm sn i = ddt(-1e-15*v(dcin)*(v(pm)-v(sn)))
cpp sp vss {max(cp,1e-18)}
cpn sn vss {max(cp,1e-18)}
.ends spanull_sensor
