# Simulation time

## 1. Budget and measurement

The plan set a CPU budget for each bench and step of one CI run, for one ngspice thread. The next table sets those budgets beside the minutes measured in `make test` on a clean clone with eight cores, from the run folders of `signoff run signoff/channel.toml` (one ngspice thread each, eight at a time, so wall time per run stands for its CPU time). The whole `.ci/run` took 14.2 minutes of wall time.

| Bench or step | Runs (plan) | Plan, CPU min each | Runs (measured) | Measured, min each | Measured, min in all |
|---|---|---|---|---|---|
| channel (capacitor reference, trim through d_cosim, 17 threshold runs) | 3 nominal and 24 mismatch | 3 | 4 nominal and 24 mismatch | 3.4 (at most 4.1) | 96 |
| linearity | 1 (ss) | 3 | 2 (ss, ss_cap_low) | 0.8 | 1.6 |
| recovery | 7 with startup and power | 1 | 4 | 1.1 | 4.2 |
| startup | (above) | 1 | 4 | 1.1 | 4.5 |
| power | (above) | 1 | 1 | 0.13 | 0.13 |
| loop | 12 | 0.2 | 16 | 0.04 | 0.5 |
| noise | 3 | 0.5 | 4 | 0.17 | 0.7 |
| discriminator bench (monostable peak voltage) | not planned | | 4 | 0.3 | 1.1 |
| model (block runs and five transistor scans) | 1 (tt) | 10 | not built | | |
| sequencer bench | 1 | 1 | not built; the seed test `make test-sequencer` takes 0.04 | | |
| flow, layout and extraction | 1 | 10 | not built | | |
| planted faults | 4 rows at 3 corners | 1 | 1 fault on the stability row at 4 corners | 0.1 in all | 0.1 |

The channel bench is the long pole. Its search through the co-simulated sequencer takes 1.8 minutes on average, because the 20 MHz clock holds the analog steps near 2.5 ns for 70 us, and its 17 threshold runs take 5.3 s each on average (from the file times of the same run). The crossing corner ss_cap_low adds one run of every row without a corner list.
