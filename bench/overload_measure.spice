* overload: the rest level before the overload, the level held during it, and the time from its
* release until the output last leaves 5 mV of the rest level

.control
set num_threads=1
run
let half = supply/2
let restfrom = ton - 50e-6
let heldfrom = toff - 50e-6
let missing = 1e30
let readyat = missing
let rest = missing
let held = missing
meas tran readyat when v(ready)=$&half rise=1
meas tran rest avg v(out) from=$&restfrom to=$&ton
meas tran held avg v(out) from=$&heldfrom to=$&toff
if readyat < restfrom & rest < missing & held < missing
  let error = abs(v(out) - rest)
  let late = time ge toff
  let outside = late * (error gt 5e-3) * time
  let last = maximum(outside)
  let recovery = 1e6*(last - toff)
  let tail = 1e6*(tstop - toff)
  echo "held_v = $&held"
  echo "rest_v = $&rest"
  if abs(held - rest) < 0.1
    echo "no figure: the output moved only $&held V against $&rest V during the overload"
  else
    if last < tstop - 20e-6
      echo "recovery_us = $&recovery"
    else
      echo "no figure: the output had not recovered $&tail us after the release"
    end
  end
else
  echo "no figure: the channel was not ready before the overload"
end
.endc
