offset measurement: corrections of 50 and 30 mV held at 40 mV, outputs 4 mV +- 10 mV from mid-supply, carrier-on error 0.611 mV
* expect offset_mv 4.611 0.002
* expect dc_offset_mv 4.0 0.001
* expect carrier_offset_mv 0.611 0.001
* expect correction_v 0.040 0.0001
.param vdd=1.8
.csparam supply={vdd}
* the testbench's control sources: reference level, loop closed or held, held value, proof mass parked
vrefclk refclk 0 1.8
vclosed closed 0 1
vhold hold 0 0
vpark park 0 1.8
vcorn corn 0 0.8
bcorp corp 0 v = 0.83 + 0.02*v(refclk)/1.8
* the open-loop output moves 0.1 V per volt of held correction away from 40 mV
bout out 0 v = 12*v(nin) + 0.9 + (1-v(closed))*(4m + (2*v(refclk)/1.8-1)*10m + 0.1*(v(hold)-0.04))
* carrier-on error: 0.08 mV in phase at the front end, static gain 12, so 0.611 mV at the output
vcarrier carsrc 0 dc 0 ac 0.8
bfe feoutp 0 v = (1-v(park)/1.8)*1e-4*v(carsrc)
vfen feoutn 0 0
vnin nin 0 dc 0 ac 0
.include ../../bench/offset_measure.spice
.end
