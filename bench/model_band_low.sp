model band edge: the transistor channel at 20 fF, a quarter period of the sensor's sine from the carrier's return to its peak, Cp = 0

.include stimulus.spice
.csparam supply={vdd}

* acq = 0 returns the carrier 200 us after enable; the sine starts there from zero, so dC never jumps
.param freq=10 tcarrier=0.2m tpeak={tcarrier + 0.25/freq} tstop={tpeak + 0.05m} dcpeak=20
.csparam tpeak={tpeak}
.csparam tcarrier={tcarrier}
ven ensrc 0 pwl(0 0 5u 0 5.005u {vdd})
bsig dcin 0 v = {dcpeak}*sin(2*pi*{freq}*max(time - {tcarrier}, 0))

rref refsrc ref 50
ren ensrc en 50
xrefin ref 0 0 vdd vdd refbuf sky130_fd_sc_hd__buf_2
xrefout refbuf 0 0 vdd vdd refclk sky130_fd_sc_hd__buf_4
xseq vdd 0 refclk en ref_lost 0 0 0 0 bias_en zero reset fast park ready spanull_sequencer_cosim
rcar carsrc car 50
x0 vdd 0 refclk bias_en zero reset fast park car pm sp sn out ref_lost spanull_analog
xs pm sp sn dcin 0 spanull_sensor cp=0
rl out midbench 10k
cl out 0 20p

.save v(out) v(ready) v(park)
.tran 0.1u {tstop} 0 0.2u
.control
set num_threads=1
run
let half = supply/2
let peakfrom = tpeak - 50e-6
let peakto = tpeak + 50e-6
let missing = 1e30
let readyat = missing
let carrierat = missing
meas tran readyat when v(ready)=$&half rise=1
meas tran carrierat when v(park)=$&half fall=1
let restfrom = carrierat - 10e-6
if abs(carrierat - tcarrier) < 1e-6 & readyat < tpeak - 0.5e-3
  meas tran rest avg v(out) from=$&restfrom to=$&carrierat
  meas tran peak avg v(out) from=$&peakfrom to=$&peakto
  let amplitude = peak - rest
  echo "band_amplitude_v = $&amplitude"
else
  echo "no figure: the carrier did not return at 200 us, or the channel was not ready well before the peak"
end
.endc
.end
