# Spanull

Spanull is a capacitive vibration-sensor readout on SKY130. It drives the proof mass of a MEMS
differential capacitor with a 100 kHz carrier, turns the sense charge into a voltage, demodulates it
against the carrier reference and delivers 10 Hz to 1 kHz at about 25 mV/fF (0.5 V at 20 fF) about
mid-supply. Offset is removed by multiplicative feedback: a second Gilbert multiplier on the same
reference senses the unfiltered demodulator output, integrates it and feeds a correction pair below
the forward multiplier's quad. The channel calibrates itself at every enable, with the proof mass
parked at mid-supply, and raises `ready` within 1 ms.

```
 carrier --[carrier gate]-- pm                  +------ compensator <--- refp/refn, fast, zero
                            |                   |       (100 pF integrator)
                      Cs1 --+-- Cs2             | corp/corn
                       |         |              v
            Cp --- sp  +         +  sn --- front end --- forward multiplier --- RC low-pass --- buffer --- out
                       \---------/       (charge amp,       | up/un (unfiltered)
                                          input and output  +-----> compensator
                                          CM feedback)
 ref --[kit buffers]--+--> bias block (constant-gm bias, vmid, vocm, reference network) --> refp/refn
                      +--> sequencer --> bias_en, zero, reset, fast, park, ready
 en, acq[3:0] --------/
```

Each analog block is one hand-written SPICE subcircuit in `cells/`, the sequencer is synthesisable
SystemVerilog in `rtl/`, and the testbenches are plain ngspice decks in `bench/`. The demodulator
core, `spanull_multiplier` and `spanull_compensator`, is drawn by the Magic Tcl scripts in
`layout/` from the kit's device generators, and every channel testbench simulates its extracted
netlist. The design notes are in `doc/`.

| `spanull_multiplier` (117,000 um2) | `spanull_compensator` (92,000 um2) |
|---|---|
| ![Multiplier layout](doc/spanull_multiplier_layout.png) | ![Compensator layout](doc/spanull_compensator_layout.png) |

Both cells are mostly MIM: the 131 pF low-pass capacitor and the 99 pF integrator. The signal
pair, the reference quad and both quads of the compensator are common-centroid arrays with dummies,
and the loads and low-pass arms are interdigitated resistor pairs.

## Results

<!-- results begin -->
From `make test` (`signoff run` on each configuration) at commit 8393530, finished 2026-12-21 02:06 UTC. Verdicts: spanull_compensator PASS, spanull_multiplier PASS. The run of `signoff/spanull.toml` at the same commit had not finished when this table was written, so the channel's rows are not in it yet; `make results` writes them once `make test` has finished.

"Extracted core" marks a figure simulated with the drawn multiplier and compensator extracted from their layout; the other blocks are hand-written schematics with estimated wire loads. Open items are listed in `signoff/pending`.

### spanull_compensator (PASS)

| Row | Limit | Worst | Unit | Where | Netlist | Status |
|---|---|---|---|---|---|---|
| Phase margin of the offset compensation loop, fast-acquire and track, compensator extracted | at least 45 | 83.777 | deg | ff_hot | extracted core | met |

### spanull_multiplier (PASS)

| Row | Limit | Worst | Unit | Where | Netlist | Status |
|---|---|---|---|---|---|---|
| Imbalance left at the multiplier signal input after calibration, +20 mV injected there and -20 mV on its reference, multiplier extracted | at least -1, at most 1 | -0.22997 | mV | ff_hot | extracted core | met |

### spanull, hand runs at commit 8393530

These figures come from `signoff sim signoff/spanull.toml BENCH` on the circuits of commit 8393530,
with the multiplier and compensator extracted. They are not a sign-off.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Output offset after calibration, mean plus three sigma of 30 samples | at most 15 mV | -8.07 mV | ff_hot |
| Equivalent input noise (estimate from .noise) | at most 10 aF | 5.76 aF | ss_cold |
| Enable to bias current within 5 % of final | at most 20 us | 9.31 us | ss_cold, supply ramp |
| Phase margin of the compensation loop, fast and track | at least 45 deg | 83.99 deg | ss_cold |
| High-pass corner of the compensation loop in track | at most 2 Hz | 0.94 Hz | ff_hot |
| Phase margin of the charge amplifier loop | at least 45 deg | 80.21 deg | ss_cold |
| Phase margin of the front-end common-mode loops | at least 45 deg | 60.17 deg | ff_hot |
| Phase margin of the output buffer | at least 45 deg | 68.82 deg | ff_hot |
| Buffer headroom to the upper rail at 1.62 V | at most 200 mV | 37.4 mV | ss_cold |
| Buffer headroom to the lower rail at 1.62 V | at most 200 mV | 9.19 mV | ff_hot |

The gain and ready rows ran in the sign-off run of commit 7f15a3b, whose circuits differ from
these only in the bias start-up's sense device: amplitude 0.429 to 0.570 V over the corners
(0.495 V at tt), Cp gain change at most 0.044 dB, ready 475 us at every corner. That run failed the
offset row at ss_cold (-512 mV from unconverged operating points), which is why the sense device
changed (see the design failures).

<!-- results end -->

![Channel output at typical](doc/channel_output.png)

The plot shows the output at typical from enable through 20 fF at 100 Hz (acq = 3), with every
block simulated from its schematic. It was written by `make sim` on the circuits of commit 775e7e9.
Before ready the output is not defined: at enable the buffer's output stage switches on before its
own bias has settled, so the output rises towards the supply for about 10 us.

## Set-up

The project needs a machine with ngspice 45, Icarus Verilog 13, Magic, Netgen, KLayout, Tcl, the
SKY130 kit under `$PDK_ROOT` and the sign-off command `signoff`. The sign-off command judges every figure of the
specification over corners and mismatch, and only a run whose last line is SIGNOFF PASS is signed
off. A run that ends in SIGNOFF OPEN has failures that all stand in `signoff/pending`.

```
make test     # builds the sequencer and the layout, runs the measurement tests and signoff run on every configuration
make sim      # the channel at typical through 20 fF at 100 Hz, plotted to doc/channel_output.png
```

`make sim` also needs gnuplot (the Debian package gnuplot-nox), and `make layout-png` redraws the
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
| `make crossings` | block testbenches, offset and noise with its static gain at the crossings of process, supply, temperature and passives |
