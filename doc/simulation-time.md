# Simulation time

## 1. Measurement

The whole `.ci/run` on a clean clone of commit 4de92a8, with an empty HOME and eight cores, took 19.3 minutes of wall time and 142 minutes of CPU time. The same machine ran the first build's co-simulated search in 6 minutes, with three other simulations beside it, where the first build's own record gives 1.8 minutes, so it is one of the slower machines of its kind. The next table gives the wall time of each bench's runs in that CI, from the file times of its run folders. Signoff runs more benches at once than there are cores, so a run's wall time is about twice its CPU time.

| Bench or step | Runs | Minutes each, mean | Minutes each, largest | Minutes in all |
|---|---|---|---|---|
| channel (capacitor reference, search through d_cosim, threshold process; drift at tt) | 4 nominal and 24 mismatch | 7.9 | 13.1 | 221 |
| recovery (two transients of 56 us at 5 ns steps) | 4 | 3.1 | 3.6 | 12.4 |
| startup (104 us at 5 ns steps) | 4 | 3.8 | 3.9 | 15.3 |
| hits | 4 | 1.9 | 2.0 | 7.7 |
| linearity | 2 | 2.4 | 2.6 | 4.8 |
| dac | 4 nominal and 24 mismatch | 0.13 | 0.14 | 3.5 |
| disc | 4 | 0.45 | 0.51 | 1.8 |
| noise | 4 | 0.44 | 0.47 | 1.8 |
| loop | 16 | 0.09 | 0.11 | 1.4 |
| power | 1 | 0.35 | 0.35 | 0.35 |
| signoff/csa.toml (DRC, LVS, extraction, its row, two faults) | 1 | 0.3 | | 0.3 |

## 2. What sets it

The channel bench is the long pole. Its co-simulated search needs a 20 MHz sequencer clock, which the sequencer's input bridge takes from a sine, so that ngspice sets no breakpoint at its edges: 7,000 analog steps for a search against 21,000 with a pulse clock. Its slot is 6.5 us against the product's 10 us, the shortest at which the baseline is back within 20 uV at the next injection at ss. Its thresholds share one ngspice process with one parse of the netlist: 12 bisection runs of 1.5 us at 5 ns steps, and 16 more at tt for the drift of the 27 C trim.
