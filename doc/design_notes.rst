Design notes
============

The channel is signed off on the schematic netlists of the bias, the front end and the buffer, and
on the netlists extracted from the drawn multiplier and compensator. The figures below come from the
runs named beside them. Runs kept out of CI are make targets, whose results land in
``build/records/`` and ``build/offset_terms/``.

Output offset
-------------

Calibration nulls every imbalance of the signal path ahead of the multiplier's quad, so what is
left at the output is made after the quad (loads, low-pass arms, buffer and its network) and by the
carrier itself. With the proof mass parked the loop cannot see the charge that the input
common-mode amplifier injects through its two capacitors, so their mismatch is a false dC at
carrier phase, the carrier-on term. The offset testbench adds that term, taken from a 100 kHz
small-signal run at dC = 0, to the mean of its four DC operating points.

Three changes brought the row from 16.8 mV to about 8 mV (mean plus three sigma, 30 samples):

- the input common-mode pair is 3 pF a side, one 1.5 pF plate on each MIM level with the electrode
  on the shared middle plate, which cuts the carrier-on term by the square root of two;
- the multiplier's loads are W = 2.85 um, L = 872 um, because 1 % on one load moves the output by
  13.4 mV and the old W = 0.69 um loads gave about 3.2 mV one sigma on their own;
- the buffer's nominal offset is removed at its cause (the divider switches and one cascode in
  triode), and its random offset is cut by area to 0.54 to 0.65 mV one sigma.

Sensitivity of the output to 1 % on one device at tt (offset testbench, no mismatch):

.. list-table::
   :header-rows: 1

   * - Device
     - Output shift (mV)
   * - multiplier load xrlp
     - -13.4
   * - low-pass arm xrfp
     - -0.085
   * - buffer network, one 1 MOhm unit of r1
     - 0.43
   * - buffer network, one 1 MOhm unit of r2
     - 0.24

The share of each block is measured by ``make offset-terms``: each of the 30 samples is run again
with the kit's mismatch switch cleared inside every block but one.

.. list-table:: Offset testbench over 30 samples in the sign-off run of commit bfbbb86 (core
   extracted, fingers merged)
   :header-rows: 1

   * - Corner
     - offset_mv, one sigma
     - DC terms, one sigma
     - Carrier-on term, one sigma
     - Worst of mean and three sigma
   * - tt
     - 1.93 mV
     - 1.11 mV
     - 1.63 mV
     - -6.65 mV
   * - ss_cold
     - 1.83 mV
     - 1.20 mV
     - 1.46 mV
     - -6.47 mV
   * - ff_hot
     - 2.11 mV
     - 1.15 mV
     - 1.82 mV
     - -7.31 mV

The run of commit 8393530 on Magic's unmerged netlist read 2.25, 2.19 and 2.47 mV one sigma (DC
terms 1.43 to 1.52 mV) and -7.6, -6.8 and -8.1 mV. The merged netlist holds the same devices, but
the kit draws the mismatch once for each merged device instead of once a finger, so the samples
are other draws. Whether the kit's mismatch of a device with nf fingers equals that of its fingers
apart was not checked; the difference of the two runs is within what 30 samples allow.

``make offset-terms`` on the final circuits (their cells are those of commit 8393530, schematic
netlists of every block, run on this tree on 2026-12-21) gives one sigma of offset_mv over 30 samples with mismatch in one block alone:

.. list-table::
   :header-rows: 1

   * - Block
     - tt (mV)
     - ss_cold (mV)
     - ff_hot (mV)
     - Term
   * - front end
     - 2.27
     - 2.61
     - 2.55
     - carrier-on only
   * - multiplier
     - 1.74
     - 1.92
     - 1.79
     - DC only (loads, low-pass arms)
   * - buffer
     - 0.53
     - 0.53
     - 0.53
     - DC only
   * - bias
     - 0.006
     - 0.004 (28 samples)
     - 0.016
     - DC only
   * - compensator
     - 0.000
     - 0.000
     - 0.000
     - nulled by the loop

The shares rank the terms but do not add up to the whole. Their root-sum-square is 2.9 mV at tt
and 3.4 mV at ff_hot, against 2.1 and 2.3 mV one sigma for the same schematic testbench with every
block mismatched, and the front end's carrier-on term alone exceeds the whole run's carrier-on term
(2.55 against 1.79 mV at ff_hot). The runs with one block mismatched draw other values than the
whole run for the same seed (sample by sample they do not match), so each share is an estimate
from its own 30 draws; why they come out larger at every corner was not found. At ss_cold two
samples with mismatch in the bias block alone found no regular DC operating point: one converged
only through ngspice's transient fallback (-95.9 mV) and one through source stepping at -15.8 mV.
They are left out of the bias share above; with mismatch in every block, all 30 samples converge
at every corner in the sign-off run.

Gain against supply
-------------------

The first channel's gain rose 15 % from 1.62 to 1.98 V. The gain testbench at tt read 0.458 V
against 0.527 V at 20 fF (commit 602a502, ``signoff sim signoff/spanull.toml gain --corner tt
--at vdd=1.62,1.98``). The reference swing, a fixed fraction of vdd, was the first suspect, but the
quad is fully switched by either swing. The front end's charge gain moved by 0.2 %, while the
multiplier's tail current moved by 12.7 % (12.33 against 13.90 uA), because the bias core's current
rose 3.9 % and the output sinks added 6 % through drain-induced barrier lowering, their drains
following the receiving PMOS diodes.

The core and the output sinks are now cascoded, and the sink currents move 0.9 % from 1.62 to
1.98 V at every corner. What is left comes mostly from the multiplier's tail, whose drain follows
vocm (0.48 vdd), and moves its current by 3.3 %. The cascodes also removed the 4 % by which the
sinks had run above the core's current, so the core's resistor is shortened to bring the core back
near 1 uA and to centre the amplitude between the corners.

.. list-table:: Channel gain at tt against supply
   :header-rows: 1

   * - Run
     - 1.62 V
     - 1.98 V
     - Change
   * - gain testbench, 20 fF at 100 Hz, commit 602a502
     - 0.458 V
     - 0.527 V
     - +15.1 %
   * - noise testbench's static channel gain, commit 602a502
     - 23.68 mV/fF
     - 27.17 mV/fF
     - +14.7 %
   * - noise testbench's static channel gain, commit 7f15a3b
     - 24.81 mV/fF
     - 26.31 mV/fF
     - +6.0 %

The last row comes from ``signoff sim signoff/spanull.toml noise --corner tt --at vdd=1.62,1.98``.
The gain testbench itself was not run at 1.62 and 1.98 V on the final circuit.

The gain testbench now reads the amplitude at a cosine's peak 0.75 ms after the carrier returns,
less the rest level over the track period (see the testbenches). In the sign-off run of commit
60a0533 it reads 0.441 V at ss_cold, 0.493 V at tt and 0.555 V at ff_hot (at each corner the Cp
whose figure lies nearer a limit), at least 41 mV inside both limits. On the same circuits the
earlier testbench, with a sine from 0.45 ms read at its first peak and the rest level taken after
ready, read 0.427, 0.493 and 0.570 V. With the sensor still, the output after ready lies within 0.52
mV of the track-period rest level at every corner (-0.37 mV at ss_cold, +0.52 mV at ff_hot, 0.06 mV
at tt), so a step at the carrier's return does not explain the difference, and the model, whose
parameters come from block testbenches, agrees with the new figures within 0.075 dB at every corner
(0.39 and 0.15 dB from the earlier ones at ss_cold and ff_hot). What moved the earlier figures at
the two outer corners was not found.

Calibration and acquisition
---------------------------

The ready testbench injects the null testbench's offsets (+20 mV in series with one signal-pair gate
and -20 mV on the multiplier's refp) into a channel whose sensor moves at 10 Hz until the carrier
returns. ready_us is the latest of the ready pin, the output's last entry within 5 mV of its final
value and the last reference period in which the loop residual at the signal input exceeds 1 mV.
The fast loop settles within 1 mV well before the end of fast mode and stays there through the
release of the pseudo-resistors and the switch to track. ``make dr14`` gives the margin that each
code keeps between that point and the end of fast mode at ss_cold:

.. list-table:: Acquisition at ss_cold (make dr14 on the final circuits, core extracted)
   :header-rows: 1

   * - acq
     - Ready pin (us)
     - Residual settled (us)
     - Fast mode ends (us)
     - Margin (us)
   * - 0
     - 355
     - 115
     - 185
     - 70
   * - 1
     - 395
     - 115
     - 225
     - 110
   * - 2
     - 435
     - 115
     - 265
     - 150
   * - 3
     - 475
     - 115
     - 305
     - 190

In the sign-off run of commit bfbbb86 (the README's table) the ready testbench at acq = 3 reads
residual_settled_us of 65 us at tt, 115 us at ss_cold and 85 us at ff_hot. Fast mode ends at times
set by the sequencer alone, so the margin at ss_cold is 70 us for acq = 0 and grows by 40 us a
code. Every code keeps at least two fast time constants at ss_cold, so the
acquisition count N = 16 + 4 acq is kept. The testbenches run at acq = 3 (ready at 475 us), and the
ready time for code acq is 355 + 40 acq us, so every code meets 1 ms and codes 0 to 3 meet 500 us.
With the compensator's bias sink a tenth as wide (the planted fault), the residual is still 11 mV
when the run ends and the ready row reads 1195 us at tt (a hand run of the patched copy on the
circuits of commit 838c4d2, before the bias core was brought back to 1 uA; the sign-off run's fault
check repeats it on the final circuits).

With the integrator preset to vdd after 100 ms off at ff_hot (``make dr7``, design review DR7), the
ready testbench still reads 475 us: the output settles within 5 mV at 159 us instead of 101 us and
the residual within 1 mV at 115 us instead of 85 us, and 0.25 mV is left at the signal input in both
runs.

Runs kept out of CI
-------------------

``make dr8`` (commit 7f15a3b, the compensator's schematic): the fast branch's leakage in track mode
is 0.0014 of the track current at tt, 0.00011 at ss_cold and 0.026 at ff_hot, against the tenth
that the plan allows.

``make dr9`` (final circuits, core extracted): 1 mV at 100 Hz at a signal-pair gate leaves 5.4 uV
at 100 Hz at the output, 45.4 dB below the tone at the gate and 73.5 dB below what the
static-reference path (gain 25.6) would pass. The earlier circuits of commit 838c4d2 left 3.8 uV.

Cp imbalance (the second part of ``make dr2``, final circuits): 30 fF more on one electrode at
Cp = 3 pF moves the output by 0.14 mV at tt, 4.7 uV per fF of imbalance, because the input
common-mode loop holds the electrodes' carrier swing near 3 mV.

Carrier on over 10 mismatch samples (first part of ``make dr2``, design review DR2 and DR11, final
circuits, core extracted, tt): the channel running with the carrier on and dC = 0 against the
offset testbench of the same seed. Seven samples agree within 1 mV; three do not, by -1.27, -1.51
and +1.73 mV, so the plan's 1 mV agreement is missed.

.. list-table::
   :header-rows: 1

   * - Seed
     - Offset testbench (mV)
     - Running channel (mV)
     - Difference (mV)
   * - 1
     - -1.648
     - -1.381
     - 0.267
   * - 2
     - -1.270
     - -2.537
     - -1.267
   * - 3
     - -2.984
     - -4.498
     - -1.514
   * - 4
     - -0.164
     - -0.787
     - -0.623
   * - 5
     - -0.885
     - 0.843
     - 1.728
   * - 6
     - -1.017
     - -1.482
     - -0.465
   * - 7
     - -5.967
     - -5.887
     - 0.080
   * - 8
     - 3.726
     - 3.982
     - 0.256
   * - 9
     - 0.286
     - 0.933
     - 0.647
   * - 10
     - -2.946
     - -3.791
     - -0.844

The differences have a mean of -0.17 mV and a sigma of 0.97 mV, and the running channel's ten
offsets a sigma of 2.9 mV against the testbench's 2.5 mV. The offset testbench takes the carrier-on
term from a small-signal run at 100 kHz, so whatever the switching quad and the large carrier swing
add is outside it; which device carries the difference was not isolated. Taken as one more
independent term of 1 mV one sigma, it would raise the offset row's mean plus three sigma by about
0.6 mV, to about 8.6 mV at ff_hot against 15 mV.

Overload (``make overload``, each corner): with dC held at 100 fF, five times full scale, from 0.5
to 0.7 ms after enable, the output sits at the buffer's upper limit (1.767 V at tt, 1.583 V at
ss_cold, 1.947 V at ff_hot) and comes back within 5 mV of its rest level 412 us after the release at
tt, 494 us at ss_cold and 341 us at ff_hot. The loop does not see the sensor's signal, so the
recovery is the low-pass's and the buffer's, with no recalibration.

Bias start-up over mismatch (``make startup-mismatch``): the startup testbench over 30 mismatch
samples reaches 5 % of the final current within 9.26 to 9.63 us at ss_cold and 6.52 to 7.18 us at
ff_hot, in every sample, against 20 us.

Crossings
---------

``make crossings`` runs each block testbench, the offset testbench with no mismatch and the noise
testbench at five crossings of the ranges (final circuits, core extracted). Every figure meets its
row at every crossing:

.. list-table::
   :header-rows: 1

   * - Testbench
     - Worst over the crossings
     - Where
   * - startup (bias_settle_us)
     - 9.15 us
     - ss, 0 C, 1.62 V, passives low
   * - frontend_loop, frontend_cmfb (phase margin)
     - 80.0 deg, 59.9 deg (input common-mode loop)
     - ss 70 C; ff, 70 C, 1.62 V
   * - comp_loop (phase margin, track corner)
     - 83.2 deg, 1.67 Hz
     - ff_hot at 1.62 V; ff, 0 C, 1.98 V
   * - buffer_loop (phase margin)
     - 67.4 deg
     - ss, 0 C, 1.62 V, passives low
   * - swing at 1.62 V (top, bottom)
     - 39.2 mV, 9.2 mV
     - ss 70 C; ff, 70 C, 1.62 V
   * - offset with no mismatch
     - -0.16 mV
     - ff, 70 C, 1.62 V
   * - noise
     - 6.42 aF
     - ff, 70 C, 1.98 V, passives high

The crossings are ss at 70 C and 1.62 V, ff at 0 C and 1.98 V, ff at 70 C and 1.62 V, ss at 0 C and
1.62 V with resistors and capacitors low, and ff at 70 C and 1.98 V with them high. At 1.98 V the
swing testbench reads 90 to 176 mV of headroom (the row is set at 1.62 V). The first run found no
operating point for the offset testbench at ss with low passives (see the design failures); the
figures above are from the run after the fix. A hand run of the bias block alone at ff, 70 C and
1.62 V had earlier found the core off in its operating point; the startup testbench there starts in
8.4 us.

Real-number model
-----------------

The model (``model/spanull_channel_model.sv``) steps the channel every 500 ns: the front end's
charge gain on the carrier with its DC high-pass, the multiplier as mult_a tanh(vin / mult_vs)
times the sign of the reference, the first-order low-pass, the compensator integrating the
product with the reference at its fast or track rate into the correction kc, and the buffer's gain
and output limits. The model testbench measures every parameter at the corner and compares the
model with the transistor channel at 20 fF and 100 Hz. Its figures in the runs of ``make
model-record`` (the model testbench at each corner, on the tree of commit fa91633):

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - fe_gain, front end in phase with the carrier (mV/fF)
     - 1.586
     - 1.410
     - 1.798
   * - mult_a, tanh amplitude at up - un (V)
     - 1.120
     - 1.056
     - 1.224
   * - mult_vs, tanh scale at the signal input (mV)
     - 84.4
     - 79.2
     - 93.4
   * - lp_hz, low-pass corner at the output (Hz)
     - 2230
     - 1801
     - 2834
   * - buf_gain, up - un to the output at 10 Hz
     - 1.910
     - 1.909
     - 1.911
   * - kc, correction gain
     - 0.1012
     - 0.1010
     - 0.1015
   * - comp_fast, comp_track, integrator rates (1/s)
     - 55800, 4.07
     - 43000, 3.64
     - 71400, 4.52
   * - Model at 20 fF, 100 Hz (V)
     - 0.4997
     - 0.4470
     - 0.5596
   * - Transistor channel at 20 fF, 100 Hz (V)
     - 0.4954
     - 0.4433
     - 0.5548
   * - gain_error_db
     - 0.075
     - 0.072
     - 0.076
   * - band_high_hz
     - 2234
     - 1806
     - 2837

The loop does not set a lower band edge. The compensator multiplies the demodulated output by the
reference a second time, so the sensor's signal reaches the integrator at the carrier and averages
out, while an imbalance at the signal input, chopped by the quad, reaches it at DC. The model's gain
at 1 Hz, the lowest frequency it runs, lies within 0.014 dB of its gain at 100 Hz at every corner,
and band_low_hz prints that 1 Hz as a bound on the edge. The track corner of the comp_loop
testbench (0.77 to 0.94 Hz) is the loop's corner for offsets, not for the signal.

``make model-record`` also records the model alone over the band and over full scale. Its gain
lies within 0.013 dB of the 100 Hz gain from 1 to 50 Hz at every corner, and falls by 3 dB at
2234 Hz at tt, 1806 Hz at ss_cold and 2837 Hz at ff_hot, a first-order low-pass. Its output at
100 Hz falls below a straight line through 5 fF by 2.1 % at 20 fF and 4.7 % at 30 fF at tt, and its
fundamental at 40 fF is 8.9 % short, because the output then reaches its upper limit. The
transistor channel at tt against the model:

.. list-table::
   :header-rows: 1

   * - dC (fF)
     - Transistors (V)
     - Model (V)
     - Difference (dB)
   * - 10
     - 0.2533
     - 0.2554
     - 0.073
   * - 20
     - 0.4954
     - 0.4995
     - 0.072
   * - 30
     - 0.7168
     - 0.7232
     - 0.078
   * - 40
     - 0.8661
     - 0.8665
     - 0.004

The transistor figure is the output at the cosine's peak less its rest level, and the model's is
its highest output less vdd/2. From 10 to 30 fF the two compress alike (0.943 against 0.944 of a
straight line from 10 fF), and the model sits a constant 0.07 dB high. At 40 fF both sit at the
output limit, which the model takes from the transistors, so that point shows only the clip.

Netlists of the drawn core
--------------------------

Magic writes every drawn finger as its own transistor, and the channel's transients ran 23 %
slower on that netlist than on the schematic. ``make layout`` therefore extracts each drawn cell
with Magic and merges the fingers that share every terminal, model and length into one device
with nf fingers, adding the diffusion areas and perimeters on each side
(``scripts/merge_fingers.tcl``). Every parasitic capacitor is kept. signoff's lvs and pex checks
read this netlist in place of their own extraction. The gain
testbench at tt read 0.49307 and 0.49538 V on it against 0.49307 and 0.49537 V on Magic's unmerged
netlist, and one channel over 0.25 ms took 50 s against 64 s.

Drawn core
----------

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
     - Devices matched by LVS
     - Notes
   * - spanull_multiplier
     - 117,018
     - 27 devices, 14 ports
     - signal pair 8 + 8 units and quad 4 x 4 units in common centroid; loads as four series segments
       and low-pass arms as two, each pair interdigitated with dummies; 72 MIM plates
   * - spanull_compensator
     - 92,122
     - 59 devices, 12 ports
     - fast and track quads each a 2 x 4 common-centroid array with dummies; 55 + 1 MIM plates

Magic extracts about 5.8 pF between the multiplier's outp and outn in addition to the 72 MIM
devices, the metal4 over metal3 overlap inside each plate counted again beside the MIM itself. It
adds about 4 % to the low-pass capacitor in every extracted run. The series segments add about
0.4 % to each load and 0.3 % to each arm, from the extra contact heads.
