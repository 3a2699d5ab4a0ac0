* output level less vdd/2 over the last ten periods, once the channel is ready

.control
set num_threads=1
run
let half = supply/2
let from = tstop - 100e-6
let missing = 1e30
let readyat = missing
let level = missing
meas tran readyat when v(ready)=$&half rise=1
meas tran level avg v(out) from=$&from to=$&tstop
if readyat < from & level < missing
  let offset = 1000*(level - half)
  echo "output_offset_mv = $&offset"
else
  echo "no figure: the channel was not ready before the last ten periods"
end
.endc
