# Simulation time

## 1. Measurement

The whole `.ci/run` on a clean clone of commit e9e9f46, with the shared folder beside it, an empty HOME and eight cores, took 26.1 minutes of wall time and 160 minutes of CPU time. Of that, `signoff run signoff/channel.toml` spent 19.2 minutes on its rows, 5.3 minutes on its three faults (the model fault reruns the whole model bench on the patched DAC) and some seconds on the rest, and `signoff/csa.toml` 0.3 minutes. A second clean-clone run, on commit 33ad858 (the same circuits, with the model's benches sharing one probe and the benches' ngspice notes written apart from their figures), took 26.7 minutes of wall time and 161 minutes of CPU time, 19.4 minutes of it on the rows and 5.7 on the faults; both configurations ended SIGNOFF PASS. The run before the model, the sequencer bench and the flow were added (commit b704041) took 19.8 minutes on the same machine, which is one of the slower ones of its kind: machines of this kind differ about three times in speed, so a fast one should take some 10 minutes. The next table gives the wall time of each bench's runs in the run on commit e9e9f46, from the file times of its run folders. Signoff runs more benches at once than there are cores, so a run's wall time is longer than its CPU time.

| Bench or step | Runs | Minutes each, mean | Minutes each, largest | Minutes in all |
|---|---|---|---|---|
| channel (capacitor reference, search through d_cosim, threshold process; drift at tt) | 4 nominal and 24 mismatch | 2.7 | 3.8 | 76 |
| model (block runs, up to six ngspice processes at once; whole-channel thresholds at five codes; the model and 200 virtual channels in Icarus) | 1 | 7.2 | | 7.2 |
| flow (stock OpenROAD flow on two threads, then timing at two corners) | 1 | 3.5 | | 3.5 |
| sequencer (self-checking bench and reset test in Icarus) | 1 | 0.3 | | 0.3 |
| recovery (two transients of 56 us at 5 ns steps) | 4 | 2.8 | 2.9 | 11.2 |
| startup (104 us at 5 ns steps) | 4 | 3.6 | 3.6 | 14.2 |
| hits | 4 | 2.3 | 2.4 | 9.3 |
| linearity (now also at tt, for the datasheet's pulses) | 3 | 2.5 | 3.0 | 7.5 |
| dac | 4 nominal and 24 mismatch | 0.16 | 0.24 | 4.6 |
| disc | 4 | 0.59 | 0.66 | 2.4 |
| noise | 4 | 0.47 | 0.57 | 1.9 |
| loop | 16 | 0.09 | 0.10 | 1.4 |
| power | 1 | 0.38 | | 0.4 |
| faults of signoff/channel.toml (model fault, DAC fault, logic fault) | 3 | | 5.3 | 5.6 |
| signoff/csa.toml (DRC, LVS, extraction, its row, two faults) | 1 | 0.3 | | 0.3 |

Records outside CI: `make trim-yield` runs 1000 virtual channels in one Icarus process in 5 to 9 minutes; `make trim-record` and `make crossings` are timed in their records.

## 2. What sets it

The channel bench is the long pole. Its co-simulated search needs a 20 MHz sequencer clock, which the sequencer's input bridge takes from a sine, so that ngspice sets no breakpoint at its edges: 7,000 analog steps for a search against 21,000 with a pulse clock. Its slot is 6.5 us against the product's 10 us, the shortest at which the baseline is back within 20 uV at the next injection at ss. Its thresholds share one ngspice process with one parse of the netlist: 12 bisection runs of 1.5 us at 5 ns steps, and 16 more at tt for the drift of the 27 C trim. The model bench is the second: its five whole-channel bisections of 8 runs each and the discriminator's table of 7 points run as separate processes, six at once, and its fault runs the bench again, after the rows.
