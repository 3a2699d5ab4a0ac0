* MEMS differential capacitor for the testbenches
* the voltage on dcin is the capacitance change in fF; cp is the parasitic of each electrode to vss;
* a small-signal analysis sees only a fixed change, given by the parameter dcfixed (in F)

.subckt spanull_sensor pm sp sn dcin vss params: cp=0 dcfixed=0
c1 pm sp {1p + dcfixed}
c2 pm sn {1p - dcfixed}

* the moving part carries i = dC dv/dt + v d(dC)/dt. Both derivatives come from currents into
* capacitors, because ddt() in a behavioural source drifts under a tight tolerance.
e1 v1 0 pm sp 1
c1sense v1 s1 1p
v1sense s1 0 0
e2 v2 0 pm sn 1
c2sense v2 s2 1p
v2sense s2 0 0
erate vrate 0 dcin 0 1
crate vrate srate 1f
vrate srate 0 0
b1 pm sp i = 1e-3*v(dcin)*i(v1sense) + v(pm, sp)*i(vrate)
b2 pm sn i = -1e-3*v(dcin)*i(v2sense) - v(pm, sn)*i(vrate)

cpp sp vss {max(cp,1e-18)}
cpn sn vss {max(cp,1e-18)}
.ends spanull_sensor
