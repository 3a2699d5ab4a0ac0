Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the
specification and the plan. They worked concrete cases by hand and reported the faults that they could
show. A second reading of the plan against the specification added three more cases (S1 to S3). The
first channel and the revised plan were then read again the same way, which gave DR11 to DR17. The
plan was fixed for every case that held. Each case keeps a test or a run, and the last column says
whether it exists now or comes with a later part. The results of the runs kept out of CI are in the
design notes.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - The carrier moves both electrodes in common mode by Vc Cs / (Cs + Cf + Cp + Cin), 0.30 V at
       Cp = 0 and 0.14 V at 3 pF, so the charge seen by dC, 2 dC (Vc - Vx), differs by 2.4 dB
       between the two Cp values.
     - serious
     - Input common-mode feedback in the front end holds (sp + sn)/2 with a loop gain of 10 or more
       at 100 kHz, so Vx stays under 0.03 V.
     - Now: gain bench (cp_change_db at every corner) and frontend_loop (vx_mv at Cp = 0).
   * - DR2
     - The same swing times an imbalance of Cf, Cin or Cp is a differential error at carrier phase
       that the loop cannot null (0.1 % of Cf gives 4.7 mV at the output).
     - serious
     - DR1's feedback cuts it tenfold. Cf mismatch is budgeted at 0.9 mV one sigma, and the datasheet
       will state the output shift per fF of Cp imbalance.
     - Now: make dr2, the channel with the carrier on over 10 mismatch samples against the offset
       testbench of the same seed (seven agree within 1 mV, three differ by up to 1.7 mV; design
       notes), and Cp of 3.00 against 3.03 pF (4.7 uV per fF with the front end from its schematic,
       63 uV per fF with it extracted, in the datasheet).
   * - DR3
     - With the reference held static the closed loop forces up - un to the compensator's own
       offset, so a DC bench reports about -2 Vos of the compensator and hides the load mismatch.
     - serious
     - The offset bench solves four operating points a sample: closed loop at each reference
       polarity, correction held at their mean, open loop at each polarity, mean output.
     - Now: offset bench; make dr3 (+1 % on one multiplier load in a copy). That run at tt with no
       mismatch moved offset_mv from -1.07 to -11.61 mV, a shift of -10.5 mV against the plan's
       9 mV, which assumed a load drop of 0.45 V where the built drop is 0.58 V.
   * - DR4
     - The planned gain chain reached 0.37 V at 20 fF, short of both amplitude rows.
     - serious
     - Cf = 1.0 pF, loads carry only the signal tail, reference of +-0.2 V, buffer gain 2.1.
     - Now: gain bench amplitude_v at every corner.
   * - DR5
     - With the reference fully switched, the injected offsets give only 2.2 mV at the output with
       the loop dead, so an output-offset row cannot catch a dead compensator.
     - serious
     - The null row measures the imbalance left at the signal input, 20 mV with the loop dead.
     - Now: null bench; planted fault with the compensator's output pair swapped.
   * - DR6
     - At ss_cold and 1.62 V a common mode of 0.6 V starves the multiplier tail, and standard PMOS
       and T-switches have no room.
     - serious
     - NMOS front-end input at vocm near 0.8 V shared with the multiplier, lvt devices in tight
       stacks and in the carrier gate.
     - Now: every channel bench at ss_cold; block operating points in the design notes.
   * - DR7
     - A subthreshold compensator is linear to only about +-73 mV, so fast acquisition slews, and an
       integrator left near a rail after a long power-down needs about 400 us.
     - serious
     - zero holds the integrator for the first two periods, and the compensator is linear to
       +-0.25 V in fast mode.
     - Now: null and ready benches at ss_cold, and make dr7 (the ready testbench at ff_hot with the
       integrator starting at vdd).
   * - DR8
     - With a bias ratio of 5000 either the fast tau or the track corner misses, and the off leakage
       of the fast branch rivals the track current at ff_hot.
     - serious
     - C_int near 100 pF, kc = 0.1, track near 0.2 nA and fast near 2 uA, fast branch cut by a
       stacked long switch.
     - Now: comp_loop (track corner at every corner, on the extracted compensator) and make dr8
       (fast branch leakage in track at every corner, on the schematic, because it probes devices
       by name).
   * - DR9
     - .noise at a static reference passes the signal pair's flicker noise to the output and reads
       7 to 14 aF for a circuit whose chopped noise is about 3.5 aF.
     - serious
     - Refer the multiplier like the front end (both sidebands at the carrier), no baseband noise
       from devices ahead of the quad, and a factor of the square root of pi^2/8.
     - Now: noise bench, and make dr9 (a 1 mV tone at 100 Hz at a signal-pair gate).
   * - DR10
     - Sequencer codes N = 8 (acq + 1) gave 80 us of acquisition at acq = 0 and missed 1 ms from
       acq = 10, and flops started unknown with en high at power-up.
     - moderate
     - N = 16 + 4 acq, acq latched on the rising edge of en, en synchronized, unused states to
       off.
     - Now: sequencer bench (``tests/sequencer_tb.sv``) around the channel model at acq 0, 1, 9,
       10 and 15, with acq changed after en rises, en dropped in each state and the reference
       stopped; reset test (``tests/sequencer_reset_tb.sv``); planted fault with the acquisition
       one period short. The bench first showed acq taken two reference edges after en rose, at
       the synchronizer's release; acq is now latched on en's own edge.
   * - DR11
     - The carrier-on error is as large as every DC term together (2.9 to 3.4 mV against 3.0 to
       3.3 mV one sigma), and the nominal DC offset is -1.07 mV at tt and -1.32 mV at ss_cold, so
       the offset row reads 16.8 mV at ff_hot.
     - serious
     - Input common-mode pair of 3 pF a side, stacked on both MIM levels; the nominal offset
       removed at its cause in the buffer's divider and cascodes; the DC terms after the quad cut
       by area (DR13).
     - Now: offset bench at every corner; make dr2 compares the running channel with the offset
       bench sample by sample; make offset-terms gives each block's share.
   * - DR12
     - Exchanging the input common-mode pair every carrier period makes a 6.7 MOhm switched
       capacitor between the electrodes, which pumps the OTA's offset into them and leaves about
       56 mV at the signal pair by ready.
     - serious
     - No exchange. The pair is matched by area instead.
     - None needed while no exchange or chopper is built.
   * - DR13
     - The DC terms after the quad (loads, low-pass arms, the buffer and its network) are about
       3 mV one sigma together, more than the budget left room for.
     - serious
     - Loads of W = 2.85 um, L = 872 um (17 times the area), buffer input pair and fold sources of
       1440 um2 each, network resistors of twice the area. The low-pass arms move the output by
       0.085 mV per percent and keep their size.
     - Now: offset bench; make offset-terms, whose table is in the design notes.
   * - DR14
     - The ready testbench cannot see calibration: offsets ahead of the quad reach the output only
       at the carrier, so a weak or dead fast loop would still pass.
     - serious
     - The ready testbench injects the null testbench's offsets, and ready_us is the latest of the
       ready edge, the output's last entry within 5 mV of final and the residual's last entry
       within 1 mV at the signal input.
     - Now: ready bench at every corner; planted fault with the compensator's bias sink a tenth as
       wide (fails the ready row); make dr14 gives each acquisition code's margin at ss_cold.
   * - DR15
     - The gain moves about 15 % between 1.62 and 1.98 V, leaving 9 to 11 mV of margin on the
       amplitude row.
     - moderate
     - The cause is the bias current, not the reference swing: the sinks' drains follow the supply.
       The core and the sinks are cascoded, and the core's resistor brings the current back near
       1 uA, which centres the amplitude between the corners.
     - Now: gain bench at every corner; the gain at 1.62 and 1.98 V at tt is in the design notes.
   * - DR16
     - A layout fault that only breaks the common centroid keeps every net, so no check can catch it.
     - moderate
     - The layout fault breaks a connection: xmq2's sources on the jn join, which LVS flags.
     - Now: the layout fault of the multiplier's configuration.
   * - DR17
     - A model whose multiplier is a gain times the sign of the reference is linear, so its
       linearity record is a straight line and its 100 Hz gain starts 0.4 dB off.
     - moderate
     - The model's multiplier is a tanh fitted from a block bench at two amplitudes.
     - Now: model bench at every corner (gain_error_db); make model-record compares the model's
       linearity with the transistor channel at 10, 20 and 40 fF at tt.
   * - S1
     - Mismatch of the two input common-mode capacitors injects charge at carrier phase that
       calibration, with the mass parked, cannot remove. By the plan's scaling it is about 20 mV at
       the output one sigma. The kit's MIM mismatch model gives about 0.37 fF one sigma on the
       1.5 pF pair rather than 2.3 fF, so the term is smaller, but it holds: over 30 samples the
       carrier-on error has a sigma near 3 mV at every corner, as large as all the DC terms together.
     - serious
     - The offset bench adds each sample's carrier-on error (.ac at 100 kHz with dC = 0, the
       in-phase front-end output through 2/pi times the static gain) to offset_mv, so the row sees
       it. The pair is enlarged to 3 pF a side (DR11).
     - Now: offset bench, carrier_offset_mv of each sample; make dr2.
   * - S2
     - With en synchronized to refclk, a host that drops en and stops the reference together
       leaves the channel powered, and flops can start in a state with bias_en high.
     - serious
     - en low clears every sequencer flop at once and only its release is synchronized.
     - Now: supply bench measures power-down with the carrier and reference running and again
       after both stop.
   * - S3
     - A signed gain change passes a row that has only a maximum however far the gain falls.
     - moderate
     - cp_change_db is an absolute value in dB.
     - Now: measurement tests with unequal amplitudes in both orders; gain_error_db of the model
       is defined the same way and ``tests/parameters_tests.tcl`` checks it in both orders.

Review of the model, the logic and the testbench changes
--------------------------------------------------------

The model testbench, the real-number model, the sequencer's testbenches, the flow script, the
shorter gain testbench, the merged-finger netlists, the planted faults and the new records were
read by one reviewer who had no part in them, with mutants of the logic, known-answer decks and
transistor runs at tt. The doc/ folder was not part of that reading.

.. list-table::
   :header-rows: 1
   :widths: 6 36 9 27 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The sequencer testbench passed three broken sequencers: a synchronizer cleared only by the
       clock, unused states that hold, and acq latched on the first reference edge after en.
     - moderate
     - Cases added: en low for a fifth of a period, each unused state code written into the
       state register, acq changed before the first edge.
     - Now: sequencer bench; the three mutants give 12, 3 and 59 failures.
   * - R2
     - The flow passed with the four flops that latch acq unclocked and their inputs unconstrained.
     - minor
     - A clock at those flops' clock pins, with both crossings to refclk false paths; the flow
       script fails on any unclocked register or unconstrained endpoint.
     - Now: flow bench.
   * - R3
     - The low-pass fault lowers the upper band edge below 1 kHz only at ss_cold (921 Hz; 1133 Hz
       at tt, 1431 Hz at ff_hot).
     - minor
     - The patch says so. One corner that fails the row is enough for the fault check.
     - Now: the low-pass fault of the channel's configuration.
   * - R4
     - A DC step of the output when the carrier returns would be read as gain by the gain and model
       testbenches.
     - minor
     - None in the circuit: with the sensor still the step is 0.06 mV at tt, -0.37 mV at ss_cold
       and +0.52 mV at ff_hot. A known-answer case shows the effect.
     - Now: measurement test measure_gain_carrier_step.
   * - R5
     - The overload measure printed a negative recovery time for an output that never moved.
     - minor
     - No figure unless the output moves by 0.1 V during the overload.
     - Now: measurement tests for a dead output and a missing net.
   * - R6
     - At 40 fF the model and the transistors both sit at the output limit, which the model takes
       from the transistors, so that point cannot show compression.
     - minor
     - The record adds the transistors at 30 fF.
     - Now: make model-record.
   * - R7
     - The finger merge passed a parameter it does not know (mult) without a word, and no test
       kept fingers with another gate or bulk apart.
     - minor
     - Unknown parameters are refused; cases for another gate and another bulk.
     - Now: tests/merge_tests.tcl.
   * - R8
     - A failed merge left an empty netlist that make then took as current.
     - minor
     - make deletes the target of a failed rule.
     - Now: Makefile.

Review of the signed-off channel and of the plan beyond the specification
-------------------------------------------------------------------------

The signed-off channel was run again from a clean clone, and its layout scripts, extractions, model,
model testbench, sequencer testbenches and flow were read. The plan's two new parts, the rest of
the channel drawn and force feedback with a self-test, were read by one reviewer who had no part in
them. Cases DR18 to DR22 concern force feedback, which is not built yet; their tests come with it.

.. list-table::
   :header-rows: 1
   :widths: 6 36 9 27 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR18
     - An analog hold of the force integrator across power-down leaks its null away under duty
       cycling (10 pA over 100 ms off removes 1 pC, 2 ms on returns about 0.24 pC).
     - serious
     - Force feedback is a mode for continuous operation; no retention is claimed.
     - Waits for the force-feedback mode: the datasheet's statement and the integrator's droop over
       100 ms at ff_hot, recorded.
   * - DR19
     - An unchopped force integrator leaves its own offset (about 10 mV one sigma) and its node
       leakage over gm at the low-pass output.
     - serious
     - Integrator chopped at input and output on the same reference edges; node leakage under
       about 0.4 pA at ff_hot.
     - Waits for the force-feedback mode: block testbench of the integrator's offset over 30
       samples and of its node leakage.
   * - DR20
     - The self-test step plus the null of a 20 fF rest offset exceed the followers' range at
       1.62 V, so a good part fails its self-test.
     - serious
     - Step of 0.1 V with its sign opposite to u or to the output, latched when st rises; the
       limit applies to the sum.
     - Waits for the force-feedback mode: self-test testbench at every corner, rest offsets of 0
       and 20 fF.
   * - DR21
     - Nothing planned sees the force loop's sign, so swapped integrator inputs pass every check.
     - serious
     - A signed transistor check against the model's rate, and the model's loop sign from it.
     - Waits for the force-feedback mode: that testbench at every corner and a planted fault
       swapping the integrator's inputs.
   * - DR22
     - The force loop's gain was worked at the output with the bare spring; at the low-pass output
       with the carrier on the crossover is 0.67 Hz with 0.4 nS.
     - minor
     - Numbers restated at the low-pass output with the carrier on.
     - Waits for the force-feedback mode: the model's loop crossover at every corner.
   * - DR23
     - The model's lower band edge could never fail (it was the 1 Hz floor of the sweep), and no
       transistor run measured the response below 100 Hz.
     - serious
     - The model sweeps to 0.01 Hz and prints the floor as a bound; the README and the datasheet say
       that the channel passes the sensor's motion down to DC.
     - Now: model testbench (band_low_hz); make band-low records the transistor channel at 10 Hz
       against 100 Hz at tt (+0.017 dB, design notes).
   * - DR24
     - Two model parameters were constants, the loop sign was wired, and the only comparison with
       the transistors ran at zero offset, where the loop does nothing.
     - serious
     - The fast-acquire range, the correction limit and the loop sign measured by block testbenches
       at each corner; the acquisition time compared with the transistors' (row model_acquisition,
       20 %).
     - Now: model testbench rows; the correction-pair fault planted against the model's row too.
   * - DR25
     - The model's and the transistors' gains were read by different measures, 0.07 dB apart on the
       same waveform.
     - minor
     - One measure for both: the output at the cosine's peak less the rest level.
     - Now: model testbench (gain_error_db); known-answer tests of the shared measure.
   * - DR26
     - The drawn core put the integrator's bottom plates on corp and all 72 low-pass bottom plates on
       outn, and ran reference tracks beside only one side of several pairs (10 fF against 0.3 fF
       at sign).
     - minor
     - Bottom plates on vdd; the low-pass array in two halves of opposite orientation; vss shields
       beside every pair and a balanced quad order.
     - Now: node capacitances before and after in the design notes (scripts/node_caps.tcl); make dr2
       run again.
   * - DR27
     - With the reference and the carrier stopped after ready, ready stays high while the output
       drifts, because the sequencer's own clock is the one that stopped.
     - serious
     - A reference watchdog in the bias block clears the sequencer asynchronously.
     - Now: ref_loss testbench rows ref_loss_ready (at most five periods at every corner) and
       ref_running_ready (0 and 70 C, 1.62 and 1.98 V); the sequencer testbench's lost_run cases.
   * - DR28
     - make static-range averaged outward and return crossings of a ramp, which keeps the low-pass
       lag, so the 13.7 fF static range quoted at ss_cold and 1.62 V was too large.
     - minor
     - Figure withdrawn.
     - None; no held-level run yet.
   * - DR29
     - The track loop was read only with the reference held. Running, the 30 pA quad could not swing
       its sources, and the loop turned regenerative (-2 to -6 pA/V).
     - serious
     - 6 nA quad with bleeds, 1/256 outputs.
     - Now: comp_track, row track_running.

Review of the reference watchdog and of the correction reference's decoupling
-----------------------------------------------------------------------------

The reference watchdog in the bias block and the 12.6 pF on the compensator's ``corn`` were read by
one reviewer who had no part in them, with transistor runs of the ref_loss and ready testbenches and
of the watchdog's clear through a chain of kit cells built like the routed sequencer's input path.

.. list-table::
   :header-rows: 1
   :widths: 6 36 9 27 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - W1
     - During the two periods with zero high, corp and corn are joined while fast mode integrates,
       and corn's return to its rest after zero falls gave the loop a head start. With 12.6 pF on
       corn that return takes about 7.6 us and the joined node moves less, so at ss_cold and
       acq = 0 the residual settles within 1 mV at 135 us instead of 115 us. Fast mode ends at
       185 us, so the margin falls from 70 to 50 us, under the two fast time constants (about
       55 us) that the acquisition count was chosen to keep.
     - moderate
     - None in the circuit yet. No row fails (the ready testbench runs at acq = 3, where the margin
       is 170 us), and 50 us still covers an offset at the full correction range of 30 mV, which
       needs tau ln 1.5, about 11 us, more than the testbench's 20 mV. Either a base count of 18
       periods or a corn that starts at or below its rest when zero falls would restore the rule.
     - Listed open in signoff/pending; the ready testbench's residual_settled_us at ss_cold in the
       sign-off run gives the margin at acq = 0 (design notes).
   * - W2
     - The watchdog's clear is a pulse timed by the circuit itself: ref_lost crosses the logic
       threshold slowly (the capacitors fall at 45 mV/us) and falls again once bias_en has fallen
       and the clamps recharge the capacitors. The co-simulated sequencer has one threshold and
       turns any crossing into a reset of every flop, so no testbench can fail on a short or partial
       clear. Through kit cells at ss_cold the clear was 4.1 ns of full swing, but a reference that
       returns within about 1 ns of the trip gives a pulse of any width, and flops on the direct and
       on the buffered clear can then resolve differently.
     - minor
     - None yet. A regenerative trip (ref_lost pulling both capacitors down) was tried and kept the
       clear at full swing for 61 ns when the reference stopped low, but a pulse that stopped at
       0.95 V when it stopped high, so it was not kept; the fix needs a clear held until bias_en has
       fallen at every flop.
     - Listed open in signoff/pending; a transistor-level run of the watchdog with the routed
       sequencer's netlist, with the reference's return swept across the trip, is the test.
