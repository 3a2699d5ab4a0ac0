* supply current averaged over whole carrier periods: power-down with the carrier and reference
* running, active after ready, and power-down again once both have stopped

.control
set num_threads=1
run
let half = supply/2
let downfrom = ton - 60e-6
let activefrom = toff - 110e-6
let activeto = toff - 10e-6
let stoppedfrom = tstop - 100e-6
* a failed measure leaves its name as it was, so each starts at a value that gives no figure
let missing = 1e30
let readyat = missing
let down = missing
let active = missing
let stopped = missing
meas tran readyat when v(ready)=$&half rise=1
meas tran down avg i(vdd) from=$&downfrom to=$&ton
meas tran active avg i(vdd) from=$&activefrom to=$&activeto
meas tran stopped avg i(vdd) from=$&stoppedfrom to=$&tstop
if readyat < activefrom & down < missing & active < missing & stopped < missing
  let downua = -1e6*down
  let stoppedua = -1e6*stopped
  let activeua = -1e6*active
  echo "powerdown_ua = $&downua"
  echo "powerdown_ua = $&stoppedua"
  echo "active_ua = $&activeua"
else
  echo "no figure: the channel was not ready before the active window"
end
.endc
