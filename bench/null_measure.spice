* reference-synchronous part of up - un over ten carrier periods before and after the step,
* referred to the signal input by the gain that the step shows

.control
set num_threads=1
run
let half = supply/2
let window = 100e-6
let firstto = tready + window
let secondfrom = tstep + 50e-6
let secondto = secondfrom + window
* a failed measure leaves its name as it was, so each starts at a value that gives no figure
let missing = 1e30
let readyat = missing
let before = missing
let after = missing
meas tran readyat when v(ready)=$&half rise=1
meas tran before avg v(dem) from=$&tready to=$&firstto
meas tran after avg v(dem) from=$&secondfrom to=$&secondto
let gain = (after - before)/step
if readyat < tready & before < missing & after < missing & gain > 0
  let residual = 1000*before/gain
  echo "residual_mv = $&residual"
  echo "input_gain = $&gain"
else
  echo "no figure: the channel was not ready, or up - un does not follow the signal input"
end
.endc
