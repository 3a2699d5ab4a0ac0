model comparison: the channel from enable at acq = 0 with the null testbench's offsets, for the time to a residual within 1 mV

.include stimulus.spice
.csparam supply={vdd}

* fast mode ends at 190 us and the carrier returns at 200 us; in track the loop moves too slowly to
* hide a 2 mV step of the injected offset at 240 us, which sets the gain scale
.param tstep=240u tstop=290u step=2m
.csparam tstep={tstep}
.csparam tstop={tstop}
.csparam step={step}

ven ensrc 0 pwl(0 0 5u 0 5.005u {vdd})
rcar carsrc car 50
rref refsrc ref 50
ren ensrc en 50

* channel wired as in the spanull cell, with the two offsets put in
xrefin ref 0 0 vdd vdd refbuf sky130_fd_sc_hd__buf_2
xrefout refbuf 0 0 vdd vdd refclk sky130_fd_sc_hd__buf_4
xseq vdd 0 refclk en ref_lost 0 0 0 0 bias_en zero reset fast park ready spanull_sequencer_cosim
xbias vdd 0 bias_en refclk vmid vocm refp refn ib_fe ib_mult ib_comp ib_buf ref_lost spanull_bias
xfe vdd 0 bias_en reset park car pm sp sn vmid vocm ib_fe feoutp feoutn spanull_frontend
xmult vdd 0 bias_en sigp feoutn corp corn refpoff refn ib_mult up un lpoutp lpoutn spanull_multiplier
xcomp vdd 0 bias_en fast zero up un refp refn ib_comp corp corn spanull_compensator
xbuf vdd 0 bias_en lpoutp lpoutn ib_buf out spanull_buffer
xs pm sp sn dcin 0 spanull_sensor cp=0
vdcin dcin 0 0
rl out midbench 10k
cl out 0 20p

* injected offsets: +20 mV in series with one signal-pair gate, -20 mV on the multiplier's refp
vsigoff sigp feoutp pwl(0 20m {tstep} 20m {tstep+100n} {20m+step})
vrefoff refpoff refp -20m

* up - un demodulated by the reference as the channel sees it
bdem dem 0 v = (v(up) - v(un)) * (v(refp) > v(refn) ? 1 : -1)

* the residual in each reference period is read from the samples by the model testbench
.save v(dem) v(bias_en)
.tran 0.1u {tstop} 0 0.1u
.control
set num_threads=1
run
let half = supply/2
let missing = 1e30
let biason = missing
meas tran biason when v(bias_en)=$&half rise=1
if biason < tstep
  let startus = 1e6*biason
  let stepus = 1e6*tstep
  let stopus = 1e6*tstop
  echo "acquire_start_at_us = $&startus"
  echo "acquire_step_at_us = $&stepus"
  echo "acquire_stop_at_us = $&stopus"
  echo "acquire_step_v = $&step"
  wrdata model_acquire_dem.txt v(dem)
else
  echo "no figure: the bias was never enabled"
end
.endc
.end
