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
SystemVerilog in `rtl/`, and the testbenches are plain ngspice decks in `bench/`. The design notes are
in `doc/`.

## Results

<!-- results begin -->
No sign-off run has been recorded yet.
<!-- results end -->

## Set-up

The project needs a machine with ngspice 45, Icarus Verilog 13, Tcl, the SKY130 kit under
`$PDK_ROOT` and the sign-off command `signoff`. The sign-off command judges every figure of the
specification over corners and mismatch, and only a run whose last line is SIGNOFF PASS is signed
off. A run that ends in SIGNOFF OPEN has failures that all stand in `signoff/pending`.

```
make test     # builds the sequencer, runs the measurement tests and signoff run on every configuration
make sim      # the channel at typical through 20 fF at 100 Hz, plotted to doc/channel_output.png
```
