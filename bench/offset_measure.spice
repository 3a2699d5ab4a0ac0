* closed loop at each reference polarity, correction held at the mean of the two,
* open loop at each polarity, and the mean output less vdd/2

.control
set num_threads=1
op
let correction = v(corp) - v(corn)
set high = $&correction
alterparam refhigh=0
reset
op
let correction = v(corp) - v(corn)
set low = $&correction
let held = ($high + $low)/2
set hold = $&held
alterparam closed=0
alterparam hold=$hold
alterparam refhigh=1
reset
op
let output = v(out)
set outhigh = $&output
alterparam refhigh=0
reset
op
let output = v(out)
let offset = 1000*(($outhigh + output)/2 - supply/2)
echo "offset_mv = $&offset"
echo "correction_v = $hold"
.endc
