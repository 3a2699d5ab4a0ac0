* ready against the last reference edge of each stop, in reference periods, and any fall of ready
* while the reference still runs; each hold window opens 1 us after ready rises, past its edge

.control
set num_threads=1
run
let half = supply/2
let period = 10e-6
* a failed measure leaves its name as it was, so each starts at a value that gives no figure
let missing = 1e30
let firstready = missing
let firstdrop = missing
let secondready = missing
let seconddrop = missing
let firstlow = missing
let secondlow = missing
meas tran firstready when v(ready)=$&half rise=1
meas tran firstdrop when v(ready)=$&half fall=1 td=$&lowstop
meas tran secondready when v(ready)=$&half rise=1 td=$&resume
meas tran seconddrop when v(ready)=$&half fall=1 td=$&highstop
if firstready < lowstop & secondready < highstop
  let firstheld = firstready + 1e-6
  let secondheld = secondready + 1e-6
  meas tran firstlow min v(ready) from=$&firstheld to=$&lowstop
  meas tran secondlow min v(ready) from=$&secondheld to=$&highstop
end
if firstdrop < resume & seconddrop < missing & firstlow < missing & secondlow < missing
  let lowperiods = (firstdrop - lowstop)/period
  let highperiods = (seconddrop - highstop)/period
  let firstdips = 0
  let seconddips = 0
  if firstlow < half
    let firstdips = 1
  end
  if secondlow < half
    let seconddips = 1
  end
  echo "drop_periods = $&lowperiods"
  echo "drop_periods = $&highperiods"
  echo "ready_dips = $&firstdips"
  echo "ready_dips = $&seconddips"
else
  echo "no figure: ready did not rise before each stop and fall after it"
end
.endc
