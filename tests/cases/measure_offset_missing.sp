offset measurement: a missing output net makes the run fail
* fails
* absent offset_mv
.param vdd=1.8 refhigh=1 closed=1 hold=0
.csparam supply={vdd}
vcorn corn 0 0.8
bcorp corp 0 v = {0.8 + refhigh*0.05 + (1-refhigh)*0.03}
rout outx 0 1k
.include ../../bench/offset_measure.spice
.end
