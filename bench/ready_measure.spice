* ready time: the later of the ready pin and the last moment out1 lies 5 mV or more
* from the clean channel's final value (its mean over the last ten carrier periods)

.control
set num_threads=1
run
let half = supply/2
let finalfrom = tstop - 100e-6
* a failed measure leaves its name as it was, so each starts at a value that gives no figure
let missing = 1e30
let final = missing
let readyat = missing
let settled = missing
meas tran final avg v(out2) from=$&finalfrom to=$&tstop
let distance = abs(v(out1) - final)
meas tran readyat when v(ready)=$&half rise=1
meas tran settled when distance=5e-3 cross=last
let lastdistance = distance[length(distance)-1]
if final < missing & readyat < finalfrom & settled < finalfrom & lastdistance < 5e-3
  let later = settled
  if readyat > settled
    let later = readyat
  end
  let readytime = 1e6*(later - ten)
  echo "ready_us = $&readytime"
else
  echo "no figure: no ready pin, or the output is not within 5 mV of the clean channel by the end of the run"
end
.endc
