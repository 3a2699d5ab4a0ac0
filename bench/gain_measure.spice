* gain figures from out0 (Cp = 0) and out3 (Cp = 3 pF): the rest level before the signal,
* then the peak a quarter period later, each averaged over ten carrier periods to drop the ripple

.control
set num_threads=1
run
let half = supply/2
let restfrom = tsig - 100e-6
let peakfrom = tsig + 2.45e-3
let peakto = tsig + 2.55e-3
* a failed measure leaves its name as it was, so each starts at a value that gives no figure
let missing = 1e30
let readyat = missing
let rest0 = missing
let rest3 = missing
let peak0 = missing
let peak3 = missing
meas tran readyat when v(ready)=$&half rise=1
meas tran rest0 avg v(out0) from=$&restfrom to=$&tsig
meas tran rest3 avg v(out3) from=$&restfrom to=$&tsig
meas tran peak0 avg v(out0) from=$&peakfrom to=$&peakto
meas tran peak3 avg v(out3) from=$&peakfrom to=$&peakto
if readyat < tsig & rest0 < missing & rest3 < missing & peak0 < missing & peak3 < missing
  let amplitude0 = peak0 - rest0
  let amplitude3 = peak3 - rest3
  let change = abs(20*log10(abs(amplitude3/amplitude0)))
  echo "amplitude_v = $&amplitude0"
  echo "amplitude_v = $&amplitude3"
  echo "cp_change_db = $&change"
else
  echo "no figures: the channel was not ready before the signal"
end
.endc
