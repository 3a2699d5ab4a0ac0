offset measurement: the same corrections in the other order, outputs -3 mV -+ 12 mV from mid-supply
* expect offset_mv -3.0 0.01
* expect correction_v 0.040 0.0001
.param vdd=1.8 refhigh=1 closed=1 hold=0
.csparam supply={vdd}
vcorn corn 0 0.8
bcorp corp 0 v = {0.8 + refhigh*0.03 + (1-refhigh)*0.05}
bout out 0 v = {vdd/2 + (1-closed)*(-3m - (2*refhigh-1)*12m + 0.1*(hold-0.04))}
.include ../../bench/offset_measure.spice
.end
