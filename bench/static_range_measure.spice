* dC at each crossing of the swing limits, 200 mV inside each rail, averaged over the crossing out
* and the crossing back; the static range is what is left of each limit after 20 fF of full scale

.control
set num_threads=1
run
let half = supply/2
let top = supply - 0.2
let bottom = 0.2
let missing = 1e30
let readyat = missing
let topout = missing
let topback = missing
let bottomout = missing
let bottomback = missing
meas tran readyat when v(ready)=$&half rise=1
meas tran topout find v(dcin) when v(out)=$&top rise=1 td=$&tstart
meas tran topback find v(dcin) when v(out)=$&top fall=1 td=$&tstart
meas tran bottomout find v(dcin) when v(out)=$&bottom fall=1 td=$&tstart
meas tran bottomback find v(dcin) when v(out)=$&bottom rise=1 td=$&tstart
if readyat < tstart & topout < missing & topback < missing & bottomout < missing & bottomback < missing
  let upper = abs((topout + topback)/2) - 20
  let lower = abs((bottomout + bottomback)/2) - 20
  echo "static_upper_ff = $&upper"
  echo "static_lower_ff = $&lower"
else
  echo "no figure: the channel was not ready before the ramp, or the output missed a limit"
end
.endc
