# tulip-anode

tulip-anode is a charge-sensitive readout channel for one anode pad of the multi-anode particle analyser of a space plasma instrument. It is a SKY130 hard macro, 1.8 V, meant to be tiled sixteen times. A microchannel-plate pad delivers negative charge, and the channel fires one digital hit when that charge exceeds a threshold of 10 fC. Production trim holds the threshold within 2 fC on every channel: an on-chip sequencer searches the 7-bit threshold code with a 10 fC test charge, and the tester writes the result to seven trim pins.

## 1. Block diagram

```
 anode pad            csa (drawn): folded-cascode OTA, lvt PMOS pair   disc: symmetric OTA,
 (5 pF, 1 nA)         Cf 80 MIM units (3.9 pF), weak-inversion         inverters, one-shot
 input ---------+---- reset Mrst with replica Mrep ---- out ---------- inp    that re-arms   level -->
                |                                                       inn    after level    hit   -->
       Cinj 1 unit  <-- plate <-- inj_switch <-- strobe                  |     falls
                         inject_high, inject_low                        vth
                                                                         |
 bias: beta multiplier, start-up,      dac: 128 res_high_po segments, tap 50 on vref, string
 vref from a vref/R generator    ----> current vref over 256 segments with a PTAT share,
 through degenerated slices            7-level switch tree <-- code[6:0]; half: half a step lower
                                                                         |
 clk, rst_n, start, level, hit, trim[6:0] --> sequencer --> code[6:0], strobe, busy, done, result[6:0], half

 cinj_ref: 20 units of the Cf array's MIM, read by the tester to set the injector step
```

The leaf cells are xschem schematics in `xschem/`, the channel is the SPICE subcircuit `spice/channel.spice` (the core `channel_core` with the amplifier's feedback return tied to its output), and the sequencer is SystemVerilog in `rtl/`. The amplifier core is drawn by `layout/csa.tcl` in Magic (figure `doc/csa_layout.png`), and every channel run simulates its extraction; the other blocks are schematics with the estimated wire loads of `spice/wire_loads.spice`. On transistors the sequencer runs inside ngspice through d_cosim on Icarus (`spice/sequencer_cosim.spice`). The real-number model `rtl/channel_model.sv` takes its parameters from block runs at the same corner (`benches/model.sh`); it carries the sequencer's self-checking bench and the trim yield over virtual channels. The sequencer goes through the kit's stock OpenROAD flow by `benches/flow.sh` (settings in `flow/sequencer/`). The datasheet is `doc/datasheet.md`.

## 2. Results

The next table gives the figures of one run of `make test` on a clean clone of commit 2855d57 with the shared folder beside it and an empty HOME, which took 15.9 minutes on 8 cores of this machine: `signoff run signoff/csa.toml` ended SIGNOFF PASS, and `signoff run signoff/channel.toml` ended SIGNOFF OPEN for one goal only, listed in `signoff/pending` (two 200 fC pulses resolved at 250 ns at tt, ss and ff), with every row met. Machines of this kind differ up to three times in speed: the clean-clone CI of commit 89f9f2f, which changed documents alone, took 16.7 minutes here, and the same CI took 43.2 minutes on a slower one for commit e81c6b3, which is over the project's aim of 30 minutes (doc/simulation-time.md). Every channel figure comes from the extracted amplifier core with the other blocks as schematics carrying estimated wire loads, unless the table says otherwise; figures marked model come from the real-number model with its parameters from the block runs of the same run. The corners are tt (1.80 V, 27 C), ss (1.71 V, -20 C, resistors and MIM high), ff (1.89 V, 70 C, resistors and MIM low) and the crossing ss_cap_low (1.71 V, -20 C, resistors and MIM low); the mismatch run has 8 fixed-seed samples at tt, ss and ff. The ENC is an estimate from .noise. The datasheet `doc/datasheet.md` gives every row at every corner.

| Figure | Limit | Result | Corners |
|---|---|---|---|
| Threshold after a transistor-level trim, typical | 8 to 12 fC | 9.61 fC (code 52) | tt |
| Threshold after trim, every corner | 8 to 12 fC | 9.61 to 10.39 fC | tt, ss, ff, ss_cap_low |
| Threshold after trim, mismatch samples | 8 to 12 fC | 9.57 to 10.58 fC | tt, ss, ff |
| Threshold after trim within 1 fC (stretch) | 9 to 11 fC | met: 9.57 to 10.58 fC | tt, ss, ff |
| Trim started 1 us after a 10 us supply ramp (own row) | 8 to 12 fC | 9.61 and 9.92 fC | tt, ss |
| Threshold of a 27 C trim at -20 C and 70 C (own rows) | 8 to 12 fC | 10.47 and 8.16 fC | tt |
| Threshold change per nA of leakage after trim (own row) | 0.25 fC/nA | -0.107 and -0.117 fC/nA | tt, ss |
| Threshold at code 64 before trim, signed (reported) | | 17.9 to 26.2 fC nominal | tt, ss, ff, ss_cap_low |
| Codes between the trimmed code and each end of the range (reported) | | 42 or more below, 58 or more above | mismatch samples |
| Injector error measured as charge (own goal) | 0.5 fC | 0.025 to 0.067 fC | tt, ss, ff, ss_cap_low |
| Integral error of charge gain from the least-squares line through the peaks, 10 fC to 2 pC | 2% of the 2 pC output | 1.26% (1.17% with low MIM) | ss, ss_cap_low |
| ENC, estimate from .noise, 1 kHz to 1 MHz, 5 pF | 1500 e rms | 582 to 806 e rms | tt, ss, ff, ss_cap_low |
| ENC within 900 e (stretch) | 900 e rms | met: 806 e rms at ss | tt, ss, ff, ss_cap_low |
| ENC at out minus vth, the discriminator's input (reported) | | 965 to 1378 e rms | tt, ss, ff, ss_cap_low |
| Residual 50 us after 2 pC, both leakage signs | 5 fC | 0.001 fC or less | tt, ss, ff, ss_cap_low |
| New discriminator edge from 20 fC after 2 pC | yes | yes | tt, ss, ff, ss_cap_low |
| Phase margin, Cdet 0 to 10 pF | 55 deg | 58.9 deg or more (ff, Cdet 0) | tt, ss, ff, ss_cap_low |
| Phase margin of the drawn amplifier alone, Cdet 0 | 55 deg | 62.6 deg or more (tt) | tt, ss, ff |
| Start-up from a 10 us ramp, 20 fC hit at 60 us | fires | fires; level low from 14.7 to 25.1 us | tt, ss, ff, ss_cap_low |
| Power at rest | 360 uW | 343 uW | tt |
| Hits for one pulse of 12, 20, 100, 200, 500 fC and 2 pC; for none | exactly 1; 0 | 1; 0 | tt, ss, ff, ss_cap_low |
| Two 20 fC pulses resolved (own row; goal 250 ns) | 500 ns | 121 to 182 ns | tt, ss, ff, ss_cap_low |
| Two 200 fC pulses resolved (own row; goal 250 ns) | 500 ns | 242 to 424 ns | tt, ss, ff, ss_cap_low |
| Two 2 pC pulses resolved (reported) | | 648 to 879 ns | tt, ss, ff, ss_cap_low |
| Hits for supply steps of +/-20, +/-50, +/-100 mV, 1 ns edges, no charge, code, half and strobe pins held (own row at 50 mV) | 0 | 0 | tt, ss, ff, ss_cap_low |
| Smallest supply step that fires, code, half and strobe pins held (goal 100 mV) | | 181 mV or more | tt, ss, ff, ss_cap_low |
| DAC step drift, -20 and 70 C against 27 C (own row) | 2% | 0.39% or less | tt, ss, ff |
| DAC half step while the sequencer searches (own rows) | 0.4 to 0.6 step | 0.4996 to 0.5005 step | tt, ss, ff, ss_cap_low, mismatch samples |
| Smallest DAC step over codes 32 to 127 (own row) | above 0 | 173 uV or more | mismatch samples |
| Drawn amplifier: DRC, LVS, area | clean, match | clean, match, 200 x 80 um | |
| Model threshold against the transistors, codes 56 to 120 | 1 fC | 0.32 fC (model) | tt |
| Trim yield, 200 virtual channels (own row) | 100% | 100% (model) | tt |
| Vote on 64 channels within one noise sigma of 10 fC: wrong bits, trimmed sigma (stretch) | | 11 wrong bits, 0.47 fC with seven votes; 22 and 0.52 fC with one (model) | tt |
| Sequencer bench around the model; unknown outputs after reset | 0; 0 | 0 failures; 0 unknown bits (Icarus) | |
| Stock flow: routing violations, worst setup and hold slack, slow and fast, 5% derate | 0; 0 ns; 0 ns | 0; +4.39 ns; +0.142 ns | |

Every figure not yet met is listed in `signoff/pending`. The records outside CI are `doc/crossings.md`, `doc/trim_yield.md` and `doc/trim_record.md` (drift and code scan of the mismatch samples, made on commit a004d1d: every search agrees with its scan, and one sample of eight reads 7.84 fC at 70 C after a 27 C trim, under the 10 +/- 2 fC window, a miss listed in `signoff/pending`); `doc/count_rate.md` gives the analysis of the count rate; `doc/design_review.rst` holds the review's findings and the runs that cover them.

## 3. Use

A transistor-level trim of one channel at typical, which prints the trimmed code, the threshold for detector charge pulses, the step near it, the signed threshold before trim and the drift of the 27 C trim to -20 C and 70 C:

    make all && signoff sim signoff/channel.toml channel --corner tt --samples 0

The tests, as CI runs them (build, sequencer test, co-simulation test, measurement tests, then `signoff run` on each configuration in `signoff/`):

    make test

Records too long for CI, each written into `doc/` by its make target:

| Target | Record | What it runs |
|---|---|---|
| `make trim-record` | `doc/trim_record.md` | every mismatch sample at tt: trim at 27 C, thresholds at -20 C and 70 C, and the thresholds of the codes around the trimmed one |
| `make crossings` | `doc/crossings.md` | each block's shortest bench at the crossings of the supply, temperature, process and passive ranges |
| `make layout-png` | `doc/csa_layout.png` | the drawn amplifier core, through KLayout's Python module |
| `make trim-yield` | `doc/trim_yield.md` | trim yield of 1000 virtual channels on the model |
| `make plots` | `doc/plots/*.png` | the datasheet's curves, from a signoff run folder (RUN=...); installs matplotlib into a venv under build/ |
| `make datasheet-table` | `doc/datasheet.md`, section 5 | the datasheet's table of rows from the whole signoff runs |

## 4. Tools

The project needs the `signoff` command of this machine, which judges every row of the specification; only a run whose last line is SIGNOFF PASS is signed off. It also needs xschem, ngspice 45 with XSPICE, Icarus Verilog 12 or later, Magic, Python 3, GNU make and the sky130A kit under `PDK_ROOT`; the stock OpenROAD flow under `FLOW_HOME` with OpenROAD, Yosys and KLayout for the sequencer; KLayout also draws the layout figure. The plots need matplotlib, which `make plots` and `make test-plots` install from the package registry into a venv under `build/`. `make` stops with a message when the kit or a tool is missing.
