# Simulation time

## 1. Measurement

The latest whole `.ci/run` on a clean clone, of commit 89f9f2f (documents changed alone since commit 2855d57), with the shared folder beside it, an empty HOME and eight cores, took 16.7 minutes of wall time and 113 minutes of CPU time on the machine of this record; `signoff run signoff/channel.toml` spent 13.3 minutes on its rows and 2.3 on its three faults, and both configurations ended as for commit 2855d57. On a machine three times slower that would be about 50 minutes, over the aim of 30 and within CI's limit of 120.

The whole `.ci/run` on a clean clone of commit 2855d57, with the shared folder beside it, an empty HOME and eight cores, took 15.9 minutes of wall time and 105 minutes of CPU time on the machine of this record: `signoff run signoff/channel.toml` spent 12.1 minutes on its rows and 2.7 on its three faults. Earlier clean-clone runs on the same machine took 15.3 minutes (102 of CPU) for commit 7772618 and 16.0 minutes (107) for commit 8f02e10; commit 2855d57 gave their 447 figures but for three pair spacings, each one bisection step apart (the hit-count bench's guards became one subcircuit). The whole signoff runs of signoff/channel.toml on the same machine, each alone, read as follows.

| Commit | What changed | Wall minutes | CPU minutes |
|---|---|---|---|
| 33ee598 | as af1a154, the last measured below | 15.4 | 103.5 |
| 6f7214d | time-step guards on the detector pulse and each strobe (failures record, entry 46); threshold runs at 20 ns steps; the model's yield and vote side by side | 17.7 | 122.5 |
| 7772618 | hit-count, recovery, start-up and linearity benches with guards and 20 ns steps | 16.2 | 112.8 |

Machines of this kind differ up to three times in speed. The machine of the earlier records took 43.2 minutes of wall time and 283 minutes of CPU time for the whole CI of commit e81c6b3, and 43.1 and 263 for commit af1a154 (with `make crossings` and `make trim-yield` beside it), about 2.6 to 2.8 times this machine's CPU time for like benches; the clean-clone run of commit 2855d57 would take about 41 to 45 minutes there. That is over the project's aim of 30 minutes, and within CI's limit of 120. The guards cost CPU time in the co-simulated search (23% more steps) and save it in the threshold runs and the four benches with fixed pulse times; what they buy is accuracy: with 5 and 10 ns steps the thresholds read 0.15 fC low and the search kept codes one step high. No row, sample or gate is dropped to save time.

## 2. New and lengthened benches

The next table gives the CPU minutes of each bench that the redesign added or lengthened. Figures of commit 7772618 are the wall minutes of runs made six or nine at a time on eight cores with `signoff sim` on this machine, or of runs in the whole signoff run, eight at a time beside the model bench's own eight processes, where it says so; earlier figures are of the slower machine, one run alone on one thread.

| Bench | What it runs | CPU minutes, one corner |
|---|---|---|
| hits | trim code; six single pulses in 18 us; three pair bisections (20 fC, 200 fC, 2 pC) of 7 runs each, 0.9 us plus the spacing | 2.0 at tt and ss (commit 7772618, guards and 20 ns steps); 5.5 at tt with 5 ns steps and six halvings (commit e81c6b3) |
| supply | trim code; six steps of 2.5 us; the smallest firing step by four halvings for each sign | 1.1 to 1.5 in the whole signoff run of commit 7772618; 2.6 at tt with five halvings (commit e81c6b3) |
| startup | trim code; 64 us from a supply ramp | 0.6 at tt and ss (commit 7772618, 20 ns steps); 3.3 at ss with 5 ns steps (commit e81c6b3) |
| channel, nominal part at tt or ss | capacitor reference, co-simulated search (3.5 us slots), thresholds, the drift of the 27 C trim, two leakage bisections and a trim from the supply ramp | 4.3 (ss) and 5.0 (tt) in the whole signoff run of commit 7772618; 9.3 at ss with 6.5 us slots (commit e81c6b3) |
| channel, mismatch sample | capacitor reference, search, two bisections of 7 runs | 1.7 to 2.4 in the whole signoff run of commit 7772618; the search takes about 60% of it (file times of the run folders of commit 33ee598 and of a tt run of 6f7214d) |
| model | block runs, a discriminator table of 7 points of 8 runs, five channel bisections of 9 runs, the model, 200 virtual channels and the vote on 64 | 4.4 minutes of wall time in the whole signoff run of commit 7772618, its block runs eight at a time; 28.6 CPU minutes at e81c6b3 |
| bias | the bias cell alone: operating points, supply steps, noise | under 0.1 |
| recovery | trim code added before its two transients of 56 us | 0.8 to 0.9 at tt and ss (commit 7772618, guards and 20 ns steps); 1.7 to 1.9 with 5 ns steps in the whole signoff run of commit 33ee598; about 3 on the slower machine |
| linearity | nine pulses from 10 fC to 2 pC, 3 us each | 0.6 to 0.7 at tt, ss and ss_cap_low (commit 7772618, guard and 20 ns steps); 1.2 to 2.8 with 2 ns steps in the whole signoff run of commit 33ee598 |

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
