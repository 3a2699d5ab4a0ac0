* closed loop at each reference polarity, correction held at the mean of the two, open loop at
* each polarity, and the mean output less vdd/2; then, with the carrier on the proof mass and
* dC = 0, the front end's output in phase with the carrier, taken to the output through the
* demodulated gain (2/pi times the static gain), because calibration runs with the mass parked
* and cannot remove it

.control
set num_threads=1
op
let correction = v(corp) - v(corn)
set high = $&correction
alter vrefclk dc=0
op
let correction = v(corp) - v(corn)
set low = $&correction
let held = ($high + $low)/2
set hold = $&held
alter vclosed dc=0
alter vhold dc=$hold
alter vrefclk dc=$&supply
op
let output = v(out)
set outhigh = $&output
alter vrefclk dc=0
op
let output = v(out)
let dcoffset = 1000*(($outhigh + output)/2 - supply/2)
set dcoffset = $&dcoffset

alter vrefclk dc=$&supply
alter vpark dc=0
ac lin 1 100k 100k
let inphase = real(v(feoutp) - v(feoutn))
set inphase = $&inphase
alter vcarrier acmag = 0
alter vnin acmag = 1
ac lin 1 100 100
let staticgain = real(v(out))
let carrieroffset = 1000*2/pi*staticgain*$inphase
let offset = $dcoffset + carrieroffset
echo "offset_mv = $&offset"
echo "dc_offset_mv = $dcoffset"
echo "carrier_offset_mv = $&carrieroffset"
echo "correction_v = $hold"
.endc
