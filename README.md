# tulip-anode

tulip-anode is a charge-sensitive readout channel for one anode pad of the multi-anode particle analyser of a space plasma instrument. It is a SKY130 hard macro, 1.8 V, meant to be tiled sixteen times. A microchannel-plate pad delivers negative charge, and the channel fires a digital hit when that charge exceeds a threshold of 10 fC. Production trim holds the threshold within 2 fC on every channel: an on-chip sequencer searches the 7-bit threshold code with a 10 fC test charge, and the tester writes the result to seven trim pins.

## 1. Block diagram

```
 anode pad            csa: folded-cascode OTA, lvt PMOS pair        disc: symmetric OTA,
 (5 pF, 1 nA)         Cf 80 MIM units (3.9 pF), weak-inversion      inverters, monostable
 input ---------+---- reset Mrst with replica Mrep ---- out --------- inp          level -->
                |                                                   inn          hit   -->
       Cinj 1 unit  <-- plate <-- inj_switch <-- strobe               |
                         inject_high, inject_low                    vth
                                                                     |
 bias: beta multiplier, start-up,      dac: 128 res_high_po segments, tap 50 on vref,
 vref at the NMOS zero-TC point  ----> 7-level switch tree <-- code[6:0]
                                                                     |
 clk, rst_n, start, level, hit, trim[6:0] --> sequencer --> code[6:0], strobe, busy, done, result[6:0]

 cinj_ref: 20 MIM units of the Cf array, read by the tester to set the injector step
```

The leaf cells are xschem schematics in `xschem/`, the channel is the SPICE subcircuit `spice/channel.spice`, and the sequencer is SystemVerilog in `rtl/`. On transistors the sequencer runs inside ngspice through d_cosim on Icarus (`spice/sequencer_cosim.spice`).

## 2. Results

The next table gives the figures of the signoff configuration `signoff/channel.toml`. All are from schematic simulations (no layout is drawn yet), run by `signoff run signoff/channel.toml` at the corners named; the ENC is an estimate from .noise.

RESULTS_TABLE

## 3. Use

A transistor-level trim of one channel at typical, which prints the trimmed code and the threshold for detector charge pulses:

    make all && signoff sim signoff/channel.toml channel --corner tt --samples 0

The tests, as CI runs them (build, sequencer test, co-simulation test, measurement tests, then `signoff run` on each configuration in `signoff/`):

    make test

## 4. Tools

The project needs the `signoff` command of this machine, which judges every row of the specification; only a run whose last line is SIGNOFF PASS is signed off. It also needs xschem, ngspice 45 with XSPICE, Icarus Verilog 12 or later, GNU make and the sky130A kit under `PDK_ROOT`. `make` stops with a message when the kit or a tool is missing.
