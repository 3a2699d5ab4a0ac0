supply: power-down current with and without the reference, then active current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/spanull_bias.spice
.include ../cells/spanull_frontend.spice
.include ../cells/spanull_multiplier.spice
.include ../cells/spanull_compensator.spice
.include ../cells/spanull_buffer.spice
.include ../cells/spanull.spice
.include sequencer_cosim.spice
.include sensor.spice

.param vdd=1.8
* en rises at 100 us (acq = 0, ready near 0.45 ms) and falls at 625 us, where the carrier
* crosses mid-supply and the reference is low, and both stop there
.param ton=100u toff=625u tstop=825u
.csparam ton={ton}
.csparam toff={toff}
.csparam tstop={tstop}
.csparam supply={vdd}

vdd vdd 0 {vdd}
vmidbench midbench 0 {vdd/2}
vcarrier carsrc 0 sin({vdd/2} 0.8 100k)
vref refsrc 0 pulse(0 {vdd} 0 5n 5n 4.995u 10u)
bcarstop carsw 0 v = time < {toff} ? v(carsrc) : {vdd/2}
brefstop refsw 0 v = time < {toff+1u} ? v(refsrc) : 0
ven ensrc 0 pwl(0 0 {ton} 0 {ton+5n} {vdd} {toff} {vdd} {toff+5n} 0)
rcar carsw car 50
rref refsw ref 50
ren ensrc en 50

x1 vdd 0 en ref car pm sp sn out ready 0 0 0 0 spanull
xs pm sp sn dcin 0 spanull_sensor cp=0
vdcin dcin 0 0
rl out midbench 10k
cl out 0 20p

.save i(vdd) v(ready)
.tran 0.1u {tstop} 0 0.2u
.include supply_measure.spice
.end
