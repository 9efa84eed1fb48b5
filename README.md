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

The next table gives the figures of one run of `signoff run signoff/channel.toml` in `make test` on a clean clone. All are from schematic simulations, since no layout is drawn yet. The corners are tt (1.80 V, 27 C), ss (1.71 V, -20 C, resistors and MIM high), ff (1.89 V, 70 C, resistors and MIM low) and the crossing ss_cap_low (1.71 V, -20 C, resistors and MIM low). The ENC is an estimate from .noise.

| Figure | Limit | Result | Corners |
|---|---|---|---|
| Threshold after a transistor-level trim, typical | 8 to 12 fC | 9.65 fC (code 63) | tt |
| Threshold after trim, every corner | 8 to 12 fC | 9.45 to 9.65 fC | tt, ss, ff, ss_cap_low |
| Threshold after trim, 8 mismatch samples per corner | 8 to 12 fC | 8.95 to 9.95 fC | tt, ss, ff |
| Threshold at code 64 before trim, mismatch samples | (reported) | 0.05 to 21.95 fC; trimmed codes 49 to 104 | tt, ss, ff |
| Injector error with the step from the capacitor reference | 0.5 fC (own goal, nominal runs) | 0 fC nominal, within 0.017 fC in mismatch samples | tt, ss, ff, ss_cap_low and samples |
| Integral error of charge gain, 10 fC to 2 pC | 2% of the 2 pC output | 0.16% (0.17% with low MIM) | ss, ss_cap_low |
| ENC, estimate from .noise, 1 kHz to 1 MHz, 5 pF | 1500 e rms | 964 to 1281 e rms | tt, ss, ff, ss_cap_low |
| Residual 50 us after 2 pC, both leakage signs | 5 fC | 0 fC | tt, ss, ff, ss_cap_low |
| New discriminator edge from 20 fC after 2 pC | yes | yes | tt, ss, ff, ss_cap_low |
| Phase margin, Cdet 0 to 10 pF | 55 deg | 66.0 deg or more | tt, ss, ff, ss_cap_low |
| Start-up from a 10 us ramp, 20 fC hit at 100 us | fires | fires | tt, ss, ff, ss_cap_low |
| Power at rest | 360 uW | 280 uW (156 uA) | tt |
| vref | 0.65 to 0.80 V (own goal) | 0.711 to 0.758 V | tt, ss, ff, ss_cap_low |
| Model agreement, sequencer bench and reset test, flow | see limits | not built yet | |

The stretch rows are missed: the trimmed threshold stays within 9 to 11 fC in all but one sample (8.95 fC at ff), and the ENC is above 900 e rms at every corner. Every figure not yet met or not built is listed in `signoff/pending`.

## 3. Use

A transistor-level trim of one channel at typical, which prints the trimmed code and the threshold for detector charge pulses:

    make all && signoff sim signoff/channel.toml channel --corner tt --samples 0

The tests, as CI runs them (build, sequencer test, co-simulation test, measurement tests, then `signoff run` on each configuration in `signoff/`):

    make test

## 4. Tools

The project needs the `signoff` command of this machine, which judges every row of the specification; only a run whose last line is SIGNOFF PASS is signed off. It also needs xschem, ngspice 45 with XSPICE, Icarus Verilog 12 or later, GNU make and the sky130A kit under `PDK_ROOT`. `make` stops with a message when the kit or a tool is missing.
