* output amplitude at 100 Hz over one tone period, by correlation with the tone

.control
set num_threads=1
run
let half = supply/2
let missing = 1e30
let readyat = missing
let inphase = missing
let quadrature = missing
meas tran readyat when v(ready)=$&half rise=1
let sine = v(out)*sin(2*pi*100*(time - 5e-4))
let cosine = v(out)*cos(2*pi*100*(time - 5e-4))
meas tran inphase integ sine from=$&tfrom to=$&tstop
meas tran quadrature integ cosine from=$&tfrom to=$&tstop
if readyat < tfrom & inphase < missing & quadrature < missing
  let period = tstop - tfrom
  let amplitude = 1e6*2/period*sqrt(inphase^2 + quadrature^2)
  echo "tone_out_uv = $&amplitude"
else
  echo "no figure: the channel was not ready before the tone was read"
end
.endc
