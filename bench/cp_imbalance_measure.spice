* output of the channel with 30 fF more Cp less that of the balanced one, over the last ten periods

.control
set num_threads=1
run
let half = supply/2
let from = tstop - 100e-6
let missing = 1e30
let readyat = missing
let level0 = missing
let level1 = missing
meas tran readyat when v(ready)=$&half rise=1
meas tran level0 avg v(out0) from=$&from to=$&tstop
meas tran level1 avg v(out1) from=$&from to=$&tstop
if readyat < from & level0 < missing & level1 < missing
  let shift = 1000*(level1 - level0)
  echo "shift_mv = $&shift"
else
  echo "no figure: the channel was not ready before the last ten periods"
end
.endc
