offset measurement: corrections of 50 and 30 mV, held at 40 mV, outputs 4 mV +- 10 mV from mid-supply
* expect offset_mv 4.0 0.01
* expect correction_v 0.040 0.0001
.param vdd=1.8 refhigh=1 closed=1 hold=0
.csparam supply={vdd}
vcorn corn 0 0.8
bcorp corp 0 v = {0.8 + refhigh*0.05 + (1-refhigh)*0.03}
* the open-loop output moves 0.1 V per volt of held correction away from 40 mV
bout out 0 v = {vdd/2 + (1-closed)*(4m + (2*refhigh-1)*10m + 0.1*(hold-0.04))}
.include ../../bench/offset_measure.spice
.end
