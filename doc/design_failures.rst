Design failures
===============

Each entry names a failure met while the channel was built, its cause and its fix.

Bias block
----------

Start-up seen through trapezoidal integration
   The startup testbench showed the bias current creeping to 0.86 uA and then jumping at a source
   breakpoint, which read as a 5 us settling time. The trapezoidal method rang on the start-up
   node. The testbench now integrates with Gear's method.

Divider switch leakage
   One shared W = 20 um, L = 0.15 um switch under the dividers leaked 320 nA at ff_hot. Separate
   W = 2 um, L = 0.35 um switches, with the reference attenuator fed from a kit buffer, bring the
   block to 1 nA in power-down.

Bias currents that followed the supply
   The channel's gain rose 15 % from 1.62 to 1.98 V at tt (0.458 against 0.527 V at 20 fF in the
   gain testbench, commit 602a502). The reference swing was not the cause: the front end's charge
   gain moved by 0.2 %, while the multiplier's tail current moved by 12.7 %. The bias core's current
   rose 3.9 % and the output sinks, whose drains follow the receiving PMOS diodes and so the supply,
   added 6 % by drain-induced barrier lowering, which a longer channel hardly reduces in weak
   inversion (still 3.6 % at L = 8 um). Every NMOS of the core and every output sink now sits under a
   cascode whose gate comes from a replica over a 200 kOhm resistor of the core's type, so their
   drains stay near 0.2 V. The sink currents now move 0.9 % from 1.62 to 1.98 V at every corner.

Zero-current operating point with the cascodes
   With the cascodes the operating point found the core off at tt and 1.62 V: the cascode gate is
   fed from the PMOS mirror, which conducts only once the core runs, and the start-up sense device
   (a quarter of m1 on ng) held the sense node low while ng floated at 0.22 V. The start-up kick now
   pulls the PMOS gates to vss rather than into ng, a weak pull-up (two PMOS of W = 0.42 um,
   L = 8 um in series, 0.4 to 1.1 uA) holds the sense node high, and the sense device is four units
   of m1, so the operating point finds the core on at tt, ss_cold and ff_hot at 1.62 and 1.98 V. At
   ff and 1.62 V, a crossing that no sign-off corner covers, the operating point of the bias block
   alone still finds the core off with ng floating at 0.34 V. Every transient start finds it on.

Start-up sensed on the cascode gate
   Moving the sense device's gate from ng to the cascode gate, which rises only while m5 carries
   current, made the off state impossible, but the operating point then failed to converge at
   ss_cold in nine of 30 mismatch samples. ngspice fell back to a transient operating point, which
   left the integrator unsettled, and the offset row read -512 mV (sign-off run of commit 7f15a3b).
   The sense device is back on ng.

Gain low after the cascodes
   The sinks had run about 4 % above the core's current at tt through their drain-induced barrier
   lowering, and the core itself sat at 0.93 uA. With the cascodes the channel's amplitude fell to
   0.471 V at tt and 0.408 V at ss_cold, 8 mV above the amplitude row's limit (gain testbench on
   the extracted core, commit 775e7e9). The core's resistor is shortened from L = 71 um to
   L = 67.3 um, which restores 0.985 uA at tt and raises every current and the gain by 5.7 %.

Output buffer
-------------

Class-AB stack without headroom
   The regular-Vt replica stacks of the class-AB output left their current sources under 0.1 V at
   ss_cold and 1.62 V. The output devices and their replicas are lvt, and the replicas run at a
   lower current density.

Leakage of the lvt output stage
   The lvt output PMOS leaked 170 nA in power-down, and clamping its gate opened a 54 nA path
   through the floating PMOS. A regular-Vt header (W = 28 um, L = 0.35 um) replaces the clamp and
   the stage leaks 0.24 nA.

Buffer offset over budget
   The first cut showed 1.2 mV of input offset one sigma, set by the high-gm fold current sources.
   Long fold sources (L = 8 um) with their own reference, a W = 5 um, L = 20 um bottom mirror and a
   larger input pair brought it to 0.42 mV over twelve tt_mm samples, still 1.6 to 1.9 mV at the
   channel's output over 30 samples. The input pair (W = 240 um, L = 6 um) and the fold sources
   (W = 72 um, L = 20 um) now have 1440 um2 each, the tail is doubled so the pair's gm is twice
   the fold's, and the network's resistors have twice the area. The buffer's share of the channel
   offset is 0.54 to 0.65 mV one sigma.

Nominal output offset from the divider switches
   With no mismatch the channel's output sat 1.07 mV low at tt and 1.32 mV low at ss_cold. The
   power-down switches of the mid-supply divider (3.4 kOhm at the top, 0.8 kOhm at the bottom)
   pulled the 1 MOhm divider down by about 1.2 mV. At ff_hot the error was cancelled by chance by a
   systematic input offset of -0.42 mV, because only the output-side PMOS cascode, which drains at
   gatep 0.5 V below the rail, went into triode. The non-inverting leg's r2 is now two strings to
   the rails, each two copies of the inverting r2 string, with switches under 1 kOhm. The mirror
   branch passes through a copy of the floating PMOS, so both cascodes drain near gatep, and the
   cascodes are wider. The nominal output offset is under 0.12 mV at every corner.

Front end
---------

Mirror ratios from unequal geometry
   Mirrors with unequal widths or with several fingers were 14 to 37 % off their ratio, from the
   model's binning. Every front-end mirror is made of copies of one unit geometry.

Electrode level left floating
   A standard-Vt pseudo-resistor at Vgs = 0 carries about 1e-17 A, so the electrodes' DC level was
   undefined (sp at 0.57 V with the outputs at 1.36 V). A plain lvt one spans 6e-13 to 7e-9 S over
   the corners and lost to junction leakage at ss_cold. The pseudo-resistors are lvt PMOS whose
   gates follow a replica diode on the outputs, about 1 GOhm at every corner.

Flicker noise of the input pair
   A standard NMOS input pair gave 46 nV/rtHz at 100 kHz, nearly all flicker noise. The pair and
   the sinks are lvt (about four times less flicker voltage), and the sinks are long.

Input common-mode reference at vmid
   With sp and sn at vocm, a reference at vmid left the common-mode amplifier's weak-inversion
   units at unequal currents. The reference is vocm.

Output CMFB margin
   The output common-mode loop had 43 to 50 degrees, from a slow pole at the CMFB diode. The
   steered devices and the diode are shortened to L = 1 um, with an lvt sense pair.

Pseudo-resistor that blocked both ways
   With gate and well on the middle node, the hold chain of the common-mode amplifier blocked in
   both directions and stayed stuck after power-up. It is diode-connected with the well on the
   outer node, and a switch closes it during acquisition.

Hold switch junctions
   A transmission gate to the rails put junctions at vdd and vss that outweighed the hold chain. A
   single PMOS with its well on the amplifier output replaces it.

Hold chain too conductive at ff_hot
   An lvt hold chain let the input common-mode loop gain peak near 100 kHz at ff_hot. The chain is
   standard-Vt.

Input common-mode loop margin with the larger pair
   Doubling the injection capacitors to 3 pF a side raised the input common-mode loop's gain at
   100 kHz from about 30 to 55 at Cp = 0, and its phase margin at tt fell to 36 degrees at a
   5.9 MHz crossover. The Miller capacitor is doubled to 1.6 pF and the zero resistor raised from
   11 to 27 kOhm, which puts a left half-plane zero near the crossover. The loop keeps 60.5 to 66
   degrees over the corners with a gain of 14 to 40 at 100 kHz.

Long NMOS outside the model check
   An nfet_01v8 of L = 20 um fails the ss model check (negative Pclm). Three devices of L = 15 um
   in series replace it.

Multiplier and compensator
--------------------------

Mirror ratios off by up to 25 %
   Mirrors built from diodes of another width missed their ratios, because the narrow-width shift
   of Vt in the kit is large. Every ratio is now made of equal-width fingers.

Signal pair squeezed by the quad's body effect
   With standard-Vt quad devices the signal pair kept only 0.13 V of Vds at ss_cold. The quad is
   lvt.

Track loop lost to lvt leakage
   At ff_hot the lvt PMOS output mirrors leaked more than the whole track current, and the track
   loop gain fell to 0.04. The compensator now has a separate regular-Vt track core, and the fast
   core's outputs are cut by stacked switches in track.

No operating point for a 20 um long device
   An nfet of W = 0.42 um and L = 20 um found no operating point at ss and 0 C (a model bin
   problem). Four 10 um devices in series replace it.

Long PMOS outside the model check
   The track tail's PMOS stack of three W = 0.42 um, L = 20 um devices fails the model's parameter
   check at ss and 0 C (negative Pclm). signoff runs ngspice with the model check switched off, so
   only a hand run showed it. Four L = 15 um devices in series, the same total length, pass the
   check at every corner.

Load resistors set the output offset
   One percent on one multiplier load moves the output by 13.4 mV, and the W = 0.69 um, L = 210 um
   loads mismatch by 0.17 % one sigma each, so they alone gave about 3.2 mV one sigma, nearly all of
   the DC spread. The loads are W = 2.85 um, L = 872 um, seventeen times the area, for about 0.8 mV.

Degeneration off by a factor of two
   The first sizing of the fast core's degeneration took 2R where the differential current sees R.
   It was corrected, and the output devices were lengthened to L = 8 um to raise the fast loop
   gain, which brought the null residual from 0.45 mV to below 0.25 mV.

Power-down path through the low-pass
   In power-down vdd reached the buffer's input network through the loads and the low-pass arms and
   drew 1.7 uA at ff_hot. A PMOS switch above the loads opens that path.

Load drop above the plan
   The kit's weak-inversion gm/Id peaks near 25 (n near 1.55, not 1.4), and the low-pass arms into
   the buffer's 2 MOhm inputs cost 9 % of gain. The load drop is 0.58 V rather than 0.45 V. With
   it the gain testbench reads 0.494 V at 20 fF at tt in the sign-off run that the README names.

Sequencer testbench
-------------------

One co-simulation of the logic per run
   A second sequencer in one ngspice run, under Icarus or Verilator, failed: the second Icarus
   instance saw no ports, and two Verilator instances crashed ngspice. Testbenches with two channels
   now drive both analog channels from one sequencer, through the spanull_analog level of the
   channel netlist.

Double count on every reference edge
   The sequencer ran through its states at twice the rate. The adc_bridge that brings refclk into
   the logic had an unknown band between its two thresholds, and 0 to x followed by x to 1 gives
   two rising edges in Verilog. The bridge now has a single threshold at vdd/2.

Port order of the logic
   The acq code read back reversed, because d_cosim lists the bits of a vector port most
   significant first. The bridge lists acq3 to acq0.

Logic time run backwards
   With ngspice's truncation tolerance trtol at SPICE's 7, the supply testbench at tt printed the
   error "time reversal in Icarus Shim VPI" where en falls, which voids the run, and so did a hand
   run of the null testbench at the default tolerance. ngspice had rejected a time step after the
   co-simulated logic had already run to its end, and the retried step put the edge 26 to 75 ps
   earlier, more than one tick of the logic's 1 ps precision. The logic has no delays, so its
   timescale is now 1 ns / 1 ns. Both runs then finished without the error; the null residual was
   the same to the last digit printed, and the active current 263.072 uA (263.07 uA in the sign-off
   run of commit 60a0533).

Sequencer
---------

acq read two reference edges after en rose
   The Icarus testbench changed acq one edge after en rose and saw the new code taken: the count
   loaded N from the acq pins at the edge where the synchronized en started acquisition, not when
   en rose. A host that released the pins with en would have set the wrong acquisition length.
   Four flops clocked by en's rising edge now latch acq, and the count reads them two reference
   edges later, after the synchronizer.

Offset testbench
----------------

No operating point at a crossing
   At ss, 0 C and 1.62 V with resistors and capacitors low (``make crossings``), the offset
   testbench read 282.5 mV. Its operating point with the reference low had failed gmin and source
   stepping and come from ngspice's transient fallback, which leaves the integrator unsettled. The
   channel itself calibrates there: the ready and null testbenches at that crossing read 475 us and
   -0.12 mV. The deck now allows 1000 Newton iterations and 1000 source steps (itl1, itl6), and the
   crossing reads -0.02 mV.

Model testbench
---------------

A figure printed twice
   The first model testbench stopped with "fe_hp_hz printed twice": ngspice prints a measure under
   its own name, and the deck echoed the figure under the same name. The measures now carry other
   names, and the parser still refuses a figure printed twice.

Measurements
------------

Ready testbench blind to calibration
   The ready testbench compared a moving channel with a clean one, but offsets ahead of the quad
   reach the output only at the carrier, so the output was within 5 mV of final 47 to 91 us after
   enable and ready_us was only the sequencer's count. A channel with a weak fast loop would have
   passed. The testbench now injects the null testbench's offsets and also takes the last period in
   which the loop residual at the signal input exceeds 1 mV.

Negative start-up figure
   Once the bias no longer depends on the supply, its currents settle before a 10 us supply ramp
   ends, and the start-up testbench, which counted from the end of the ramp, printed negative
   times. The supply-ramp case now counts from the start of the ramp.

Device probes on an extracted netlist
   The compensation-loop testbench read the fast branch's leakage from schematic device names,
   which an extracted netlist renumbers, so every run on the drawn compensator failed. The leakage
   is now a record on the schematic (make dr8), and the testbench keeps only its node figures.

Figures printed after a failed measure
   A known-answer test with a ready pin that never rises still printed an amplitude: a failed
   meas leaves its name undefined and the comparison after it read as true. Every measured value
   now starts at a sentinel that gives no figure.

Supply level shadowed by the vdd node
   In decks with a node named vdd, a control-language vector called vdd is that node's voltage, not
   the parameter. The measurements take the supply from a parameter named supply.

Hand runs without the kit's compatibility mode
   Hand runs of the channel read 0.557 V at 20 fF where the gain testbench read 0.496 V. The hand
   runs had no start-up file, and the kit's models expect ngspice's HSPICE compatibility mode
   (ngbehavior=hsa), which the kit's own start-up file and signoff both set. The front end gave the
   same output in both modes, so the difference lies after it. make sim and make dr3 now write the
   same start-up file. The README's table, the plot and the design review's DR3 result come from
   runs in that mode. The few scratch figures quoted in these notes (such as the buffer's offset
   over twelve samples) come from hand runs without it.

Sensor step at the carrier's return
   At ss_cold the ready testbench's moving channel kept a carrier-rate ripple of +-6 mV, and the
   front end's differential output jumped by -10 mV when the carrier returned. The stimulus stepped
   dC from 0.4 fF to zero in one time step, which rang in the sensor's 1 fF rate-sense capacitor
   and left a false charge. The motion now fades with a 0.5 us time constant once park falls.

Sensor charge lost under a tight tolerance
   The gain testbench read 22 mV at 20 fF although a step of dC gave 0.50 V. With reltol = 1e-4 the
   sensor's ddt() term drifted after about 1 ms, and the front end saw a false charge that pushed
   the multiplier's loads out of range. A fixed imbalance in real capacitors ran clean under the
   same tolerance. The sensor now builds dC dv/dt and v d(dC)/dt from currents into sense
   capacitors, which the simulator integrates like any other capacitor.

Sensor charge invisible to .ac
   The noise testbench read a front-end gain of 2e4 V/F instead of about 2e12, because the moving
   part of the sensor is a behavioural source with no small-signal part at dC = 0. The sensor takes
   a fixed imbalance for small-signal runs as a parameter of its capacitors.

Baseband noise of devices ahead of the quad
   The first noise estimate read 27 aF, because a static reference passes the front end's
   pseudo-resistors, the compensator and the bias core that feeds it straight to the output. In
   operation the quad moves their noise to the carrier. The baseband term counts the multiplier's
   loads and low-pass resistors and the buffer, and reads 1.1 aF at tt.

Drawn core
----------

Logic gate contacts beside corn
   With every pair of the compensator shielded, bias_en still reached corn with 0.80 fF against
   0.07 fF at corp. The zero switch's corn source was the last strip of its cell, and the inverter
   placed next to it leaves its bias_en gate contact sideways, just beside that strip. The two
   inverters now open the row, and the zero switch closes it with nothing beyond corn.

Quad gate contacts beside one join
   With every track and spine of the multiplier shielded, refp still coupled 0.59 fF more to jp
   than to jn, and refn 0.73 fF more to jn than to jp. Each quad unit's short gate leaves sideways
   past its drain, beside the source of the unit to its left, and in the two rows ordered 1234 4321
   and 4321 1234 refp's units found jp there five times and jn twice. The second row is now ordered
   3142 2413, which gives each reference as many jp as jn neighbours (three each for refp, four
   each for refn), and the difference fell to 0.02 fF.

Front end drawn
---------------

Shared band drops on one column
   The first drawing of the front end shorted sp, sn and outn together. The input row and the
   pmos row above it share one band, and a drop from each row came down on the same column, one to
   its track low in the band and the other from above to a track higher up. The layout script now
   checks every pair of drops of different nets before it writes the cell and stops on an overlap.
   The output cascodes moved to the top source rows, and the two halves of the pmos row stand
   10 um apart about the axis, which leaves no overlap.

Rails drawn only up to each row's start
   LVS reported devices that reached vdd or vss only through the well or the substrate. The rails
   of the centred rows ran from the spines to the first device only, so a device beyond a gap
   between two guard rings reached its rail through the well or the substrate alone. The metal1
   rail of every row now runs from its last device to the spine.

Bottom bar under a stacked MIM
   With the cap_mim_m3_2 plate set 2.4 um aside from the cap_mim_m3_1 plate below it, Magic
   reported its contact crossing the lower contact (cap2m.8). Aligned exactly over the lower
   contact, the upper plate comes within 1.16 um of the lower plate's generated bottom contact bar
   (cap2m.11 asks for 1.34 um), and its metal4 would short that bar, which is icm_out, to sp. The
   bar and its via3 are erased from the lower plate's cell, and icm_out reaches the lower bottom
   plate through metal3 and a via3 beyond the stack.

Shared guard rings of narrow devices
   Magic and KLayout reported mcon spacing under 0.19 um between the two 8/0.35 T-gate pmos. Each
   ring's contact bar ends so near its side that two rings drawn on one centre line put the bars
   0.17 um apart. Devices whose ring is under 2 um wide now keep 1 um from their neighbours. The
   wells of the hold's pmos, which then stood 0.47 um apart (nwell.2a), are joined by one well
   over each row, as for the vdd rows. Two equal 13-finger halves of the tail side by side gave
   the same mcon error at their shared ring, so the tail is drawn as halves of 14 and 12 fingers.

Model testbench's loop and gain figures
---------------------------------------

Correction held at zero in fast mode
   The first loop deck held zero for 20 us with fast mode already on, and its measure of the slew
   found no crossing on one side. The integrator drove corp to a rail through the zero switch and
   dragged corn with it (both near 0.1 V at the end of zero with 150 mV at the signal pair), so
   corp - corn jumped when zero fell while corn returned to its level. Fast mode now starts as zero
   falls, and corp - corn starts from zero in both chains.

Sequencer registers at zero in Verilator
   The model's peak reading differed by 0.7 % between Icarus and Verilator, while the least-squares
   fundamental agreed to the last digit. Verilator starts the sequencer's registers at zero instead
   of unknown, which released zero, reset and park before enable, and the peak reading's cosine runs
   from time zero. The model testbench now pulses en at 0.5 ns, so the sequencer's asynchronous
   reset sets its outputs in both simulators, and the two traces agree to about 1e-9 V.

Front end capacitor arrays
--------------------------

Electrode stubs near unrelated MIM plates
   The first drawing of the two arrays failed cap2m.2b and cap2m.2b_a in KLayout and cap2m.11 in
   Magic. The metal4 stub that takes a right-hand stack unit across to the sp riser ended 0.87 um
   from the middle plate of the left-hand unit in the same row, where the bottom plates of
   cap_mim_m3_2 must keep 1.2 um apart. The metal4 under each icm_out via4 between two stack rows
   came within 1.19 um of the cap_mim_m3_2 plates above and below it, where cap2m.11 asks for
   1.34 um from unrelated metal4. The stack columns now stand 2.8 um further apart and the feedback
   columns 2.7 um, the risers are 3.2 um apart instead of 1.2 um, and the stack rows are 18 um apart
   instead of 17.5 um.

Unequal electrodes from the stub rows
   With the stubs of the left column 2.5 um above each row's centre and those of the right column
   2.5 um below it, Magic gave sn 1.62 fF more than sp, nearly all of it to vss. A scratch drawing
   with the electrodes of the A and B units exchanged turned the sign of the difference, and one
   with the stub offsets exchanged left 0.14 fF. The stubs of the left column now leave below the
   row centre and those of the right column above it.

Noise and the watchdog
----------------------

Noise stretch missed by the correction reference
   The noise estimate stayed at 5.2 to 5.7 aF against the 5 aF stretch row from the first channel
   on, and the front end was taken for its cause. Split device by device at ss_cold, half of the
   sideband noise came from the compensator's correction reference ``corn`` and the bias chain that
   feeds it: ``corn`` is a 0.6 MOhm node, decoupled by one 1.8 pF plate, and the correction pair
   passes its noise near the carrier to the signal input. ``corn`` now carries 12.6 pF, and the
   estimate fell to 3.6 aF at ss_cold with the front end from its schematic, with no change of
   current.

Hand runs without the kit's compatibility mode
   Scratch copies of signoff's decks, run by hand, showed the drawn front end's output common mode
   0.2 V below its schematic's and a merged lvt device (w = 4 um, l = 1 um, two fingers) failing the
   model's parameter check, which pointed at the finger merge. signoff runs ngspice with
   ngbehavior=hsa, under which the kit bins a device of nf fingers by the width of one finger; by
   hand the whole width picked another bin. With hsa the two netlists agree to 0.2 mV and every
   device form of the channel passes the model check at ss, tt and ff from 0 to 70 C. Nothing in
   the circuit changed, and scratch decks now carry a .spiceinit with ngbehavior=hsa.

Hold window opened on the ready edge
   The first ref_loss testbench found ready low while the reference ran at 1.98 V, at every corner
   that was run at that supply. Its window for the lowest ready level began at the time of ready's
   own crossing, printed to five digits, which fell a fraction of a nanosecond before the crossing,
   so the minimum was the foot of the edge. The window now opens 1 us after the crossing, and a
   known-answer case with a 2 us dip in the window shows that a real fall is still caught.

Model testbench after the drawn front end
-----------------------------------------

Carrier feedthrough read as front-end gain
   Once the front end was simulated from its drawing, gain_error_db rose from 0.03 to 0.29 dB at
   tt while the transistor channel's gain hardly moved. The static deck took fe_gain from the
   in-phase output for a fixed 1 fF, and the drawn front end couples the carrier into sp and sn
   unequally, which added 0.069 mV to the 1.959 mV that 1 fF gives at the output (3.6 %). In the
   channel that part is a constant, which the gain reading removes with the rest level and the
   compensator nulls. The deck now takes half the change between +1 and -1 fF, and fe_gain fell
   from 1.567 to 1.512 mV/fF at tt.

Chopped imbalance converted at the baseband gain
   The model's loop acquired a 20 mV imbalance faster than the transistors at ss_cold (a residual
   time constant of 17 us against 26 us), because it converted a static imbalance to up - un at
   the small-signal slope of the fitted tanh, 13.3 V/V. The reference chops such an imbalance into
   a square at the carrier, where the low-pass capacitor shorts the 200 kOhm arms across the
   100 kOhm loads, and up - un keeps only 9.07 V/V of it at tt. The model now forms up - un from
   mult_chop of the multiplier's output and the rest from the low-pass, with mult_chop measured by
   ``model_chop.sp``. With that alone, in a scratch run at tt, the model acquired in 80 us against
   the transistors' 50 us, because it left out corn, which the integrator drags with corp while
   zero is high and which then returns and adds to the correction. With that part added (comp_share
   and corn_tau from the loop deck) the model read 40 against 50 us at tt and 60 against 110 us at
   ss_cold. corp and corn already stand above corn's rest when the bias comes on, 0.08 V at tt
   and 0.18 V at ss_cold in the acquisition deck, because in power-down with zero high corn's
   generator is off and pulls both up through the zero switch. When zero falls that part returns
   with corn and works against the correction. A fourth chain of the loop deck now measures the
   drift in power-down (off_start, off_level and off_tau), and the model carries it.

Regenerative watchdog trip that left a runt
   To make the watchdog's clear one full-swing pulse, two weak NMOS (W = 0.42 um, L = 4 um) let
   ref_lost pull both capacitors down as it rose. At ss_cold the clear then stayed at full swing for
   61 ns when the reference stopped low, but stopped at 0.95 V when it stopped high, because the
   clear takes bias_en down and the clamps recharge the draining capacitor before the pull-down
   wins; with weaker clamps (L = 1 and 2 um) the pull-down won and held ref_lost high until the
   reference returned, which in power-down would hold a current path through clamp and pull-down.
   The change was taken out, and the clear's width stays an open item (design review W2).

Track loop with the reference running
-------------------------------------

Track loop regenerative with the reference running
   The track core's quad ran on a 30 pA tail with the reference on its lower pair. The quad source
   that the reference turns off rose by about 150 mV, and at the next edge 30 pA moved it back by
   only about 10 mV in a half period (15 fF in the schematic, about 75 fF drawn). The quad's
   currents hardly followed the reference, and what was left of the product was a small term whose
   sign depended on settling. With the reference running the loop read -2.0, -2.6 and -5.8 pA/V at
   tt, ss_cold and ff_hot, against about +560 pA/V with it held, so corp walked away from its
   calibration after ready. comp_loop holds the reference high or low, where the tail never
   switches, and the channel testbenches end 0.5 ms after ready, when a pA error has moved corp by
   microvolts. The quad now runs on 6 nA with a bleed of a quarter of the tail on each source, its
   outputs reach corp through mirrors that copy 1/256, and the comp_track testbench reads the loop
   with the reference running (row track_running, 0.39 to 0.43 Hz).

Track sink pulled by its drain voltage
   With the 1/256 mirrors in place the extracted compensator settled corp 7.4 mV from corn at
   ff_hot. A single sink of L = 16 um had run 5 % above its diode at tt with corp 0.46 V above ndt,
   four units in series still ran 3 % above it at ff_hot, and the fast branch's output switches
   leaked about 1 pA into corp. The sink is now a cascode of the same units, and in track the
   middle of each switch stack is held at corn. The null moved to 1.6 mV at ff_hot.

Model acquisition at ff_hot after the track core
   With the new track core the model's acquisition at ff_hot read 40 us against the transistors'
   60 us (33 %, row model_acquisition). The holds on the fast switches, which are on in
   power-down, left corp 25 mV above corn's rest when the bias came on instead of 40 mV below it,
   so the transistors' overshoot after zero falls shrank from -3.0 to -1.5 mV, while the model's
   shrank below the 1 mV of the measure. Two terms were missing from the model. The power-down
   drift is not first-order, and its fit over 85 us put the model's start 30 mV away from the
   transistors'. The fast loop settles where its own demodulated up - un is -2 mV, not zero,
   which leaves about -0.24 mV at the signal input and deepens the overshoot. The drift is now
   fitted over the first 60 us, and the model carries the fast loop's null (comp_null, from a
   third chain of the chop deck). With both the model reads the transistors' time at every
   corner. Holding the switch middles only with the bias on moved the transistors back to 70 us,
   and the model without its two new terms still read 50 us (29 %).
