Testbenches
===========

Every testbench is a plain ngspice deck in ``bench/`` that ``signoff`` runs at the corners of the
specification (tt, ss_cold, ff_hot), with mismatch samples where a row asks for them. A deck prints
its figures as ``name = number``. The measurement of each channel testbench sits in an included
``*_measure.spice`` file, so that the known-answer cases in ``tests/cases`` run the same lines on
waveforms with a known answer. Every measured value starts at a sentinel, and a deck whose circuit
never becomes ready, or whose measure finds nothing, prints no figure.

Stimulus
--------

The sensor (``bench/sensor.spice``) is Cs1 = 1 pF + dC and Cs2 = 1 pF - dC with Cp from each
electrode to vss. The moving part is a current dC dv/dt + v d(dC)/dt built from currents into
sense capacitors. A small-signal analysis sees a fixed imbalance given as a parameter. The carrier
is 0.8 V peak about vdd/2 at 100 kHz through 50 Ohm, and ``ref`` is a 0 to vdd square with 5 ns
edges through 50 Ohm that rises where the carrier rises through mid-supply. The output is loaded
with 10 kOhm to an ideal mid-supply and 20 pF.

ngspice holds one co-simulation of the sequencer per run, so the testbenches with two channels (gain
and cp_imbalance) drive both analog channels (``spanull_analog``) from one sequencer.

Simulation settings
-------------------

Four settings keep a whole sign-off run short. Each was compared with what it replaced.

- **Truncation tolerance.** With XSPICE devices in a circuit (the sequencer's bridges and its
  co-simulation), ngspice lowers trtol from SPICE's 7 to 1 for every device. The channel's and the
  multiplier's configurations set ngspice's ``xtrtol`` to 7 (``[spice] init``), the value of the
  testbenches without XSPICE devices. The gain testbench at tt then keeps 9311 time points instead
  of 15166. In hand runs at tt it took 233 s instead of 390 s (four runs at a time), and the ready
  testbench 177 s instead of 251 s (eight at a time). The decks that ``scripts/records.tcl`` and the
  other record scripts build keep ngspice's own value of 1.
- **Logic tick.** At trtol 7 two hand runs printed "time reversal in Icarus Shim VPI", an error
  that voids a run (see the design failures), so the sequencer's RTL has a 1 ns time precision.
- **Null tolerance.** The null testbench ran at reltol 1e-4. Hand runs at the default 1e-3, with
  trtol still at 1, moved the residual by 0.5, 0.75 and 1.0 uV at tt, ss_cold and ff_hot. Together
  with trtol 7 the move is at most 3.5 uV (table below), against the +-1 mV limit.
- **Offset operating points.** Every operating point of the offset testbench starts from a cold
  circuit. There Newton's direct iteration never converged, and it spent its 1000 iterations (itl1,
  needed at one crossing) before gmin stepping took over. ``noopiter`` starts with gmin stepping.
  All 90 samples of the sign-off run of commit 60a0533, run again by hand, moved by at most 0.5 uV.
  The ss / low-passives crossing moved by 0.04 uV. A sample run alone takes about 60 % as long.

``make test`` also runs the channel's configuration with twelve jobs, so that each of its four
planted faults gets three and simulates its row's three corners at once.

The sign-off runs of commit 60a0533 (the old settings) and commit a70a3ad (these settings) differ only
in these settings, and ``.ci/run`` took 2347 s and 1351 s. In the a70a3ad run the channel's rows
took 933 s instead of 1617 s and the faults 383 s instead of 689 s. A stray hand run, whose logic
file was gone, was left running beside the a70a3ad run; how much of a core it took was not measured.
Every figure of the two runs is the same to the digits printed, except the following:

.. list-table:: Figures that moved between the sign-off runs of commits 60a0533 and a70a3ad
   :header-rows: 1
   :widths: 26 16 29 29

   * - Row
     - Corner
     - 60a0533
     - a70a3ad
   * - amplitude (Cp 0, 3 pF)
     - tt
     - 0.49538, 0.49307 V
     - 0.495414, 0.493116 V
   * - amplitude
     - ss_cold
     - 0.443296, 0.441423 V
     - 0.443366, 0.441501 V
   * - amplitude
     - ff_hot
     - 0.554815, 0.551931 V
     - 0.554773, 0.5519 V
   * - cp_gain_change
     - tt / ss_cold / ff_hot
     - 0.0406 / 0.0368 / 0.0453 dB
     - 0.0404 / 0.0366 / 0.0451 dB
   * - offset, mean -+ 3 sigma
     - tt / ss_cold / ff_hot
     - -6.6499, +4.9233 / -6.4708, +4.4929 / -7.3059, +5.3507 mV
     - -6.6499, +4.9234 / -6.4708, +4.4930 / -7.3060, +5.3508 mV
   * - ready
     - ss_cold
     - 475.005 us
     - 475.007 us
   * - offset_null, channel
     - tt / ss_cold / ff_hot
     - -0.1116 / +0.0261 / -0.2432 mV
     - -0.1121 / +0.0275 / -0.2467 mV
   * - offset_null, multiplier's configuration
     - tt / ss_cold / ff_hot
     - -0.1088 / +0.0236 / -0.2386 mV
     - -0.1092 / +0.0250 / -0.2420 mV
   * - model_agreement
     - tt / ss_cold / ff_hot
     - 0.0748 / 0.0716 / 0.0743 dB
     - 0.0739 / 0.0700 / 0.0748 dB
   * - active_current
     - tt
     - 263.07 uA
     - 263.072 uA
   * - powerdown_current, reference running and stopped
     - ff_hot
     - 0.0725682, 0.0749858 uA
     - 0.0673654, 0.0749712 uA

The power-down current with the reference running averages the reference buffers' switching
spikes over 60 us. Hand runs at ff_hot with trtol 1, 3 and 7 read 0.0726, 0.0759 and 0.0674 uA, and
0.0673 uA at trtol 7 with time steps a quarter as long: the figure is uncertain by about 5 nA,
against a 2 uA limit. With the reference stopped it moved by 15 pA.

The sign-off runs of commits 781e194 and bfbbb86, which changed only comments and docs, took 1594 s
and 1544 s on the same machine. Their figures equal those of the a70a3ad run, except cp_gain_change
at ff_hot in the 781e194 run (0.045103 against 0.045102 dB), so the runs are not bit-for-bit
repeatable. The README's table and the datasheet's each name the run that they come from.

Channel testbenches
-------------------

.. list-table::
   :header-rows: 1
   :widths: 14 56 30

   * - Testbench
     - Circuit and measurement
     - Figures
   * - gain
     - Two channels at Cp = 0 and 3 pF from enable (acq = 0). The sensor follows a 20 fF cosine
       at 100 Hz whose peak comes at 0.95 ms, 0.75 ms after the carrier returns, when the
       low-pass has settled at every corner. The amplitude is the output at the peak less the
       rest level over the track period (calibrated, just before the carrier returns), each
       averaged over ten carrier periods. With the sensor still, the rest level over the track
       period lay within 0.06 mV of the output after ready at tt, 0.37 mV at ss_cold and 0.52 mV at
       ff_hot; a DC step when the carrier returns would be read as signal, as a known-answer case
       shows. At tt the run to 1 ms agreed with the earlier run to 2.95 ms within 0.02 mV; at
       ss_cold and ff_hot the two differ by about 3 % (see the design notes).
     - amplitude_v (each Cp), cp_change_db (absolute)
   * - null
     - The channel wired block by block, with +20 mV in series with one signal-pair gate and
       -20 mV on the multiplier's refp. After ready, the reference-synchronous part of up - un over
       ten periods, divided by the gain that a 2 mV step of the injected offset shows.
     - residual_mv
   * - ready
     - The channel wired block by block from enable (acq = 3), with the null testbench's offsets
       injected, and the sensor at 20 fF and 10 Hz while the proof mass is parked. The latest of
       the ready pin, the output's last entry within 5 mV of its final value (its mean over the ten
       periods before a 2 mV step of the injected offset at 1.2 ms) and the last reference period
       whose mean residual at the signal input, over the gain that the step shows, exceeds 1 mV. A
       residual that never settles gives the end of the search, 1195 us.
     - ready_us, and ready_pin_us, output_settled_us, residual_settled_us, final_residual_mv
   * - offset
     - Bias, front end, multiplier, compensator and buffer with a static reference: closed loop at
       each polarity, correction held at their mean, open loop at each polarity, mean output less
       vdd/2. Added to it is the carrier-on error: the front end's output in phase with the carrier
       at dC = 0, through 2/pi times the static gain. The operating points change only sources, so
       the netlist and its mismatch draw are expanded once.
     - offset_mv (30 samples)
   * - noise
     - .noise of the chain at Cp = 3 pF with a static reference. Both sidebands of the carrier at
       the multiplier input times the square root of pi^2/8, over the front end's gain, plus the
       baseband noise of the multiplier's loads and low-pass resistors and of the buffer over the
       whole gain (``bench/noise_post.tcl``). An estimate, because ngspice has no periodic noise
       analysis.
     - noise_af
   * - supply
     - The channel in power-down with carrier and reference running, active after ready (acq = 0),
       and in power-down again after en, carrier and reference stop together.
     - powerdown_ua (twice), active_ua
   * - model
     - A command (``bench/model.tcl``) that runs six decks at the corner, three at a time, each with
       signoff's models and netlists. ``model_static.sp`` holds the reference high: the front end's
       output in phase with the carrier per fF (half the change between +1 and -1 fF, which leaves
       out the carrier's own feedthrough), its high-pass, the low-pass corner seen at the
       output, the gain from up - un to the output at 10 Hz, the correction gain against the signal
       gain with the phasors of both, the integrator's rate per volt of up - un in fast and track
       mode, and the output limits with the multiplier overdriven. ``model_loop.sp`` releases the
       correction in fast mode with 150 mV of either sign at the signal pair, more than the
       correction can cancel, and reads the slew between 0.1 and 0.3 V of corp - corn and where the
       correction stops. A third chain in the same deck runs fast mode for 10 us with zero still
       high and reads corp's slew before and after zero falls, and corn's distance from its rest
       at 1 and 11 us after the release. A fourth stays in power-down with zero rising at 1 us and
       reads corp against corn's rest at 5, 31 and 57 us, for a first-order fit of its drift.
       ``model_multiplier.sp`` chops 5 and 31 mV of carrier at
       the signal pair and reads the mean of up - un once the low-pass has settled.
       ``model_chop.sp`` holds 2 mV of each sign at the signal pair with the reference switching
       and reads half the difference of the two demodulated means of up - un over 150 to 200 us;
       a third chain closes the fast loop with no imbalance and reads its demodulated up - un over
       the same time (comp_null).
       ``model_channel.sp`` is the gain testbench's channel at Cp = 0 and writes its output.
       ``model_acquire.sp`` is the null
       testbench's channel from enable at acq = 0 with its offsets and a 2 mV step at 240 us, and
       writes the demodulated up - un. The model then runs in Verilator. Its gain and the
       transistors' are read the same way from the two outputs, at the 20 fF cosine's peak less the
       rest level before the carrier returns. The model's band edges are found by bisection on log
       frequency from 100 Hz down to 0.01 Hz and up to 20 kHz. The acquisition time of each is the end of the
       last reference period, counted from the rise of bias_en up to 240 us, whose mean residual at
       the signal input reaches 1 mV (the transistors' residual is up - un demodulated, over the gain
       that the step shows). A residual still outside 1 mV at 240 us gives acquire_error_pct = 100.
     - gain_error_db (absolute), band_low_hz, band_high_hz, acquire_error_pct, acquire_model_us,
       acquire_transistor_us, and every model parameter

Block testbenches
-----------------

The loops of the front end and of the buffer close inside their cells, so no wire of the cell's
ports can carry a series inductor or a Middlebrook probe. The front-end testbenches open the loop at
the input plate of each feedback capacitor: a kit capacitor of the same size, driven with
sp - outn plus the test signal, cancels the internal capacitor's current and replaces it, so both
ends keep their real loads. The input common-mode loop is opened the same way at its injection
capacitors, and the output CMFB loop is read from a source in series with vocm as T = H/(1 - H). The
buffer's loop gain comes from Blackman's formula, T = Zopen/Zclosed - 1 at the output, with Zopen
from a copy whose inverting node is held at AC ground. A scratch copy with a real break at the input
pair's gate gave 71.4 degrees against the testbench's 73.6 degrees at tt.

.. list-table::
   :header-rows: 1
   :widths: 16 54 30

   * - Testbench
     - Circuit
     - Figures
   * - frontend_loop
     - Bias, front end with the sensor at Cp = 0 and 3 pF, multiplier and compensator as its load.
     - phase_margin_deg (worse of the two Cp), vx_mv
   * - frontend_cmfb
     - The same, output CMFB and input common-mode loops.
     - phase_margin_deg (each loop)
   * - comp_loop
     - Bias, multiplier and compensator, loop opened at the correction gate by a series source,
       at each static reference polarity, fast and track.
     - phase_margin_deg, hp_corner_hz, fast_tau_us
   * - comp_track
     - Bias, multiplier and compensator in track mode with the reference running at 100 kHz. corp
       is held 10 mV below and then 10 mV above corn's level by a source, and the current that the
       compensator drives into it is averaged from 2.5 to 3 ms, after the track core has settled.
       The transconductance over the capacitance on corp (from a 100 Hz small-signal run) gives the
       corner, positive for negative feedback. gmin and abstol are 1 fA, so that the currents
       resolve. track_null_mv is where corp would settle, relative to corn. The row track_running
       takes 0.1 to 2 Hz: below 0.1 Hz a pA of error at corp moves the null by more than 1 mV at the
       signal input.
     - track_running_hz, track_gm_pa_v, into_corp_pa, track_null_mv, corp_pf
   * - buffer_loop
     - Bias and buffer into 10 kOhm and 20 pF.
     - phase_margin_deg
   * - swing
     - The buffer overdriven both ways at 1.62 V into 10 kOhm and 20 pF.
     - top_mv, bottom_mv
   * - startup
     - The bias block with an enable ramp and with a supply ramp.
     - bias_settle_us (each case)
   * - ref_loss
     - The bias block with the co-simulated sequencer (acq = 0) and the four receiving diodes. The
       reference stops low after its edge at 455 us, returns at 520 us and stops high at 920 us.
       Each drop is the time from the last reference edge to the fall of ready, in periods; a dip
       is any fall of ready between 1 us after it rises and the stop. Also run at 0 and 70 C and
       at 1.62 and 1.98 V at each corner.
     - drop_periods (each stop), ready_dips (each run)

Logic testbenches
-----------------

``bench/sequencer.tcl`` compiles and runs two Icarus testbenches and fails on any line it cannot
read. ``tests/sequencer_tb.sv`` runs the sequencer around the channel model with the typical
parameters in ``model/typical_parameters.tcl``, which ``scripts/record_model_parameters.tcl``
writes from a model testbench run at tt and which the bench checks for every parameter of the model.
The model carries the null testbench's +20 mV at the signal input (it has no input for the -20 mV on
refp). The testbench runs acq 0, 1, 9, 10 and 15, checks every output against the state table in
every period, the carrier's return on a rising edge, the ready time, the output within 5 mV of its
final value and the model's signal input within 1 mV at ready, acq changed after en rises, en
dropped in each state, and en dropped with the reference stopped high and low. A dead loop (both
integrator rates zero, ``tests/cases/sequencer_dead_loop.tcl``) fails every run's check at ready,
which ``tests/model_tests.tcl`` confirms.
``tests/sequencer_reset_tb.sv`` counts outputs that are ever unknown or away from their off values
while en is low, from power-up and after en falls from ready (between edges, on an edge, and with
the reference stopped). Their figures are failures and unknown_outputs.

``flow/run.tcl`` takes the sequencer through the stock OpenROAD flow on sky130hd to a routed layout
(``flow/config.mk``, ``flow/constraint.sdc``) with the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C,
1.95 V) libraries, a 5 % derate and a 10 us reference period. en's release is timed against refclk
by recovery and removal checks. The four flops that latch acq on en's rising edge have a clock of
their own, defined at their clock pins, and both crossings between it and refclk are false paths:
the host sets acq before en rises, and the count reads the code two reference edges later. It
prints violations (routing DRC, the flow's KLayout DRC and antenna nets) and worst_slack_ns, the
worst setup or hold slack at either corner, read in a separate OpenROAD session on the final
parasitics, and fails if that session finds an unclocked register or an unconstrained endpoint.

Testbenches kept out of CI
--------------------------

These decks run through ``scripts/records.tcl``, which builds each deck as signoff does (its models
and the netlists that signoff supplies, the extracted core included) and runs it at the corners of
the record. The measurements of carrier_on, cp_imbalance, tone, overload and static_range sit in their own
``*_measure.spice`` files and have known-answer cases in ``tests/cases``.

.. list-table::
   :header-rows: 1
   :widths: 16 54 30

   * - Testbench
     - Circuit and measurement
     - Figures
   * - carrier_on
     - The channel wired as in the offset testbench, in the same order so that one seed draws the
       same mismatch, running with the carrier on and dC = 0. The output less vdd/2 over the last
       ten periods of 0.8 ms.
     - output_offset_mv
   * - cp_imbalance
     - Two channels at Cp = 3 pF, one with 30 fF more on sn. The difference of their outputs over
       the last ten periods of 0.8 ms.
     - shift_mv
   * - tone
     - The channel with 1 mV at 100 Hz in series with one signal-pair gate from 0.5 ms. The output's
       100 Hz amplitude by correlation over one tone period, 1 to 11 ms.
     - tone_out_uv
   * - fast_leak
     - The compensation-loop circuit in track mode on the schematic. The fast branch's off-state
       current into corp over the track output current at each reference polarity.
     - fast_leak_ratio
   * - overload
     - The channel (acq = 0) with dC held at 100 fF, five times full scale, from 0.5 to 0.7 ms. The
       output held during the overload, and the time from its release until the output last
       leaves 5 mV of its rest level.
     - held_v, rest_v, recovery_us
   * - static_range
     - The channel at ss_cold and 1.62 V, Cp = 3 pF, acq = 0. After ready dC ramps at 45 fF/ms to
       +45 fF, down to -45 fF and back to zero. dC where the output crosses each swing limit
       (200 mV inside the rail), averaged over the crossing out and the crossing back, less 20 fF
       of full scale. The output returns early after the overdrive, so the mean keeps the
       low-pass lag and overstates the static range.
     - static_upper_ff, static_lower_ff
