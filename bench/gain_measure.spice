* gain figures from out0 (Cp = 0) and out3 (Cp = 3 pF): the rest level over the track period,
* calibrated and just before the carrier returns, then the cosine's peak averaged over ten carrier
* periods to drop the ripple

.control
set num_threads=1
run
let half = supply/2
let peakfrom = tpeak - 50e-6
let peakto = tpeak + 50e-6
let readyby = tpeak - 0.5e-3
* a failed measure leaves its name as it was, so each starts at a value that gives no figure
let missing = 1e30
let readyat = missing
let carrierat = missing
let rest0 = missing
let rest3 = missing
let peak0 = missing
let peak3 = missing
meas tran readyat when v(ready)=$&half rise=1
meas tran carrierat when v(park)=$&half fall=1
let restfrom = carrierat - 10e-6
meas tran rest0 avg v(out0) from=$&restfrom to=$&carrierat
meas tran rest3 avg v(out3) from=$&restfrom to=$&carrierat
meas tran peak0 avg v(out0) from=$&peakfrom to=$&peakto
meas tran peak3 avg v(out3) from=$&peakfrom to=$&peakto
if readyat < readyby & carrierat < readyat & rest0 < missing & rest3 < missing & peak0 < missing & peak3 < missing
  let amplitude0 = peak0 - rest0
  let amplitude3 = peak3 - rest3
  let change = abs(20*log10(abs(amplitude3/amplitude0)))
  echo "amplitude_v = $&amplitude0"
  echo "amplitude_v = $&amplitude3"
  echo "cp_change_db = $&change"
else
  echo "no figures: the channel was not ready well before the peak, or the carrier never returned"
end
.endc
