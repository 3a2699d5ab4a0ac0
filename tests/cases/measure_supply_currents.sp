supply measurement: 1.5 uA off, 330 uA active, 0.8 uA once the reference has stopped
* expect powerdown_ua 1.5 0.01
* expect powerdown_ua 0.8 0.01
* expect active_ua 330 0.5
.param vdd=1.8 ton=100u toff=625u tstop=825u
.csparam ton={ton}
.csparam toff={toff}
.csparam tstop={tstop}
.csparam supply={vdd}
vdd vdd 0 {vdd}
vready ready 0 pwl(0 0 450u 0 450.01u 1.8)
iload vdd 0 pwl(0 1.5u {ton} 1.5u {ton+1u} 330u {toff} 330u {toff+1u} 0.8u)
.tran 0.2u {tstop} 0 0.2u
.include ../../bench/supply_measure.spice
.end
