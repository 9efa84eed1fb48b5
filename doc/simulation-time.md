# Simulation time

## 1. Measurement

The whole `.ci/run` on a clean clone of commit e81c6b3 (the redesign for the count rate), with the shared folder beside it, an empty HOME and eight cores, took 43.2 minutes of wall time and 283 minutes of CPU time, against 26.1 minutes and 160 minutes for commit e9e9f46: `signoff run signoff/channel.toml` spent 33.1 minutes on its rows and 8.5 minutes on its three faults. This is over the project's aim of 30 minutes, and within CI's limit of 120. Commit af1a154 shortened the pair bisection and the discriminator table's steps; its clean-clone run took 43.1 minutes of wall time and 263 minutes of CPU time with `make crossings` and `make trim-yield` running beside it on the same machine, so it was not timed alone; its rows took 34.8 minutes and its faults 6.3, and both configurations ended as in the run before. The cut that CI still needs, about 13 minutes on this machine, is not made: the model bench and its fault's rerun take about 57 CPU minutes together (28.6 measured alone), the channel bench about 80 by the figures of section 2, and no row, sample or gate is dropped to save time. The table of section 2 gives the CPU time of each bench that the redesign added or lengthened, each run alone on one thread on this machine; the table of section 3 gives the wall time of every bench in the run on commit e9e9f46.

## 2. New and lengthened benches

| Bench | What it runs | CPU minutes, one corner |
|---|---|---|
| hits | trim code; six single pulses in 18 us; three pair bisections (20 fC, 200 fC, 2 pC) of 7 runs each, 0.9 us plus the spacing | 5.5 at tt with six halvings (commit e81c6b3); five halvings since af1a154 |
| supply | trim code; six steps of 2.5 us; the smallest firing step by four halvings for each sign | 2.6 at tt with five halvings; four since af1a154 |
| startup | trim code; 64 us from a supply ramp at 5 ns steps | 3.3 at ss |
| channel, nominal part at tt or ss | capacitor reference, co-simulated search (3.5 us slots), thresholds, the drift of the 27 C trim, two leakage bisections and a trim from the supply ramp | 9.3 at ss (6.5 us slots); the slot of 3.5 us shortens the search and the ramp trim by about 40% |
| channel, mismatch sample | capacitor reference, search, two bisections of 7 runs | about 1 to 2 |
| model | block runs, a discriminator table of 7 points of 8 runs, five channel bisections of 9 runs, the model, 200 virtual channels and the vote on 64 | 28.6 (table steps of 2 ns, commit e81c6b3; 4 ns since af1a154); its fault reruns it |
| bias | the bias cell alone: operating points, supply steps, noise | under 0.1 |
| recovery | trim code added before its two transients of 56 us | about 3 |

The search's slot was cut from 6.5 us to 3.5 us since the reset's rest time constant fell below 0.2 us: the baseline is back within 20 uV before the next strobe (row strobe_return).

## 3. Earlier measurement

The earlier table below is that of commit e9e9f46. The whole `.ci/run` on a clean clone of commit e9e9f46, with the shared folder beside it, an empty HOME and eight cores, took 26.1 minutes of wall time and 160 minutes of CPU time. Of that, `signoff run signoff/channel.toml` spent 19.2 minutes on its rows, 5.3 minutes on its three faults (the model fault reruns the whole model bench on the patched DAC) and some seconds on the rest, and `signoff/csa.toml` 0.3 minutes. A second clean-clone run, on commit 33ad858 (the same circuits, with the model's benches sharing one probe and the benches' ngspice notes written apart from their figures), took 26.7 minutes of wall time and 161 minutes of CPU time, 19.4 minutes of it on the rows and 5.7 on the faults; both configurations ended SIGNOFF PASS. The run before the model, the sequencer bench and the flow were added (commit b704041) took 19.8 minutes on the same machine, which is one of the slower ones of its kind: machines of this kind differ about three times in speed, so a fast one should take some 10 minutes. The next table gives the wall time of each bench's runs in the run on commit e9e9f46, from the file times of its run folders. Signoff runs more benches at once than there are cores, so a run's wall time is longer than its CPU time.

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

## 4. What sets it

The channel bench is the long pole. Its co-simulated search needs a 20 MHz sequencer clock, which the sequencer's input bridge takes from a sine, so that ngspice sets no breakpoint at its edges: 7,000 analog steps for a search against 21,000 with a pulse clock. Its slot is 3.5 us against the product's 10 us; with the faster reset the baseline is back within 20 uV at the next injection at every corner. Its thresholds share one ngspice process with one parse of the netlist: 14 bisection runs of 1.5 us at 5 ns steps, and at tt and ss 16 more for the drift of the 27 C trim and the leakage, and a second search from the supply ramp. The model bench is the second: its five whole-channel bisections of 9 runs each and the discriminator's table of 7 points run as separate processes, eight at once, and its fault runs the bench again, after the rows.
