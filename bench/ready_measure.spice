* ready time: the latest of the ready pin, the output's last entry within 5 mV of its final value
* (its mean over the ten periods before the step) and the loop residual's last entry within 1 mV
* at the signal input (each reference period's mean of dem over the gain that the step shows)

.control
set num_threads=1
run
let half = supply/2
let period = 10e-6
let finalfrom = tstep - 10*period
let afterfrom = tstep + 5*period
let afterto = afterfrom + 10*period
* a failed measure leaves its name as it was, so each starts at a value that gives no figure
let missing = 1e30
let final = missing
let readyat = missing
let before = missing
let after = missing
let settled = missing
meas tran final avg v(out) from=$&finalfrom to=$&tstep
meas tran readyat when v(ready)=$&half rise=1
meas tran before avg v(dem) from=$&finalfrom to=$&tstep
meas tran after avg v(dem) from=$&afterfrom to=$&afterto
let gain = (after - before)/step
if final < missing & readyat < finalfrom & before < missing & after < missing & gain > 0
  let distance = abs(v(out) - final)
  * each whole reference period from enable: the residual to the step, the output to the final window
  let lastresidual = ten
  let lastoutput = ten
  let from = period*ceil(ten/period)
  let piece = missing
  let farthest = missing
  while from + period <= tstep + 1e-9
    let to = from + period
    meas tran piece avg v(dem) from=$&from to=$&to
    if abs(piece/gain) >= 1e-3
      let lastresidual = to
    end
    if to <= finalfrom + 1e-9
      meas tran farthest max distance from=$&from to=$&to
      if farthest >= 5e-3
        let lastoutput = to
      end
    end
    let from = to
  end
  * the exact entry lies in the last period that left the band, unless that period ends the search
  let settled = lastoutput
  if lastoutput > ten & lastoutput < finalfrom - 1e-9
    let windowfrom = lastoutput - period
    let windowto = lastoutput + period/2
    meas tran settled when distance=5e-3 cross=last from=$&windowfrom to=$&windowto
  end
  let later = readyat
  if settled > later
    let later = settled
  end
  if lastresidual > later
    let later = lastresidual
  end
  let readytime = 1e6*(later - ten)
  let residual = 1000*before/gain
  echo "ready_us = $&readytime"
  let outputtime = 1e6*(settled - ten)
  let residualtime = 1e6*(lastresidual - ten)
  let pintime = 1e6*(readyat - ten)
  echo "ready_pin_us = $&pintime"
  echo "output_settled_us = $&outputtime"
  echo "residual_settled_us = $&residualtime"
  echo "final_residual_mv = $&residual"
else
  echo "no figure: no ready pin before the final window, or up - un does not follow the signal input"
end
.endc
