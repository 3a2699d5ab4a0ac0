model comparison: the transistor channel at 20 fF and 100 Hz, Cp = 0

.include stimulus.spice
.csparam supply={vdd}

* timing as in the gain testbench: acq = 0, the cosine's peak 0.75 ms after the carrier returns
.param tpeak=0.95m tstop={tpeak+0.05m} dcpeak=20
.csparam tpeak={tpeak}
ven ensrc 0 pwl(0 0 5u 0 5.005u {vdd})
bsig dcin 0 v = {dcpeak}*cos(2*pi*100*(time - {tpeak}))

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
let missing = 1e30
let readyat = missing
let carrierat = missing
meas tran readyat when v(ready)=$&half rise=1
meas tran carrierat when v(park)=$&half fall=1
* the amplitude is read from the output's samples by the model testbench, with the same lines as
* the model's own output
if readyat < tpeak - 0.5e-3 & carrierat < readyat
  let carrierus = 1e6*carrierat
  let peakus = 1e6*tpeak
  echo "channel_carrier_at_us = $&carrierus"
  echo "channel_peak_at_us = $&peakus"
  wrdata model_channel_out.txt v(out)
else
  echo "no figure: the channel was not ready well before the peak"
end
.endc
.end
