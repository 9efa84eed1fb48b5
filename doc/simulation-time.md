# Simulation time

## 1. Measurement

The whole `.ci/run` on a clean clone of commit b704041, with the shared folder beside it, an empty HOME and eight cores, took 19.8 minutes of wall time and 145 minutes of CPU time; the run before it, on commit 4de92a8, took 19.3 minutes. The same machine ran the first build's co-simulated search in 6 minutes, with three other simulations beside it, where the first build's own record gives 1.8 minutes, so it is one of the slower machines of its kind; machines of this kind differ about three times in speed, so a fast one should take some 7 minutes. The next table gives the wall time of each bench's runs in the run on commit b704041, from the file times of its run folders. Signoff runs more benches at once than there are cores, so a run's wall time is about twice its CPU time.

| Bench or step | Runs | Minutes each, mean | Minutes each, largest | Minutes in all |
|---|---|---|---|---|
| channel (capacitor reference, search through d_cosim, threshold process; drift at tt) | 4 nominal and 24 mismatch | 7.4 | 13.0 | 208 |
| recovery (two transients of 56 us at 5 ns steps) | 4 | 3.3 | 3.4 | 13.0 |
| startup (104 us at 5 ns steps) | 4 | 4.1 | 4.2 | 16.2 |
| hits | 4 | 2.4 | 2.6 | 9.8 |
| linearity | 2 | 3.0 | 3.0 | 5.9 |
| dac | 4 nominal and 24 mismatch | 0.13 | 0.17 | 3.7 |
| disc | 4 | 0.57 | 0.62 | 2.3 |
| noise | 4 | 0.70 | 0.76 | 2.8 |
| loop | 16 | 0.08 | 0.09 | 1.2 |
| power | 1 | 0.39 | 0.39 | 0.4 |
| signoff/csa.toml (DRC, LVS, extraction, its row, two faults) | 1 | 0.3 | | 0.3 |

## 2. What sets it

The channel bench is the long pole. Its co-simulated search needs a 20 MHz sequencer clock, which the sequencer's input bridge takes from a sine, so that ngspice sets no breakpoint at its edges: 7,000 analog steps for a search against 21,000 with a pulse clock. Its slot is 6.5 us against the product's 10 us, the shortest at which the baseline is back within 20 uV at the next injection at ss. Its thresholds share one ngspice process with one parse of the netlist: 12 bisection runs of 1.5 us at 5 ns steps, and 16 more at tt for the drift of the 27 C trim.
