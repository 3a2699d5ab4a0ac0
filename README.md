# Spanull

Spanull is a capacitive vibration-sensor readout on SKY130. It drives the proof mass of a MEMS
differential capacitor with a 100 kHz carrier, turns the sense charge into a voltage, demodulates it
against the carrier reference and delivers 10 Hz to 1 kHz at about 25 mV/fF (0.5 V at 20 fF) about
mid-supply. The channel passes the sensor's motion down to DC, so a static offset of the sensor
itself (a mismatch of the sense capacitors at rest, or gravity on the proof mass) reaches the output
at full gain and takes part of the swing that full scale needs. Offset is removed by multiplicative feedback: a second Gilbert multiplier on the same
reference senses the unfiltered demodulator output, integrates it and feeds a correction pair below
the forward multiplier's quad. The channel calibrates itself at every enable, with the proof mass
parked at mid-supply, and raises `ready` within 1 ms. If the reference stops, `ready` falls within
five reference periods and the channel powers down until the reference returns.

```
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
```

Each analog block is one hand-written SPICE subcircuit in `cells/`, the sequencer is synthesisable
SystemVerilog in `rtl/`, and the testbenches are plain ngspice decks in `bench/`. The front end and
the demodulator core (`spanull_frontend`, `spanull_multiplier` and `spanull_compensator`) are drawn
by the Magic Tcl scripts in `layout/` from the kit's device generators, and every channel testbench
simulates their extracted netlists (Magic's extraction with each device's fingers merged). The bias
block and the buffer are still simulated from their schematics with estimated wire loads. A real-number
SystemVerilog model of the channel in `model/` takes its parameters from block testbenches at each
corner, and the sequencer goes through the stock OpenROAD flow from `flow/`. The datasheet is
[doc/datasheet.rst](doc/datasheet.rst); the design notes, testbenches, design review and design
failures are beside it in `doc/`.

| `spanull_multiplier` (123,900 um2) | `spanull_compensator` (102,600 um2) | `spanull_frontend` (40,500 um2) |
|---|---|---|
| ![Multiplier layout](doc/spanull_multiplier_layout.png) | ![Compensator layout](doc/spanull_compensator_layout.png) | ![Front-end layout](doc/spanull_frontend_layout.png) |

The core cells are mostly MIM: the 131 pF low-pass capacitor, split in two halves of opposite
orientation, the 101 pF integrator and the 12.6 pF decoupling of the correction reference. The signal
pair, the reference quad and both quads of the compensator are common-centroid arrays with dummies,
and the loads and low-pass arms are interdigitated resistor pairs. In the front end the input pair
and both capacitor pairs (feedback and input common-mode injection) are common-centroid arrays, and
`sp` and `sn` run as equal neighbours away from the carrier, `pm`, `park` and `reset` lines.

## Results

<!-- results begin -->
From `make test` (`signoff run` on each configuration) at commit 815e8af, finished 2026-12-22 03:30 UTC. Verdicts: spanull PASS, spanull_compensator PASS, spanull_frontend PASS, spanull_multiplier PASS.

"Extracted blocks" marks a figure simulated with the drawn front end, multiplier and compensator extracted from their layouts (Magic's extraction with each device's fingers merged); in the channel's testbenches the bias and the buffer are hand-written schematics with estimated wire loads, which signoff's own status column calls "schematic". "Bias schematic and RTL" marks the watchdog's testbench, the bias block's schematic with the sequencer's RTL co-simulated. "Model" marks a figure of the real-number model, whose parameters the same run measured on the transistors. Open items are listed in `signoff/pending`.

### spanull (PASS)

| Row | Limit | Worst | Unit | Where | Netlist | Status |
|---|---|---|---|---|---|---|
| Gain change between Cp of 0 and 3 pF, whole channel with the extracted core | at most 1 | 0.04326 | dB | ff_hot | extracted blocks | met on the schematic |
| Output offset from mid-supply after calibration, mean plus three sigma over mismatch | at least -15, at most 15 | 14.084 | mV | ss_cold, 3sigma of 30 samples | extracted blocks | met on the schematic |
| Enable to ready, +-20 fF at 10 Hz until the carrier is restored, output within 5 mV of final | at most 1000 | 475.01 | us | ss_cold | extracted blocks | met on the schematic |
| Equivalent input noise over 10 Hz to 1 kHz, Cp = 3 pF (estimate from .noise) | at most 10 | 3.6168 | aF | ss_cold | extracted blocks | met on the schematic |
| Buffer output headroom to the upper rail into 10 kOhm and 20 pF at 1.62 V | at most 200 | 37.444 | mV | ss_cold vdd=1.62 | schematic | met on the schematic |
| Buffer output headroom to the lower rail into 10 kOhm and 20 pF at 1.62 V | at most 200 | 9.1891 | mV | ff_hot vdd=1.62 | schematic | met on the schematic |
| Active supply current | at most 440 | 263.29 | uA | tt | extracted blocks | met on the schematic |
| Power-down supply current | at most 2 | 0.073843 | uA | ff_hot | extracted blocks | met on the schematic |
| Enable to ready, stretch goal | at most 500 | 475.01 | us | ss_cold | extracted blocks | met on the schematic (stretch) |
| Equivalent input noise, stretch goal | at most 5 | 3.6168 | aF | ss_cold | extracted blocks | met on the schematic (stretch) |
| Output amplitude at 20 fF and 100 Hz, Cp of 0 and 3 pF, typical corner | at least 0.45, at most 0.55 | 0.47153 | V | tt | extracted blocks | met on the schematic |
| Output amplitude at 20 fF and 100 Hz, Cp of 0 and 3 pF | at least 0.4, at most 0.6 | 0.42131 | V | ss_cold | extracted blocks | met on the schematic |
| Imbalance left at the multiplier signal input after calibration, with +20 mV injected there and -20 mV on its reference | at least -1, at most 1 | -0.27999 | mV | ff_hot | extracted blocks | met on the schematic |
| Lower -3 dB edge of the output (model) | at most 10 | 0.01 | Hz | tt | model | met on the schematic |
| Upper -3 dB edge of the output (model) | at least 1000 | 1805.8 | Hz | ss_cold | model | met on the schematic |
| High-pass corner of the compensation loop in track mode | at most 2 | 0.86789 | Hz | ff_hot | extracted blocks | met on the schematic |
| Phase margin of the charge amplifier loop, Cp of 0 and 3 pF | at least 45 | 81.382 | deg | ff_hot | extracted blocks | met on the schematic |
| Phase margin of the front-end output and input common-mode loops | at least 45 | 58.469 | deg | ff_hot | extracted blocks | met on the schematic |
| Phase margin of the offset compensation loop, fast-acquire and track | at least 45 | 83.925 | deg | ff_hot | extracted blocks | met on the schematic |
| Phase margin of the output buffer with 10 kOhm and 20 pF | at least 45 | 68.819 | deg | ff_hot | schematic | met on the schematic |
| Enable to bias current within 5% of final, constant-gm bias with start-up | at most 20 | 9.32 | us | ss_cold | schematic | met on the schematic |
| Demodulated gain at 100 Hz, model against transistors | at most 0.5 | 0.011112 | dB | ss_cold | model and extracted blocks | met on the schematic |
| Self-checking sequencer bench around the channel model, failures | at most 0 | 0 |  | tt | RTL in Icarus | met |
| Sequencer outputs unknown after reset, in Icarus | at most 0 | 0 |  | tt | RTL in Icarus | met |
| Routing, DRC and antenna violations of the sequencer through the stock OpenROAD flow | at most 0 | 0 |  | tt | routed layout | met |
| Worst setup and hold slack of the sequencer at the slow and fast corners with 5% derate | at least 0 | 0.1617 | ns | tt | routed layout | met |
| High-pass corner of the compensation loop in track mode with the reference running, negative feedback | at least 0.1, at most 2 | 0.394 | Hz | tt | extracted blocks | met on the schematic |
| Ready falls after the last reference edge, reference stopped low and stopped high | at most 5 | 2.8644 | periods | ss_cold | bias schematic and RTL | met on the schematic |
| Ready falls while the reference runs, at 0 and 70 C and 1.62 and 1.98 V | at most 0 | 0 |  | tt temp=0 vdd=1.62 | bias schematic and RTL | met on the schematic |
| Time from acquisition start to a residual within 1 mV at the signal input, model against transistors | at most 20 | 0 | % | tt | model and extracted blocks | met on the schematic |

### spanull_compensator (PASS)

| Row | Limit | Worst | Unit | Where | Netlist | Status |
|---|---|---|---|---|---|---|
| Phase margin of the offset compensation loop, fast-acquire and track, compensator extracted | at least 45 | 83.698 | deg | ff_hot | extracted blocks | met |

### spanull_frontend (PASS)

| Row | Limit | Worst | Unit | Where | Netlist | Status |
|---|---|---|---|---|---|---|
| Phase margin of the charge amplifier loop, Cp of 0 and 3 pF, front end extracted | at least 45 | 80.661 | deg | ff_hot | extracted blocks | met |

### spanull_multiplier (PASS)

| Row | Limit | Worst | Unit | Where | Netlist | Status |
|---|---|---|---|---|---|---|
| Imbalance left at the multiplier signal input after calibration, +20 mV injected there and -20 mV on its reference, multiplier extracted | at least -1, at most 1 | -0.22787 | mV | ff_hot | extracted blocks | met |

<!-- results end -->

![Channel output at typical](doc/channel_output.png)

The plot shows the output at typical from enable through 20 fF at 100 Hz (acq = 3), with every
block simulated from its schematic. It was written by `make sim` on the circuits of commit fa91633 and
was not made again since. Before ready the output is not defined: when the bias switches on, the buffer's output
stage comes up before its own bias has settled, and the output swings to 1.6 V and then to vss for
about 18 us.

## Set-up

The project needs a machine with ngspice 45, Icarus Verilog 13, Verilator (the model testbench
compiles the real-number model with it), Magic, Netgen, KLayout, Tcl, the OpenROAD flow scripts under
`$FLOW_HOME`, the SKY130 kit under `$PDK_ROOT` and the sign-off command `signoff`. The sign-off
command judges every figure of the specification over corners and mismatch, and only a run whose
last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failures that all stand in `signoff/pending`.

```
make test     # builds the sequencer, the layout and its netlists, runs the script tests and signoff run on every configuration
make sim      # the channel at typical through 20 fF at 100 Hz, plotted to doc/channel_output.png and doc/startup.png
```

`make sim`, `make model-record` and `tclsh scripts/offset_histogram.tcl` also need gnuplot (the
Debian package gnuplot-nox) and write the datasheet's plots, and `make layout-png` redraws the
layout pictures with KLayout. `make results` rewrites the tables above from the last sign-off runs.
The runs kept out of CI write their results to `build/records/` and `build/offset_terms/`, and the
design notes record them:

| Target | Run |
|---|---|
| `make offset-terms` | each block's one-sigma share of the output offset at each corner |
| `make dr2` | the channel with the carrier on over 10 mismatch samples against the offset testbench, and Cp of 3.00 against 3.03 pF |
| `make dr3` | +1 % on one multiplier load in a copy |
| `make dr7` | the ready testbench at ff_hot with the integrator starting at vdd |
| `make dr8` | the compensator's fast-branch leakage in track mode |
| `make dr9` | a 1 mV tone at 100 Hz at a signal-pair gate |
| `make dr14` | the ready testbench at ss_cold for acq 0 to 3 |
| `make startup-mismatch` | the bias block's start-up over 30 mismatch samples at ss_cold and ff_hot |
| `make overload` | the channel held at five times full scale for 0.2 ms, and its recovery, at each corner |
| `make band-low` | the transistor channel's gain at 10 Hz against 100 Hz at tt |
| `make static-range` | dC at the output's crossings of both swing limits on a ramp at ss_cold and 1.62 V, less full scale; the mean of the outward and return crossings keeps the low-pass lag, so it overstates the static range |
| `make model-record` | the model's gain from 1 Hz to 10 kHz and linearity from -40 to +40 fF at each corner, against the transistor channel at 10, 20 and 40 fF at tt |
| `make crossings` | block testbenches, offset and noise with its static gain at the crossings of process, supply, temperature and passives |
