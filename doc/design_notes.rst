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

Noise
-----

The noise estimate is dominated by the sidebands of the carrier at the multiplier's signal input,
which the reference demodulates into the band. Before the change below, the noise testbench read
5.65 aF at ss_cold, 5.54 aF at tt and 5.41 aF at ff_hot (``signoff sim signoff/spanull.toml noise``
at each corner on the circuits of commit a5ee3d5, front end from its schematic), against the 5 aF
stretch row. Its sideband noise, split device by device (the same deck with ``.noise`` summaries
over both sidebands, working tree of 2026-12-21), showed that half of it did not come from the front
end at all:

.. list-table:: Sideband noise power at the multiplier input by device group, ss_cold
   :header-rows: 1

   * - Group
     - Before (%)
     - After (%)
   * - bias block (through the compensator's corn reference)
     - 30.7
     - 11.2
   * - compensator and its corn reference
     - 23.9
     - 8.7
   * - front end input pair
     - 12.4
     - 22.0
   * - front end output sinks
     - 6.4
     - 11.2
   * - front end fold sources
     - 6.2
     - 11.0
   * - front end CMFB steering sources
     - 4.2
     - 7.5
   * - front end cascodes and other devices
     - 2.8
     - 5.0
   * - multiplier correction sinks
     - 4.6
     - 8.2
   * - multiplier signal pair
     - 3.0
     - 5.3
   * - multiplier, other devices
     - 5.6
     - 9.9
   * - total, rms at the multiplier input over both sidebands
     - 7.05 uV
     - 4.37 uV

The correction pair's reference gate ``corn`` is made in the compensator by a 575 kOhm resistor and
an lvt diode fed by a 1 uA sink, about 0.6 MOhm in all, and it was decoupled by one 1.8 pF plate.
The current noise of its sink and of the bias chain behind it therefore appeared at ``corn`` near the
carrier, and the correction pair turned it into noise at the signal input (kc = 0.1), which the quad
demodulates like signal. ``corn`` now carries 12.6 pF (seven plates, a whole column of the
compensator's MIM array), 126 kOhm at 100 kHz, and the integrator takes the array's 56th plate
(101 pF instead of 99 pF, which moves the loop corners by 2 %). The front end was not resized and
the supply current did not change.

Both columns above have the front end from its schematic and the core extracted, and were run with
the kit's HSPICE compatibility (ngbehavior=hsa) as signoff runs them. The noise testbench then reads
3.60 aF at ss_cold with the front end from its schematic and 3.64 aF with the front end extracted
(``signoff sim signoff/spanull.toml noise --corner ss_cold``, working tree of 2026-12-21); the
sign-off run's figures at every corner are in the README. A hand run without ngbehavior=hsa reads
the same channel quite differently (the multiplier's static gain 13 % higher, and the kit's models
bin a device of nf fingers by its whole width, which moves the front end's mirrors by 10 to 30 %
and its output common mode by 0.2 V), so scratch decks must set it.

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

The table above is from the circuits before the correction reference ``corn`` was decoupled
(see Noise). In the sign-off run of commit bfbbb86 the ready testbench at acq = 3 read
residual_settled_us of 65 us at tt, 115 us at ss_cold and 85 us at ff_hot; in the sign-off run of
commit e3a7dec, with 12.6 pF on corn, it read 75, 135 and 95 us, and in those of commits ecb1a2d and
815e8af (the README's table), with the track core of the section below, it reads 95, 135 and 85 us. Fast mode ends
at times set by the sequencer alone, so the margin at ss_cold is now 50 us for acq = 0 (70 us before)
and grows by 40 us a code. The acquisition count N = 16 + 4 acq was chosen so that every code keeps
at least two fast time constants (about 55 us) at ss_cold; acq = 0 no longer does, which is design
review W1 and stands open. 50 us still covers an offset at the full correction range of 30 mV, which
needs tau ln 1.5, about 11 us, more than the testbench's 20 mV. The testbenches run at acq = 3 (ready at 475 us), and the
ready time for code acq is 355 + 40 acq us, so every code meets 1 ms and codes 0 to 3 meet 500 us.
With the compensator's bias sink a tenth as wide (the planted fault), the residual is still 11 mV
when the run ends and the ready row reads 1195 us at tt (a hand run of the patched copy on the
circuits of commit 838c4d2, before the bias core was brought back to 1 uA; the sign-off run's fault
check repeats it on the final circuits).

With the integrator preset to vdd after 100 ms off at ff_hot (``make dr7``, design review DR7), the
ready testbench still reads 475 us: the output settles within 5 mV at 159 us instead of 101 us and
the residual within 1 mV at 115 us instead of 85 us, and 0.25 mV is left at the signal input in both
runs.

Track loop with the reference running
-------------------------------------

In track mode corp is driven by the compensator's track core alone. Its quad runs on a 6 nA tail
with the reference on the lower pair, and each quad source (cat, cbt) carries a bleed of a quarter
of the tail, so the pair that the reference turns off keeps conducting and its source moves by only
about 50 mV at each edge of the reference. The quad's output currents reach corp through mirrors
that copy 1/256 of them (32 unit fingers of W = 2 um and L = 2 um against eight units in series, on
both sides), which keeps the loop's corner below 2 Hz while the quad runs on nA. The sink into corp
is a cascode of four units, and in track the middles of the fast branch's output switches are held
at corn, so that neither the sink's drain voltage nor the fast branch's leakage pulls corp.

The comp_track testbench holds corp 10 mV either side of corn with the reference running and reads
the current that the compensator drives into it after 2.5 ms. comp_loop finds the same loop's
corner with the reference held high or low. With the compensator extracted, in the sign-off runs of
commits ecb1a2d and 815e8af (the same figures):

.. list-table::
   :header-rows: 1

   * - Corner
     - Transconductance, reference running (pA/V)
     - Corner, reference running (Hz)
     - Corner, reference held (Hz)
     - Current into corp at corn (pA)
     - corp's null from corn (mV)
   * - tt
     - 264.0
     - 0.394
     - 0.800
     - -0.008
     - -0.03
   * - ss_cold
     - 297.2
     - 0.397
     - 0.790
     - +0.019
     - +0.07
   * - ff_hot
     - 254.4
     - 0.427
     - 0.868
     - -0.413
     - -1.62

With the reference running the loop keeps about half of the gain that it has with the reference
held. Most of the difference is mult_chop (0.68 at tt): a correction reaches up - un as a square at
the carrier, where the low-pass arms load the multiplier's outputs. The rest, about a quarter, is
lost in the track core, whose tail must move cat and cbt (78 fF of wiring each in the drawing) at
every edge of the reference. With no mismatch corp settles within 1.7 mV of corn at every corner,
0.17 mV at the signal input (kc = 0.1), with a time constant of 0.37 to 0.40 s, so the loop holds
the calibration after ready. The offset testbench solves the closed track loop, so the track core's
own mismatch is part of its samples. The model's comp_track is measured with the reference held
high (``model_static.sp``) and leaves out the track core's own loss, so the model's track loop runs
about 1.4 times faster than the transistors' with the reference running.

Reference watchdog
------------------

The sequencer is clocked by the reference, so when the host's reference and carrier stop after
ready it cannot notice, and ``ready`` would stay high over an output that drifts (design review
DR27). The bias block therefore holds a missing-edge detector. Each of two 2.2 pF MIM capacitors is
recharged to vdd by a PMOS switch in one phase of ``refclk`` and drained by a 0.1 uA sink, a tenth
of the bias core's m1, in the other. While the reference runs each capacitor falls by about 0.25 V
in a half period and is recharged; when the reference stops in either phase, one capacitor drains
through the threshold of a kit nand2 in about 20 us and ``ref_lost`` rises. ``ref_lost`` joins
``en`` in the sequencer's asynchronous clear, so ``bias_en``, ``ready`` and the rest fall at once.
Clamps hold both capacitors at vdd while ``bias_en`` is low, so ``ref_lost`` falls again once the
clear has taken ``bias_en`` down, and the watchdog draws nothing in power-down. With the reference
still stopped the sequencer stays off; when it returns, the synchronizer starts over and the channel
calibrates again as after enable.

The ref_loss testbench (bias block and the co-simulated sequencer, acq = 0) stops the reference low
after ready, restarts it, and stops it high after the second ready. ``signoff sim
signoff/spanull.toml ref_loss`` at each corner, each with 0 and 70 C at 1.62 and 1.98 V (working
tree of 2026-12-21), gave:

.. list-table:: Ready after the last reference edge, in reference periods
   :header-rows: 1

   * - Corner
     - Corner's own supply and temperature
     - Over 0 and 70 C at 1.62 and 1.98 V
     - Ready fell while the reference ran
   * - tt
     - 2.17 to 2.18
     - 1.76 to 2.57
     - never
   * - ss_cold
     - 2.86
     - 2.29 to 3.33
     - never
   * - ff_hot
     - 1.60 to 1.63
     - 1.32 to 1.92
     - never

The limit is five periods. The shortest trip, 1.3 periods at ff and 70 C, still leaves 2.6 times
the longest half period that the capacitors see while the reference runs. A reference with a
duty cycle far from 50 % shortens that margin on one side; the specification's reference is a
square wave. The supply testbench's power-down current at ff_hot with the watchdog in place read
0.068 and 0.075 uA (with and without the reference running), as before.

Runs kept out of CI
-------------------

``make static-range`` (working tree of 2026-12-21, front end and core extracted, ss_cold at
1.62 V, Cp = 3 pF) ramps dC at 45 fF/ms through both swing limits and averages the crossing of
each limit on the way out and on the way back, which read 33.7 fF and -33.7 fF. That mean does not
give a static range. After the overdrive beyond the limit the output comes back early, so the
return crossing lies as far out as the outward one and the low-pass lag of about 3 fF stays in the
mean. A static mismatch of 13.7 fF beside 20 fF of signal at ss_cold and 1.62 V brings the output
closer than 200 mV to the rail, with either sign. No static range is quoted until a run reads held
levels without overdrive.

``make dr8`` (working tree of 2026-12-22, the compensator's schematic): the fast branch's leakage
into corp in track mode is below 3e-15 of the track output current at every corner, against the
tenth that the plan allows, because the switch next to corp sees only corp - corn, which the deck's
closed loop leaves at a few mV. The deck does not show the leakage with a correction of tenths of
a volt across that switch.

``make dr9`` (final circuits, core extracted): 1 mV at 100 Hz at a signal-pair gate leaves 5.4 uV
at 100 Hz at the output, 45.4 dB below the tone at the gate and 73.5 dB below what the
static-reference path (gain 25.6) would pass. The earlier circuits of commit 838c4d2 left 3.8 uV.

Cp imbalance (the second part of ``make dr2``, final circuits): 30 fF more on one electrode at
Cp = 3 pF moves the output by 0.14 mV at tt, 4.7 uV per fF of imbalance, because the input
common-mode loop holds the electrodes' carrier swing near 3 mV.
In the run after the repair of design review DR26 (``JOBS=2 make dr2`` on the working tree of
2026-12-21, tt), which simulated the front end from its extraction as it stood in that tree, the
same imbalance moved the output by 1.89 mV, 63 uV per fF, thirteen times the figure above. It was
run again on the final front end (``tclsh scripts/records.tcl cp_imbalance``, working tree of
2026-12-21, tt) and read 1.894 mV again. The electrodes' carrier swing itself hardly moved (the
frontend_loop testbench's vx_mv reads 6.5 mV at tt with the front end extracted against 5.8 mV from
its schematic), so the rise comes from the phase of that swing or from a path that the drawing
added; the cause was not found. At 63 uV per fF, 30 fF of imbalance stays well inside the offset
budget, and the datasheet quotes the new figure.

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

After the repair of design review DR26 the first part was run again (``JOBS=2 make dr2`` on the
working tree of 2026-12-21, tt, multiplier and compensator extracted, front end from its schematic
as it stood in that tree). The netlists changed since the run above, and the same seeds give other
offsets, so the samples do not compare one by one. Eight samples agree within 1 mV and two do not, by +1.19 and +1.50 mV. The differences
have a mean of +0.35 mV and a sigma of 0.69 mV, and the running channel's ten offsets a sigma of
3.0 mV against the testbench's 2.6 mV.

.. list-table::
   :header-rows: 1

   * - Seed
     - Offset testbench (mV)
     - Running channel (mV)
     - Difference (mV)
   * - 1
     - -2.347
     - -2.598
     - -0.251
   * - 2
     - 0.797
     - 1.990
     - 1.193
   * - 3
     - 1.252
     - 2.747
     - 1.495
   * - 4
     - 1.517
     - 2.103
     - 0.586
   * - 5
     - -3.000
     - -2.854
     - 0.146
   * - 6
     - 0.215
     - 0.653
     - 0.439
   * - 7
     - -6.111
     - -6.114
     - -0.002
   * - 8
     - 2.866
     - 2.562
     - -0.304
   * - 9
     - -1.509
     - -2.142
     - -0.633
   * - 10
     - -0.561
     - 0.320
     - 0.882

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
testbench at five crossings of the ranges (front end and core extracted, working tree of
2026-12-22). Every figure meets its row at every crossing except those of the front end at ss, 0 C
and 1.62 V with resistors and capacitors low, described below:

.. list-table::
   :header-rows: 1

   * - Testbench
     - Worst over the crossings
     - Where
   * - startup (bias_settle_us)
     - 9.16 us
     - ss, 0 C, 1.62 V, passives low
   * - frontend_loop, frontend_cmfb (phase margin)
     - 81.4 deg, 58.0 deg (input common-mode loop)
     - ff, 70 C, 1.98 V, passives high; ff, 70 C, 1.62 V
   * - comp_loop (phase margin, track corner with the reference held)
     - 83.1 deg, 1.24 Hz
     - ff, 70 C, 1.62 V; ff, 0 C, 1.98 V
   * - comp_track (track corner with the reference running)
     - 0.18 to 0.66 Hz, corp's null within 2.7 mV of corn
     - ss, 70 C, 1.62 V and ff, 0 C, 1.98 V
   * - buffer_loop (phase margin)
     - 67.4 deg
     - ss, 0 C, 1.62 V, passives low
   * - swing at 1.62 V (top, bottom)
     - 39.2 mV, 9.2 mV
     - ss 70 C; ff, 70 C, 1.62 V
   * - offset with no mismatch
     - 0.84 mV
     - ss, 0 C, 1.62 V, passives low
   * - noise
     - 4.19 aF
     - ff, 70 C, 1.98 V, passives high

The crossings are ss at 70 C and 1.62 V, ff at 0 C and 1.98 V, ff at 70 C and 1.62 V, ss at 0 C and
1.62 V with resistors and capacitors low, and ff at 70 C and 1.98 V with them high. At 1.98 V the
swing testbench reads 90 to 176 mV of headroom (the row is set at 1.62 V).

At ss, 0 C and 1.62 V with resistors and capacitors low the drawn front end does not work as its
schematic does. The operating point of frontend_loop needed source stepping there, and at it the
charge amplifier's loop gain at 100 kHz is 3.2 at Cp = 0 (17 to 19 at the other crossings), the
crossover 0.33 MHz and the electrodes' carrier swing 139 mV. frontend_cmfb's input common-mode loop
has no crossover at Cp = 3 pF, so its measure fails and the run is void. The same frontend_loop deck
with the front end from its schematic reads a loop gain of 136 and a swing of 4.7 mV (a hand run of
the crossing's deck with the schematic in place of the extraction). The cause was not found, and
the case stands open in ``signoff/pending``. The earlier crossings, with the front end from its
schematic, found no operating point for the offset testbench at this crossing (see the design
failures) and, after the fix, met every row. A hand run of the bias block alone at ff, 70 C and
1.62 V had earlier found the core off in its operating point; the startup testbench there starts
in 8.4 us.

Real-number model
-----------------

The model (``model/spanull_channel_model.sv``) steps the channel every 500 ns: the front end's
charge gain on the carrier with its DC high-pass, the multiplier as mult_a tanh(vin / mult_vs)
times the sign of the reference, the first-order low-pass, the compensator integrating up - un
times the reference (in fast mode less comp_null, where its own fast loop settles) at its fast or
track rate through comp_range tanh(x / comp_range) into a correction limited to corr_limit, and the buffer's gain and output limits. up and un sit between
the 100 kOhm loads and the 200 kOhm low-pass arms, whose capacitor is a short at the carrier. A
static imbalance at the signal input, which the reference chops into a square, therefore keeps only
mult_chop of the multiplier's conversion at up - un, while the baseband keeps all of it. The model
forms up - un as mult_chop times the multiplier's output plus (1 - mult_chop) times the low-pass
output.

The correction enters the signal input through kc, and loop_sign sets the direction in which the
integrator runs: it is the sign of the correction's effect at the signal input (the output's
phasors for the correction and for the signal, both at 10 Hz) times the sign of the correction that
a positive imbalance drives (the loop deck). While zero is high, corp and corn are joined and move
together. In power-down corn's generator is off and pulls both up through the zero switch, and with
the bias on the fast integrator moves both by comp_share of its drive while corn's generator pulls
them back to corn's rest. When zero falls, corn returns to its rest with the time constant corn_tau
and corp keeps its level, so whatever the two carried becomes correction. The model holds that
shared move as one state. It starts at off_start when zero rises in power-down, approaches
off_level with off_tau until the bias comes on, and then leaks away with (1 - comp_share) /
corn_tau. Both levels are given in the units of the correction, where a positive value lowers the
signal input.

The model testbench measures every parameter at the corner, runs the model in Verilator, and
compares it with the transistor channel on the gain at 20 fF and 100 Hz and on the acquisition of
the null testbench's offsets. Its figures from the sign-off runs of commits ecb1a2d and 815e8af (the
same figures):

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - fe_gain, front end in phase with the carrier (mV/fF)
     - 1.512
     - 1.340
     - 1.720
   * - mult_a, tanh amplitude at up - un (V)
     - 1.120
     - 1.056
     - 1.224
   * - mult_vs, tanh scale at the signal input (mV)
     - 84.4
     - 79.2
     - 93.4
   * - mult_chop, share of the conversion kept by a chopped imbalance
     - 0.683
     - 0.680
     - 0.688
   * - lp_hz, low-pass corner at the output (Hz)
     - 2229
     - 1800
     - 2833
   * - buf_gain, up - un to the output at 10 Hz
     - 1.910
     - 1.909
     - 1.911
   * - kc, correction gain
     - 0.1012
     - 0.1010
     - 0.1015
   * - comp_fast, comp_track, integrator rates (1/s)
     - 55200, 3.52
     - 42400, 3.50
     - 70700, 3.81
   * - comp_null, demodulated up - un where the fast loop settles (mV)
     - -2.02
     - -1.45
     - -2.94
   * - comp_range, fast slew over comp_fast (V)
     - 0.304
     - 0.268
     - 0.341
   * - corr_limit, smaller of the two corrections' ends (V)
     - 0.709
     - 0.473
     - 0.937
   * - comp_share, integrator's share of the capacitance on corp and corn
     - 0.890
     - 0.904
     - 0.875
   * - corn_tau, corn's return (us)
     - 9.16
     - 11.29
     - 7.23
   * - off_start, off_level, corp's level in power-down as correction (V)
     - 0.100, -0.589
     - -0.118, -0.569
     - 0.410, -0.592
   * - off_tau, its time constant in power-down (us)
     - 71.4
     - 91.1
     - 52.6
   * - loop_sign (correction's effect, compensator)
     - -1 (+1, -1)
     - -1 (+1, -1)
     - -1 (+1, -1)
   * - Model at 20 fF, 100 Hz, read at the peak (V)
     - 0.4736
     - 0.4224
     - 0.5318
   * - Transistor channel at 20 fF, 100 Hz, read at the peak (V)
     - 0.4736
     - 0.4230
     - 0.5320
   * - gain_error_db
     - 0.0007
     - 0.0111
     - 0.0018
   * - band_high_hz
     - 2234
     - 1806
     - 2837

comp_range and corr_limit come from ``model_loop.sp``, where 150 mV of either sign at the signal
pair overdrives the multiplier and the released integrator slews at 17.05 and 16.77 V/ms at tt
until corp reaches a rail, at -0.709 and +1.072 V from corn. Both take the slower and the smaller of
the two sides. At ss_cold the lower end is 0.473 V, well inside the +-0.6 V that the model used
before.

mult_chop is the demodulated mean of up - un for 2 mV at the signal pair with the reference
switching (``model_chop.sp``), over the tanh's slope mult_a / mult_vs. At tt 2 mV gives 18.1 mV,
9.07 V/V against a slope of 13.27 V/V. The third chain of the loop deck runs fast mode with zero
high from 5 to 15 us. corp slews at 15.1 V/ms with corn attached and at 17.0 V/ms alone at tt,
which gives comp_share, and corn lies 122 mV and 41 mV below its rest 1 and 11 us after zero
falls, which gives corn_tau. A third chain of the chop deck closes the fast loop with no imbalance
while the reference runs, and the demodulated up - un where it settles (mean over 150 to 200 us) is
comp_null, -2.02 mV at tt. The model's fast drive runs on up - un less comp_null. In the fourth
chain of the loop deck the bias stays off and zero rises at 1 us. corp lies -0.063, +0.136 and
+0.274 V from corn's rest (taken with the bias on) at 5, 31 and 57 us at tt, and a first-order fit
through the three gives off_start, off_level and off_tau. The drift is not first-order, and a fit
through 5, 45 and 85 us missed the level at which the acquisition deck's bias comes on, about
30 us after zero rises, by about 30 mV. In a hand run of the acquisition deck at ff_hot on the
circuits of commit 7693777 that also saved corp and corn, corp stood 25 mV above corn's rest at that
moment, where the fit through 5, 31 and 57 us of the run above gives 20 mV and the earlier fit
gave 51 mV.

Both gain figures are the output over 100 us at the 20 fF cosine's peak, 0.75 ms after the carrier
returns, less the output over the 10 us before it returns, read by the same lines
(``parameters::peak_amplitude``) from the two outputs. The model's least-squares fundamental at
100 Hz reads 0.068 dB above its own peak reading at every corner, which was the bias of an earlier
comparison that set the fundamental against the transistors' peak reading. fe_gain is half
the in-phase output's change between +1 and -1 fF, because the drawn front end couples the carrier
unequally into sp and sn. A fixed 1 fF read that coupling as 3.6 % more gain at tt, and
gain_error_db read 0.29 dB until the deck took the difference.

The loop does not set a lower band edge. The compensator multiplies the demodulated output by the
reference a second time, so the sensor's signal reaches the integrator at the carrier and averages
out, while an imbalance at the signal input, chopped by the quad, reaches it at DC. The model
testbench searches down to 0.01 Hz, one 100 s period of the model, with a 5 us step against a
100 Hz reference at the same step (about 35 s of Verilator). The model's gain at 0.01 Hz lies
0.0087, 0.0134 and 0.0054 dB above its gain at 100 Hz, so band_low_hz prints 0.01 Hz as the bound
on the edge that it is. The track corner (0.39 to 0.43 Hz with the reference running) is the loop's
corner for offsets, not for the signal.

``make band-low`` backs the lower end with the transistors. One channel run at tt moves the sensor
from the carrier's return (200 us) along a quarter period of a 20 fF sine, at 10 Hz and at 100 Hz,
and reads the output over 100 us at the sine's peak, 25 ms and 2.5 ms later, less the output before
the carrier returns. A full period at 10 Hz would cost about 100 ms of channel, three hours or more
at 100 to 135 s of CPU per simulated ms, so the record shows what the first 25 ms of slow motion
do, which covers every high-pass of the signal path above a few Hz but not the track loop (time
constant about 0.2 s). In the run of ``make
band-low`` at tt on the circuits of commit a5ee3d5 (front end as schematic, core extracted, with
this testbench's deck of 2026-12-21) the output read 0.496464 V at 10 Hz and 0.495521 V at 100 Hz,
0.0165 dB more at 10 Hz. The low-pass alone, whose lag at 100 Hz lowers the reading at the peak by
cos^2 of 2.6 degrees, accounts for 0.0175 dB of that. The runs took 2914 s and 243 s on one core,
115 s of CPU per simulated ms at 10 Hz.

The loop figure is the time from the rise of bias_en (the start of acquisition) to the end of the
last reference period whose mean residual at the signal input reaches 1 mV, at acq = 0 with the
null testbench's offsets (the model carries only the +20 mV at the signal input). The transistors'
residual is up - un demodulated by the reference, over the gain that a 2 mV step of the injected
offset at 240 us shows in track mode, and both searches end there. The 290 us of channel take about
a minute beside the other decks, and the whole testbench took about 6 minutes on a shared machine.
The acquisition times come in whole reference periods, so the figure moves in steps of 10 us.

.. list-table:: Acquisition, model against transistors (same runs as the parameters above)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - acquire_model_us
     - 70
     - 110
     - 60
   * - acquire_transistor_us
     - 70
     - 110
     - 60
   * - acquire_error_pct (row model_acquisition, at most 20)
     - 0.0
     - 0.0
     - 0.0
   * - Transistors' demodulated up - un per volt at the signal input
     - 8.62
     - 8.62
     - 8.56
   * - Model's, mult_chop mult_a / mult_vs
     - 9.06
     - 9.07
     - 9.02

The mean residual in each period from the rise of bias_en, in mV, from the same runs:

.. list-table::
   :header-rows: 1

   * - Period (us)
     - 0-10
     - 10-20
     - 20-30
     - 30-40
     - 40-50
     - 50-60
     - 60-70
     - 70-80
   * - tt, transistors
     - 18.59
     - 20.49
     - 14.58
     - 7.44
     - 4.04
     - 2.28
     - 1.31
     - 0.74
   * - tt, model
     - 20.00
     - 20.00
     - 14.99
     - 7.99
     - 4.36
     - 2.40
     - 1.31
     - 0.68
   * - ss_cold, transistors
     - 19.24
     - 20.67
     - 19.62
     - 15.88
     - 11.78
     - 8.41
     - 5.91
     - 4.12
   * - ss_cold, model
     - 20.00
     - 20.00
     - 19.90
     - 17.31
     - 13.39
     - 9.73
     - 6.82
     - 4.67
   * - ff_hot, transistors
     - 18.69
     - 20.33
     - 8.48
     - -0.39
     - -1.49
     - -1.20
     - -0.82
     - -0.57
   * - ff_hot, model
     - 20.00
     - 20.00
     - 9.34
     - 0.12
     - -1.25
     - -1.09
     - -0.79
     - -0.59

The row is met at every corner with no difference. The two agree within 0.4 mV in every period at
tt and ff_hot, where both overshoot to about -1.3 to -1.5 mV after zero falls. At ss_cold the
model's residual runs up to 1.6 mV above the transistors' while it falls and meets it by 110 us.
In a scratch run of the acquisition deck at tt on earlier circuits that also saved corp and corn,
the transistors' residual moved by about 0.105 mV per mV of corp - corn between 60 and 110 us
(period means, corp - corn from -0.12 to -0.19 V), where the model keeps kc = 0.101 measured at
zero. That curvature of the correction pair and the -20 mV on refp, which the model does not carry,
are the likely remaining terms. The fast loop's own null it does carry (comp_null): the
transistors' residual settles at -0.08, +0.20 and -0.24 mV at tt, ss_cold and ff_hot, and at
ff_hot that null alone decides whether the overshoot reaches the 1 mV of the measure.

The corp level that power-down leaves matters beyond this comparison. With the bias off and zero
high, corp and corn drift up together, toward 0.59 V above corn's rest at tt in the fit over the
first 60 us, so after a long power-down the correction left at the release of zero works against
the loop. In a scratch run of the model with off_start set to off_level (the tt parameters of the
run of commit e3a7dec) acquisition took 100 us against 60 us. This was not checked on the
transistors.

Record of the attempts on the row model_acquisition. Earlier runs on 2026-12-21, with the model
converting a static imbalance at mult_a / mult_vs and corp and corn starting from corn's rest,
read 60 / 40 us (50 %) at tt, 70 / 90 us (22 %) at ss_cold and 50 / 60 us (17 %) at ff_hot, and a
later run at tt 60 / 50 us (20 %). The attempt recorded here added mult_chop, comp_share, corn_tau
and the power-down drift, each measured by the model testbench at the corner. With the first three
but no drift (runs at 13:53, 13:59 and 14:05 UTC on the working tree) the model read 40 / 50 us
(20 %) at tt, 60 / 110 us (45.5 %) at ss_cold and 60 / 70 us (14.3 %) at ff_hot, because the
model's corp and corn started at corn's rest while the transistors' stood 0.08 V above it at tt
and 0.18 V at ss_cold.
With the drift the model read 60 / 50 us (20 %), 110 / 110 us and 60 / 70 us (14.3 %) in the
sign-off run of commit e3a7dec. Once fe_gain was taken from the change between +1 and -1 fF,
gain_error_db read 0.0016, 0.023 and 0.0019 dB in the runs without the drift and 0.0015, 0.0086
and 0.0019 dB with it. The transistors' own acquisition time at ss_cold moved from 90 to 110 us
between the earlier runs and these, while the drawn front end and the compensator were being
changed in the same tree. After the track core was mended the row failed at ff_hot (40 / 60 us);
the drift's fit over its first 60 us and comp_null gave the table above (design failures, section
Track loop with the reference running). The typical parameters of the sequencer testbench come from
the tt run above.

``make model-record`` also records the model alone over the band and over full scale. In its runs
on the tree of commit fa91633 the gain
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

In these runs the transistor figure was the output at the cosine's peak less its rest level, and
the model's its highest output less vdd/2. From 10 to 30 fF the two compress alike (0.943 against
0.944 of a straight line from 10 fF), and the model sat a constant 0.07 dB high.
``scripts/model_record.tcl`` now reads both at the peak, as the model
testbench does, and has not been run since. At 40 fF both sit at the output limit, which the model
takes from the transistors, so that point shows only the clip.

Netlists of the drawn core
--------------------------

Magic writes every drawn finger as its own transistor, and the channel's transients ran 23 %
slower on that netlist than on the schematic. ``make layout`` therefore extracts each drawn cell
with Magic and merges the fingers that share every terminal, model and length into one device
with nf fingers, adding the diffusion areas and perimeters on each side
(``scripts/merge_fingers.tcl``). Every parasitic capacitor is kept, and the inner nets that the
layout scripts label (such as jp, jn, tail, xf and yf) keep their names. signoff's pex check hands
this netlist to the testbenches in place of its own extraction, and it must match the schematic and
hold at least half of Magic's capacitance. The lvs check does not read it: Magic extracts the
flattened GDS again and netgen matches that extraction against the schematic. The gain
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
     - 123,860
     - 28 devices, 14 ports
     - signal pair 8 + 8 units and quad 4 x 4 units in common centroid; loads as four series segments
       and low-pass arms as two, each pair interdigitated with dummies; 72 MIM plates in eight
       columns of opposite orientation, ABBAABBA
   * - spanull_compensator
     - 102,591
     - 81 devices, 12 ports
     - fast and track quads each a 2 x 4 common-centroid array with dummies; track output mirrors of
       32 unit fingers against eight units in series on each side; 56 + 7 MIM plates with their
       bottom plates on vdd

The areas and device counts come from signoff runs of each cell's configuration, the multiplier's
on the working tree of 2026-12-21 and the compensator's on that of 2026-12-22. netgen's report
lists 42 and 93 devices, which include one device for each port. The schematic's 28 and 81 devices
are matched after parallel devices (the fingers of a
transistor, the plates of a MIM array) and series resistors (the segments of a load or an arm) are
merged and shorted dummies dropped.

LVS compares devices and their connections. Device sizes must agree within 1 %, and only ``m``
multiplies a schematic device (``nf`` does not, so the netlists give a transistor's total width). A
MIM's top plate is its first terminal, and the orientation is compared: with the integrator's
plates turned round in the schematic alone, the compensator's lvs check failed on the plate
terminals at corp and vdd (a scratch copy, ``signoff run signoff/spanull_compensator.toml --only
lvs``). Resistor bodies are not compared, so a resistor drawn at the wrong length passes LVS, and
the low-pass fault is caught by the model testbench instead. Taps are wires. signoff's drawn checks
leave out antennas, the voltages across devices and gates that float in the schematic too.

Magic extracts about 5.8 pF between the multiplier's outp and outn in addition to the 72 MIM
plates, the metal4 over metal3 overlap inside each plate counted again beside the MIM itself. It
adds about 4 % to the low-pass capacitor in every extracted run. The series segments add about
0.4 % to each load and 0.3 % to each arm, from the extra contact heads.

Node capacitances of the drawn core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Design review DR26 found three imbalances in the first drawing: the integrator's MIM bottom plates
on corp, all 72 low-pass bottom plates on outn, and reference tracks beside one side of several
pairs. The integrator's plates and the corn decoupling plate now have their bottom plates on vdd.
The low-pass array is eight columns of nine plates in the order ABBAABBA, where an A column has its
bottom plates on outn and a B column on outp. In the bands of tracks and among the spines every
pair now has a grounded track on either side, so a reference or logic track is never the neighbour
of one side alone. Only the bands above the multiplier's resistor bars and both bands of the
compensator's resistors, which carry nothing but the resistors' own nets, keep their order. Two placement changes were also needed (the design failures,
section Drawn core).

The figures are Magic's wiring capacitance in the netlists of ``make layout``, read with
``tclsh scripts/node_caps.tcl build/layout/CELL.spice PAIRS NETS`` (MIM devices and diffusion are
not counted). The figures before the repair come from the layout of commit a5ee3d5, whose inner
nets were unnamed and are named by hand from their devices (``OLD=NEW`` arguments). Both sets ran
on the working tree of 2026-12-21.

Total capacitance of each node (fF):

.. list-table::
   :header-rows: 1

   * - Cell
     - Node
     - Before
     - After
   * - spanull_multiplier
     - outp, outn
     - 6004, 6973
     - 6496, 6501
   * - spanull_multiplier
     - to vss from outp, outn
     - 189, 1161
     - 676, 681
   * - spanull_multiplier
     - sigp, sign
     - 49.9, 48.4
     - 54.8, 56.2
   * - spanull_multiplier
     - up, un
     - 71.1, 64.2
     - 80.2, 80.5
   * - spanull_multiplier
     - jp, jn
     - 116.0, 115.6
     - 131.9, 132.6
   * - spanull_multiplier
     - cp, cn
     - 43.7, 44.3
     - 54.5, 54.2
   * - spanull_multiplier
     - corp, corn
     - 16.3, 16.3
     - 20.0, 20.2
   * - spanull_compensator
     - corp, corn
     - 5371, 145
     - 4646, 156
   * - spanull_compensator
     - to vss from corp
     - 892
     - 192
   * - spanull_compensator
     - up, un
     - 44.5, 58.0
     - 60.9, 62.2
   * - spanull_compensator
     - xf, yf
     - 80.9, 86.7
     - 101.3, 98.9
   * - spanull_compensator
     - xt, yt
     - 71.8, 70.5
     - 80.5, 77.4
   * - spanull_compensator
     - caf, cbf
     - 29.5, 28.5
     - 34.3, 34.3
   * - spanull_compensator
     - cat, cbt
     - 61.8, 57.6
     - 73.9, 72.5

The track core was redrawn later (section Track loop with the reference running): with its larger
output diodes xt and yt now carry 186.0 and 180.6 fF, and with a grounded track between them cat
and cbt carry 78.6 and 77.2 fF, of which 0.72 fF couples one to the other (27.5 fF before), in the
same listing on the working tree of 2026-12-22.

The shields add 5 to 40 fF to vss at each shielded node. What couples to vss now reaches corp
through 0.19 % of the integrator's capacitance (192 fF of 104 pF) instead of 0.86 %. The largest difference of one reference or logic net's coupling
to the two sides of a pair (refp, refn, bias_en and enb, and in the compensator also fast, fastb and
zero), in fF:

.. list-table::
   :header-rows: 1

   * - Cell
     - Pair
     - Before
     - After
   * - spanull_multiplier
     - sigp, sign
     - refp, 0.31 against 10.19
     - below 0.01
   * - spanull_multiplier
     - up, un
     - refn, 12.80 against 5.15
     - refn, 0.04
   * - spanull_multiplier
     - jp, jn
     - refn, 2.32 against 3.16
     - refn, 0.02
   * - spanull_multiplier
     - cp, cn
     - refn, 0.80 against 0.01
     - enb, 0.02
   * - spanull_multiplier
     - outp, outn; corp, corn
     - 0.01 or less
     - 0.01 or less
   * - spanull_compensator
     - caf, cbf
     - refn, 8.25 against 0.47
     - refn, 0.05 against 0.52
   * - spanull_compensator
     - cat, cbt
     - refp, 0.36 against 0.07
     - refp, 0.18
   * - spanull_compensator
     - corp, corn
     - fastb, 5.37 against 0.50
     - fast, 1.23 against 0.32
   * - spanull_compensator
     - up, un; xf, yf; xt, yt; sa1, sb1; sa2, sb2
     - 0.03 or less
     - 0.02 or less

The two differences that remain near or above 0.5 fF are no tracks. At caf and cbf each reference
pair device's gate contact sits beside its own drain, refp's at caf and refn's at cbf. At corp the
gates of the fast-mode output switches, which connect to corp alone, sit beside their drains (fast
1.23 fF, fastb 1.13 fF against 0.32 and 0.35 fF at corn).

Front end drawn
---------------

``layout/spanull_frontend.tcl`` draws the front end in the manner of the core, as rows of kit
devices over bands of metal3 tracks, with metal2 spines at the left edge that join the bands and
carry the ports. The input pair is one row of w = 20 um units in the order ABBAABBA between two
dummies. On each side of it, mirrored about the cell's vertical axis, are the common-mode
amplifier's sense inputs, the reset switches, the output cascodes and the cmfb sense pair. The pmos
row above holds the pseudo-resistors, their replica diodes and the reset pmos, also mirrored. The
two rows share one band, and that band is the only place where sp and sn run. Their tracks are
neighbours, start at the same x and end together between the two columns of the capacitor arrays,
so each is 104.6 um long and turns into a 114.6 um riser along both arrays. The carrier T-gate and the park switch
open the lowest nmos row and the upper pmos row at the left edge, beside the pm spine, so none of
their tracks enters the shared band.

The feedback capacitors and the input common-mode stacks are drawn as two common-centroid arrays
in one column right of the rows. Each array has two columns of four units, ordered ABBA on the left
and BAAB on the right, where A is a unit of the sp side (xcfn, or xccmpa under xccmpb) and B one of
the sn side. The stack array is centred on the gap between the sn and sp tracks, and the feedback
array sits above it. The sp and sn risers run on metal3 between the two columns of both arrays,
3.2 um apart, and every unit reaches its own riser on a metal4 stub from the side that faces them.
The sn track crosses under the sp riser on metal2, and sp drops to metal2 at the same x. In each stack the cap_mim_m3_2 unit is mirrored and set so that its contact lies exactly
over that of the cap_mim_m3_1 unit, and its metal4 bottom plate is the electrode that both halves
share. icm_out joins the outer plates of the stacks on metal3 and metal5 along each column's outer
side and reaches them on one metal4 line midway between the sp and sn tracks. The feedback top
plates leave on the outer side to an outn line on metal5 and an outp line on metal4, which are
joined above the array and run over the rows to their spines. xcc, xchold and xrz sit below the rows
with a band of their own. The tail, the top sources and the output sinks are split into parallel
devices in crossed rows, which LVS merges.

Every unit is its own instance in the schematic, because copies made with m share one mismatch
draw. The unit sizes keep each capacitor's total, by the kit's MIM model at its nominal corner,
within 0.1 % of the single plate that it replaces.

.. list-table::
   :header-rows: 1

   * - Capacitor
     - Units
     - Unit (um)
     - Total (fF)
     - Single plate (fF)
   * - xcfn, xcfp
     - 4 cap_mim_m3_1 each
     - 11.03 by 11.03
     - 999.9
     - 999.0 (22.2 um)
   * - xccmpa, xccmna
     - 4 cap_mim_m3_1 each
     - 13.53 by 13.53
     - 1497.2
     - 1496.0 (27.2 um)
   * - xccmpb, xccmnb
     - 4 cap_mim_m3_2 each
     - 13.53 by 13.53
     - 1497.2
     - 1496.0 (27.2 um)

Four units have twice the edge of one plate, so their total moves away from the single plate's at
the capacitor corners, where the kit's edge term changes. At the high corner the feedback units read
0.9 % and the stack units 0.8 % more than a single plate, and at the low corner 0.8 % and 0.6 %
less.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Area
     - 40,514 um2 (181.4 by 223.4 um)
   * - Devices matched by LVS
     - 94 devices and 14 ports
   * - Phase margin at Cp of 0 and 3 pF, tt
     - 80.9 and 85.5 deg
   * - Phase margin at Cp of 0 and 3 pF, ss_cold
     - 81.2 and 85.5 deg
   * - Phase margin at Cp of 0 and 3 pF, ff_hot
     - 80.7 and 85.5 deg

These figures come from ``signoff run -j 2 signoff/spanull_frontend.toml`` on the working tree of
2026-12-21, which ended SIGNOFF PASS. The 94 devices are netgen's count on each side, after the
split devices and the fingers are merged and the two shorted dummies dropped. Magic writes 283
devices before ``scripts/merge_fingers.tcl`` merges them.

Electrode capacitances
~~~~~~~~~~~~~~~~~~~~~~

The capacitances of sp and sn below are Magic's in the netlist of ``make layout``, read with
``tclsh scripts/node_caps.tcl build/layout/spanull_frontend.spice sp/sn carrier pm park reset
reset_b outp outn icm_out tail fold_n fold_p`` on the working tree of 2026-12-21. They hold the
wiring only: the MIM devices and the diffusion are not counted. The inner nets keep their names
because the layout script labels them on a track.

.. list-table::
   :header-rows: 1

   * - Coupling (fF)
     - sp
     - sn
     - Difference
   * - Total
     - 270.42
     - 270.56
     - -0.14
   * - icm_out
     - 139.94
     - 140.12
     - -0.18
   * - Own feedback output (outn for sp, outp for sn)
     - 49.70
     - 48.77
     - 0.93
   * - Other output (outp for sp, outn for sn)
     - 5.48
     - 6.48
     - -1.00
   * - vss
     - 32.48
     - 32.64
     - -0.16
   * - Each other
     - 25.84
     - 25.84
     - 0
   * - Own pair drain (fold_n for sp, fold_p for sn)
     - 5.59
     - 5.87
     - -0.28
   * - tail
     - 5.26
     - 5.21
     - 0.05
   * - reset
     - 0.44
     - 0.45
     - -0.01
   * - reset_b
     - 0.14
     - 0.08
     - 0.06
   * - carrier, pm, park
     - 0
     - 0
     - 0

No capacitor joins either electrode to carrier, pm or park. With each capacitor drawn as one
plate, sp and sn read 237.69 and 236.83 fF in the same way. The arrays add about 33 fF to each
electrode, most of it between sp and sn, because their risers run side by side over both arrays
and their units are neighbours in every row.

Nearly all of the icm_out figure and about 40 fF of each feedback output figure are the metal3 to
metal4 overlap inside the MIM plates, which Magic counts again beside the MIM devices, as in the
multiplier's low-pass capacitor. The extracted channel therefore sees each feedback capacitor about
4.9 % larger and each injection stack about 4.7 % larger than the schematic.

That extra feedback capacitance is what moves the channel's figures between the schematic and the
drawn front end. The gain testbench at ss_cold reads 0.421 V at 20 fF with the front end extracted
(``signoff sim signoff/spanull.toml gain --corner ss_cold``, working tree of 2026-12-21) against
0.4415 V in the sign-off run of commit bfbbb86, 4.6 % lower, so the amplitude row keeps 21 mV to its
0.40 V limit there; the README's table has the sign-off run's figures. The frontend_loop testbench's
replica capacitor cancels only the 1 pF MIM, so the 50 fF beside it stays in the loop as a
feedback path the break does not open: the loop gain it prints at 100 kHz reads 18 at tt with
the front end extracted and 78 from the schematic (about T/(1 + 0.05 T)), while at the 5 to 9 MHz
crossover the same path changes the loop gain by a few percent, so the phase margin (81.6 against
80.0 degrees at tt) is still read correctly. No device was resized for either effect: the overlap
lies where the MIM's own top plate stands between the two metals, so it is taken as Magic's count
rather than a capacitance of the silicon, which was not checked with another extractor.

.. list-table:: Channel figures with the front end from its schematic and extracted
   :header-rows: 1

   * - Figure
     - Schematic front end
     - Extracted front end
   * - noise, tt / ss_cold / ff_hot (aF)
     - 3.38 / 3.60 / 3.27
     - 3.43 / 3.62 / 3.33
   * - gain change between Cp of 0 and 3 pF, worst corner (dB)
     - 0.045 (ff_hot)
     - 0.043 (ff_hot)
   * - amplitude at ss_cold (V)
     - 0.4415
     - 0.4212
   * - offset, mean plus and minus three sigma at ss_cold (mV)
     - -9.5 / +10.5
     - -14.3 / +14.4
   * - offset's carrier-on term at ss_cold, one sigma (mV)
     - 2.48
     - 4.44

The extracted column is the sign-off run of commit e3a7dec (``make test`` in a clean clone). The
noise and offset of the schematic column come from the same circuits with the front end's
``[[cell]]`` entry taken out of a scratch copy of the configuration (``signoff sim
signoff/spanull.toml noise`` and ``offset --corner ss_cold``, and the noise decks of the other two
corners with the schematic put back by hand, with ngbehavior=hsa, working tree of 2026-12-21); the
gain change and amplitude are those of the sign-off run of commit bfbbb86, before the drawing.

The offset row keeps only 0.6 mV to its limit at ss_cold with the front end extracted. Nearly all of
the growth is the carrier-on term: its spread over the 30 samples rose from 2.5 to 4.4 mV one sigma
at ss_cold (2.8 and 2.7 mV at tt and ff_hot), and with no mismatch the drawn front end already gives
0.7 mV at tt, where the schematic gives none. The injection pair's units follow the kit's area law,
so splitting them does not change the pair's own spread; what in the extraction raises the term was
not found, nor why the schematic with the split arrays reads 2.5 mV where the single plates gave
1.5 mV at ss_cold in the sign-off run of commit bfbbb86 (the table at the top of this section). Three fF added between sp and icm_out (0.1 % of one injection
capacitor) moves the carrier-on term by -3.36 mV per fF with the front end from its schematic and by
-3.08 mV per fF with it extracted (``signoff sim signoff/spanull.toml offset --corner ss_cold
--samples 0`` in scratch copies, working tree of 2026-12-21), so the drawn front end does not convert
the injection pair's mismatch more strongly; the larger spread must come from another term. The Cp imbalance figure of ``make dr2`` rose thirteen times on the same drawing (runs
kept out of CI), which points at the same conversion of a carrier-phase imbalance.

The gain testbench at tt read 0.4722 and 0.4743 V with the single-plate front end extracted against
0.4931 and 0.4954 V with its schematic, a fall of 4.2 %. The core's layouts were rebuilt between
those two runs, so the fall is not the front end's alone. With the arrays drawn it reads 0.4715 and
0.4736 V, 0.14 % lower than with single plates, and the change of gain with Cp is 0.0389 dB
against 0.0390 dB. All three runs were ``signoff sim signoff/spanull.toml gain --corner tt`` on the
working tree of 2026-12-21.
