offset measurement: a missing output net makes the run fail
* fails
* absent offset_mv
.param vdd=1.8
.csparam supply={vdd}
* the testbench's control sources: reference level, loop closed or held, held value, proof mass parked
vrefclk refclk 0 1.8
vclosed closed 0 1
vhold hold 0 0
vpark park 0 1.8
vcorn corn 0 0.8
bcorp corp 0 v = 0.83 + 0.02*v(refclk)/1.8
rout outx 0 1k
.include ../../bench/offset_measure.spice
.end
