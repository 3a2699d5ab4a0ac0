Spanull datasheet
=================

Spanull is a capacitive vibration-sensor readout for SKY130. It drives the proof mass of a MEMS
differential capacitor with a 100 kHz carrier, converts the sense charge to a voltage, demodulates
it against the carrier reference and delivers the sensor's motion from DC to about 2 kHz at
25 mV/fF (0.5 V at 20 fF) about mid-supply. Because the band reaches DC, a static offset of the
sensor itself (a mismatch of the two sense capacitors at rest, or gravity on the proof mass) reaches
the output at full gain and takes part of the swing that full scale needs (see Operating
conditions). The channel removes its own offset at every enable by
multiplicative feedback: a second Gilbert multiplier on the same reference senses the unfiltered
demodulator output, integrates it and drives a correction pair below the forward multiplier's
quad. With the proof mass parked, calibration takes a count of reference periods set by the
``acq`` pins, after which ``ready`` rises, within 1 ms for every code. There is no trim. If the
reference stops, ``ready`` falls within five reference periods and the channel stays powered down
until the reference returns, when it calibrates again.

Block diagram
-------------

::

   carrier --[carrier gate]-- pm                  +------ compensator <--- refp/refn, fast, zero
                              |                   |       (100 pF integrator)
                        Cs1 --+-- Cs2             | corp/corn
                         |         |              v
              Cp --- sp  +         +  sn --- front end --- forward multiplier --- RC low-pass --- buffer --- out
                         \---------/       (charge amp,       | up/un (unfiltered)
                                            input and output  +-----> compensator
                                            CM feedback)
   ref --[kit buffers]--+--> bias block (constant-gm bias, vmid, vocm, reference network,
                        |                reference watchdog) --> refp/refn, ref_lost
                        +--> sequencer --> bias_en, zero, reset, fast, park, ready
   en, acq[3:0] --------/

The front end, the multiplier and the compensator are drawn (about 40,500, 123,900 and
102,600 um2, mostly MIM); the bias block and the buffer are not drawn yet:

.. image:: spanull_frontend_layout.png
   :width: 30%
.. image:: spanull_multiplier_layout.png
   :width: 30%
.. image:: spanull_compensator_layout.png
   :width: 30%

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Function
   * - ``vdd``, ``vss``
     - supply
     - 1.62 to 1.98 V
   * - ``en``
     - input
     - Enable. Low powers the channel down at once, with or without the reference running. Its
       rise starts calibration, synchronized to ``ref``.
   * - ``acq[3:0]``
     - input
     - Acquisition code: calibration lasts N = 16 + 4 acq reference periods.
   * - ``ref``
     - input
     - Carrier reference, a 0 to vdd square at 100 kHz whose rising edge coincides with the
       carrier's rising crossing of mid-supply.
   * - ``carrier``
     - input
     - Carrier, 0.8 V peak about mid-supply at 100 kHz, passed to ``pm`` by the carrier gate.
   * - ``pm``
     - output
     - Proof-mass drive: the carrier in operation, mid-supply while parked during calibration.
   * - ``sp``, ``sn``
     - input
     - Sense electrodes of the two sense capacitors.
   * - ``out``
     - output
     - Demodulated output about mid-supply, for 10 kOhm and 20 pF.
   * - ``ready``
     - output
     - High once the calibrated output is valid. Falls within five reference periods if the
       reference stops, and rises again only after a new calibration once it returns.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 50 16 16 18

   * - Parameter
     - Min
     - Max
     - Unit
   * - Supply voltage
     - 1.62
     - 1.98
     - V
   * - Temperature
     - 0
     - 70
     - C
   * - Sense capacitors Cs1, Cs2 at rest
     - 1
     - 1
     - pF
   * - Capacitance change dC (full scale)
     - -20
     - 20
     - fF
   * - Parasitic capacitance of each electrode to vss
     - 0
     - 3
     - pF
   * - Carrier amplitude at 100 kHz
     - 0.8
     - 0.8
     - V peak
   * - Output load
     - 10 kOhm to mid-supply with 20 pF
     -
     -

The host must hold ``en`` low for at least one reference period after the supply is valid, and
keep ``ref`` running from before ``en`` rises and for as long as it reads the output.

A static sense-capacitor mismatch (or any static dC) shifts the output by the full channel gain, so
it takes part of the output swing that full scale needs. At ss_cold and 1.62 V, a static mismatch
of 13.7 fF beside 20 fF of signal brings the output closer than 200 mV to the rail, with either
sign. No static range is quoted, because no run has yet measured held levels at that corner.

Operation
---------

The front end is a fully differential charge amplifier with 1 pF MIM feedback capacitors and
pseudo-resistors, so the sense charge 2 dC (Vc - Vx) appears as a differential voltage at the
carrier. Its input common-mode loop holds the electrodes' carrier swing to about 6.5 mV at Cp = 0
and tt (frontend_loop testbench, front end extracted), which keeps the gain within 0.05 dB between
Cp of 0 and 3 pF. The forward multiplier, a subthreshold
Gilbert cell, demodulates that voltage against the reference; an RC low-pass near 2 kHz removes the
carrier harmonics, and a class-AB buffer with a gain of 2.1 drives the output about its own
mid-supply.

The compensator multiplies the unfiltered demodulator output by the reference a second time and
integrates the product on a 101 pF capacitor. An imbalance ahead of the quad (front-end offset,
signal-pair offset) is chopped by the quad and comes back to DC in the compensator, so the loop
nulls it. After calibration the loop goes on nulling in track mode, with a corner near 0.4 Hz, so
the correction does not drift while the host reads. The sensor's signal is moved back to the carrier by the second multiplication and is
not removed, so the loop sets no lower band edge for the sensor's motion. Errors after the quad (loads,
low-pass, buffer) are outside the loop and make up the calibrated offset.

Start-up sequence
-----------------

The sequencer counts rising edges of ``ref``. ``en`` low clears every flop at once; its rise is
synchronized to ``ref``. The bias block's reference watchdog clears the sequencer the same way when
``ref`` stops high or low for two to four periods (1.3 to 3.3 periods over the corners, 0 to 70 C
and 1.62 to 1.98 V), which takes ``ready`` low; when ``ref`` returns, the sequence starts over from
the off state as after a rise of ``en``. ``acq`` is latched on the rising edge of ``en`` itself, so it must be
stable when ``en`` rises and may change afterwards.

.. list-table::
   :header-rows: 1
   :widths: 12 22 11 11 11 11 11 11

   * - State
     - Length
     - bias_en
     - zero
     - reset
     - fast
     - park
     - ready
   * - off
     - while en is low
     - 0
     - 1
     - 1
     - 0
     - 1
     - 0
   * - acquire
     - N periods
     - 1
     - first 2 periods
     - until N - 4
     - 1
     - 1
     - 0
   * - track
     - 1 period
     - 1
     - 0
     - 0
     - 0
     - 1
     - 0
   * - settle
     - 16 periods
     - 1
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ready
     - until en is low
     - 1
     - 0
     - 0
     - 0
     - 0
     - 1

During acquisition the proof mass is parked at mid-supply, the compensator runs on its fast bias
and the charge amplifier's pseudo-resistors are shorted until 4 periods before track. The carrier
returns at the rising reference edge that starts the settle state. ``ready`` rises (N + 20) T - t
after ``en``, where T is the reference period and t (0 to T) is the time from the last rising
reference edge before ``en`` rises to that rise:

.. list-table::
   :header-rows: 1
   :widths: 20 20 30 30

   * - acq
     - N (periods)
     - Ready after en (us)
     - Calibration margin at ss_cold (us)
   * - 0
     - 16
     - 350 to 360
     - 50
   * - 1
     - 20
     - 390 to 400
     - 90
   * - 2
     - 24
     - 430 to 440
     - 130
   * - 3
     - 28
     - 470 to 480
     - 170
   * - k
     - 16 + 4 k
     - 350 + 40 k to 360 + 40 k
     - 50 + 40 k
   * - 15
     - 76
     - 950 to 960
     - 650

The margin is the time by which the loop residual at the signal input has settled within 1 mV
before fast mode ends at ss_cold (ready testbench, null offsets injected, 135 us after enable in the
sign-off run of commit e3a7dec). Codes 0 to 3 also meet the 500 us stretch goal. The testbenches
run at acq = 3.

.. image:: startup.png
   :width: 80%

The start-up transient at typical (en at 5 us, acq = 3, 20 fF at 100 Hz from t = 0, every block
from its schematic, ``make sim`` on the circuits of commit fa91633, not run again since): before
``ready`` the output is not defined.
When the bias switches on, 25 us after en, the output swings to 1.6 V and then to vss for about
18 us while the buffer's output stage comes up ahead of its own bias. The carrier returns at
0.32 ms and ``ready`` rises at 0.48 ms.

Electrical characteristics
--------------------------

Over the three sign-off corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, resistors and
capacitors high) and ff_hot (ff, 1.98 V, 70 C, resistors and capacitors low). Cp = 0 unless stated.
Transistor figures come from the sign-off run named in the table's note, with the front end, the
multiplier and the compensator extracted from their layouts and the bias block and the buffer from
their schematics; model figures come from the real-number model with the parameters that the same
run measured at each corner.

.. list-table::
   :header-rows: 1
   :widths: 40 11 11 11 9 18

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Output amplitude at 20 fF, 100 Hz, Cp of 0 and 3 pF
     - 0.421
     - 0.472
     - 0.532
     - V
     - extracted blocks
   * - Gain change between Cp of 0 and 3 pF
     -
     - 0.039
     - 0.043
     - dB
     - extracted blocks
   * - Upper -3 dB edge of the output
     - 1806
     - 2234
     - 2837
     - Hz
     - model
   * - Lower -3 dB edge of the output (none down to 0.01 Hz, the lowest frequency run)
     -
     -
     - 0.01
     - Hz
     - model
   * - Model against transistors, demodulated gain at 100 Hz
     -
     - 0.001
     - 0.011
     - dB
     - model and extracted blocks
   * - Model against transistors, time to a residual within 1 mV at the signal input
     -
     - 0
     - 0
     - %
     - model and extracted blocks
   * - Output offset after calibration, mean plus and minus three sigma of 30 samples
     - -13.6
     -
     - 14.1
     - mV
     - extracted blocks
   * - Imbalance left at the signal input after calibration (+20 mV injected, -20 mV on refp)
     - -0.28
     -
     - 0.06
     - mV
     - extracted blocks
   * - Enable to ready, acq = 3, output within 5 mV of final
     -
     - 475
     - 475
     - us
     - extracted blocks
   * - Ready low after the reference stops, from its last edge
     - 1.6
     - 2.2
     - 2.9
     - periods
     - bias schematic and RTL
   * - Equivalent input noise, 10 Hz to 1 kHz, Cp = 3 pF (estimate from .noise)
     -
     - 3.4
     - 3.6
     - aF
     - extracted blocks
   * - Output headroom to vdd and to vss into 10 kOhm and 20 pF at 1.62 V
     -
     -
     - 37
     - mV
     - schematic
   * - Active supply current, tt
     -
     - 263
     -
     - uA
     - extracted blocks
   * - Power-down supply current, ff_hot
     -
     -
     - 0.074
     - uA
     - extracted blocks
   * - Offset loop high-pass corner in track mode, reference running (acts on offsets, not on the
       signal)
     - 0.39
     - 0.39
     - 0.43
     - Hz
     - extracted blocks
   * - Bias start-up, enable to within 5 % of final
     -
     -
     - 9.3
     - us
     - schematic
   * - Phase margins: charge amplifier, common-mode loops, compensation loop, buffer
     - 58.5
     -
     -
     - deg
     - extracted blocks

The table comes from ``make test`` at commit 815e8af (2026-12-22 03:30 UTC), in which every
configuration ended SIGNOFF PASS; the run of commit ecb1a2d gave the same figures. The track corner is read with the reference running (comp_track
testbench); with the reference held, the same loop's small-signal corner reads 0.79 to 0.87 Hz
(comp_loop). Typical is tt; min and max are taken over the three corners and,
for the offset, over the 30 mismatch samples at each (mean less and plus three sigma). The ready
figure after a stopped reference also covers 0 and 70 C at 1.62 and 1.98 V in the range quoted in
the start-up sequence. The noise is an estimate from .noise, because ngspice has no periodic noise
analysis. The lower band edge is a bound: the model finds no edge down to 0.01 Hz, where its gain
still lies within 0.013 dB of its gain at 100 Hz, and the transistor channel reads +0.017 dB at 10 Hz
against 100 Hz (``make band-low``). The channel passes the sensor's motion down to DC.

.. image:: model_gain.png
   :width: 70%

Gain against frequency from the model, relative to 100 Hz, with each corner's parameters
(``make model-record``). The band is flat to DC: the offset loop does not see the sensor's signal.

.. image:: model_linearity.png
   :width: 70%

Linearity from the model at 100 Hz (the fundamental of the output, signed), with the transistor
channel's output at the cosine's peak at tt for 10, 20 and 40 fF. The output clips near the rails
beyond about 35 fF at 1.8 V.

.. image:: offset_histogram.png
   :width: 70%

Calibrated output offset of the 30 mismatch samples at each corner (offset testbench, same run as
the table).

Figures measured outside CI
---------------------------

These come from the make targets named, at tt unless stated, on the circuits that the design notes
name for each run (most of them before the front end was drawn). The design notes give each run in full.

.. list-table::
   :header-rows: 1
   :widths: 46 30 24

   * - Condition
     - Result
     - Run
   * - Twice full scale, 40 fF at 100 Hz
     - the output reaches its upper limit, 0.87 V above mid-supply at tt (transistors); the
       model's fundamental is 8.9 % short of a straight line
     - ``make model-record``
   * - Overload: 100 fF (five times full scale) held for 0.2 ms, then released
     - output held at the upper limit; back within 5 mV of rest 0.41 ms after release (0.49 ms
       at ss_cold, 0.34 ms at ff_hot)
     - ``make overload``
   * - Cp imbalance: 30 fF more on one electrode at Cp = 3 pF
     - 63 uV at the output per fF of imbalance (front end extracted)
     - ``make dr2``
   * - 1 mV at 100 Hz at a signal-pair gate
     - 5.4 uV at the output, 45 dB below the tone
     - ``make dr9``
   * - Integrator at vdd at enable (after 100 ms off), ff_hot
     - ready 475 us, as from rest
     - ``make dr7``
   * - Carrier on with mismatch, 10 samples, against the offset testbench
     - difference -0.17 mV mean, 0.97 mV one sigma
     - ``make dr2``
   * - Bias start-up over 30 mismatch samples
     - within 5 % of final in 9.6 us at ss_cold and 7.2 us at ff_hot, every sample
     - ``make startup-mismatch``
   * - Static sense-capacitor mismatch beside full scale, ss_cold at 1.62 V
     - 13.7 fF of either sign beside 20 fF of signal brings the output closer than 200 mV to the
       rail; no range is quoted
     - none; ``make static-range`` overstates the range (design notes)
   * - Crossings: ss at 70 C, ff at 0 C, ff at 70 C and 1.62 V, passives against the transistors
     - every block testbench meets its row except the drawn front end at ss, 0 C, 1.62 V with
       passives low (design notes); offset with no mismatch within 0.84 mV, noise up to 4.2 aF,
       track corner 0.18 to 0.66 Hz with the reference running, phase margins at least 58.0 deg
     - ``make crossings``
