model parameters: front end, multiplier chain, compensator and buffer with the reference held high, Cp = 0

vdd vdd 0 {vdd}
.csparam supply={vdd}
vmidbench midbench 0 {vdd/2}
vcarrier carsrc 0 dc {vdd/2} ac 0
rcar carsrc car 50
vrefclk refsrc 0 {vdd}
rref refsrc ref 50
xrefin ref 0 0 vdd vdd refbuf sky130_fd_sc_hd__buf_2
xrefout refbuf 0 0 vdd vdd refclk sky130_fd_sc_hd__buf_4

* carrier on the proof mass, correction held at zero
vbias_en bias_en 0 {vdd}
vfast fast 0 0
vzero zero 0 {vdd}
vreset reset 0 0
vpark park 0 0

xbias vdd 0 bias_en refclk vmid vocm refp refn ib_fe ib_mult ib_comp ib_buf ref_lost spanull_bias
xfe vdd 0 bias_en reset park car pm sp sn vmid vocm ib_fe feoutp feoutn spanull_frontend
xmult vdd 0 bias_en sigp feoutn corm corn refp refn ib_mult up un lpoutp lpoutn spanull_multiplier
xcomp vdd 0 bias_en fast zero up un refp refn ib_comp corp corn spanull_compensator
xbuf vdd 0 bias_en lpoutp lpoutn ib_buf out spanull_buffer
rl out midbench 10k
cl out 0 20p

* a static 1 fF imbalance; vnin drives the signal input, vcor the correction input
xs pm sp sn dcin 0 spanull_sensor cp=0 dcfixed=1f
vdcin dcin 0 0
vnin sigp feoutp dc 0 ac 0
vcor corm corp dc 0 ac 0

.control
set num_threads=1
op

* front end: the part in phase with the carrier, per fF at 0.8 V
* The drawn front end couples the carrier unequally into sp and sn, about 4 % of the 1 fF at tt,
* so each figure is taken from the change between +1 and -1 fF.
alter vcarrier acmag = 1
ac lin 1 100k 100k
let feplus = real(v(feoutp) - v(feoutn))
set feplus = $&feplus
ac dec 10 1m 100k
let fefirst = v(feoutp) - v(feoutn)
alter c.xs.c1 = 0.999p
alter c.xs.c2 = 1.001p
ac lin 1 100k 100k
let inphase = 0.4*abs($feplus - real(v(feoutp) - v(feoutn)))
echo "fe_gain = $&inphase"
ac dec 10 1m 100k
let femag = abs(ac2.fefirst - (v(feoutp) - v(feoutn)))
let fetarget = maximum(femag)/sqrt(2)
meas ac fecorner when femag=fetarget rise=1
echo "fe_hp_hz = $&fecorner"
alter c.xs.c1 = 1.001p
alter c.xs.c2 = 0.999p

* chain from the signal input: low-pass corner at the output, buffer gain from up - un
alter vcarrier acmag = 0
alter vnin acmag = 1
ac dec 40 10 100k
let chain = abs(v(out))
let lptarget = chain[0]/sqrt(2)
meas ac lpcorner when chain=lptarget fall=1
let bufgain = abs(v(out)[0])/abs(v(up)[0] - v(un)[0])
let signal = abs(v(out)[0])
set signal = $&signal
let signalre = real(v(out)[0])
let signalim = imag(v(out)[0])
set signalre = $&signalre
set signalim = $&signalim
echo "lp_hz = $&lpcorner"
echo "buf_gain = $&bufgain"

* correction gain against the signal gain, both at 10 Hz, and the output's phasor for each, whose
* product gives the sign of the correction's effect at the signal input
alter vnin acmag = 0
alter vcor acmag = 1
ac lin 1 10 10
let kc = abs(v(out))/$signal
echo "kc = $&kc"
let effectre = real(v(out))
let effectim = imag(v(out))
echo "kc_signal_re = $signalre"
echo "kc_signal_im = $signalim"
echo "kc_effect_re = $&effectre"
echo "kc_effect_im = $&effectim"

* integrator rate per volt of up - un, fast at 1 kHz and track at 100 Hz
alter vzero dc = 0
alter vfast dc = $&supply
alter vcor acmag = 0
alter vnin acmag = 1
ac lin 1 1k 1k
let rate = 2*pi*1e3*abs(v(corp) - v(corn))/abs(v(up) - v(un))
echo "comp_fast = $&rate"
alter vfast dc = 0
ac lin 1 100 100
let rate = 2*pi*100*abs(v(corp) - v(corn))/abs(v(up) - v(un))
echo "comp_track = $&rate"

* output limits with the multiplier overdriven both ways
alter vzero dc = $&supply
alter vnin dc = 0.15
op
let high = v(out)
set high = $&high
alter vnin dc = -0.15
op
let low = v(out)
set low = $&low
if $high > $low
  echo "buf_low = $low"
  echo "buf_high = $high"
else
  echo "buf_low = $high"
  echo "buf_high = $low"
end
.endc
.end
