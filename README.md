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
 vref at the NMOS zero-TC point  ----> current vref over 256 segments with a PTAT share,
                                       7-level switch tree <-- code[6:0]
                                                                         |
 clk, rst_n, start, level, hit, trim[6:0] --> sequencer --> code[6:0], strobe, busy, done, result[6:0]

 cinj_ref: 20 units of the Cf array's MIM, read by the tester to set the injector step
```

The leaf cells are xschem schematics in `xschem/`, the channel is the SPICE subcircuit `spice/channel.spice` (the core `channel_core` with the amplifier's feedback return tied to its output), and the sequencer is SystemVerilog in `rtl/`. The amplifier core is drawn by `layout/csa.tcl` in Magic (figure `doc/csa_layout.png`), and every channel run simulates its extraction; the other blocks are schematics with the estimated wire loads of `spice/wire_loads.spice`. On transistors the sequencer runs inside ngspice through d_cosim on Icarus (`spice/sequencer_cosim.spice`).

## 2. Results

RESULTS_SECTION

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

## 4. Tools

The project needs the `signoff` command of this machine, which judges every row of the specification; only a run whose last line is SIGNOFF PASS is signed off. It also needs xschem, ngspice 45 with XSPICE, Icarus Verilog 12 or later, Magic, Python 3, GNU make and the sky130A kit under `PDK_ROOT`; KLayout draws the layout figure. `make` stops with a message when the kit or a tool is missing.
