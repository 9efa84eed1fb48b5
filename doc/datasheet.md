# tulip-anode readout channel datasheet

## 1. Description

tulip-anode is one charge-sensitive readout channel for an anode pad of a microchannel-plate particle analyser, built as a SKY130 hard macro at 1.8 V and meant to be tiled sixteen times. Negative charge from the pad is integrated by a charge-sensitive amplifier, compared with a threshold set by a 7-bit DAC, and reported as a level while the pulse is above threshold and as one hit pulse for each crossing. The threshold is 10 fC after production trim. An on-chip sequencer finds the trim code with a 10 fC test charge from the channel's own injector, and the tester writes that code to seven trim pins.

The amplifier core is drawn in Magic and every channel figure below comes from its extraction, with the other blocks as schematics that carry estimated wire loads. Figures marked model come from the real-number model of the channel, whose parameters are taken from block simulations at the same corner.

## 2. Block diagram

```
 anode pad --+-- csa ----------- out --+-- disc -- level, hit --+-- to the readout
  (5 pF)     |   Cf 3.9 pF,             |   OTA, inverters,      |
             |   continuous reset       |   one-shot             +-- sequencer --+
             |                         vth                                        |
   Cinj <-- inj_switch <-- strobe <---- dac <-- code[6:0] <-- code mux <----------+
                                         ^                       ^
 bias: beta multiplier, vref ------------+                trim[6:0] from the tester
 cinj_ref: 20 units of the Cinj MIM, read by the tester's meter
```

| Block | Function |
|---|---|
| csa | folded-cascode OTA with a PMOS input pair and degenerated folding sinks, Cf of 80 MIM units, weak-inversion reset three replicas wide on a 0.9 uA replica |
| inj_switch | moves the injection capacitor's plate between inject_high and inject_low on each strobe edge |
| dac | 128-segment res_high_po string with tap 50 on vref, 7-level switch tree; step set by vref over 256 matched segments; the half input lowers it by half a step |
| disc | symmetric OTA, inverters, and a one-shot that re-arms once level has been low for about 20 ns |
| bias | beta multiplier with start-up; vref fed from a vref-over-R generator through degenerated slices with a filtered gate, so that it barely follows the supply |
| sequencer | waits for a settled channel, then a successive-approximation search of the code half a step low, 7 votes a bit by strict majority, two-flop synchronisers |

## 3. Pins

The channel's pins are listed in the next table. Digital pins are 1.8 V CMOS.

| Pin | Direction | Level | Function |
|---|---|---|---|
| input | in | vref, 0.70 to 0.77 V over the corners (rows vref_low and vref_high, run of commit 2855d57) | anode pad; negative charge |
| level | out | CMOS | high while the amplifier output is above the threshold |
| hit | out | CMOS | one pulse for each rising edge of level, 78 to 110 ns wide over the four corners (row hit_width) and 105 ns at the crossing of ff with high passives (`doc/crossings.md`) |
| code[6:0] | in | CMOS | threshold code, from the sequencer's code output |
| half | in | CMOS | high: the DAC sits half a step lower; from the sequencer's half output, low when trimmed |
| strobe | in | CMOS | injection strobe; the rising edge injects the test charge |
| inject_high, inject_low | in | 0.6 V and 0.6 V plus the test step | injector levels from the tester |
| vdd, vss | supply | 1.71 to 1.89 V | supply and ground |

The sequencer's pins are listed in the next table. It runs from a 20 MHz clock.

| Pin | Direction | Function |
|---|---|---|
| clk | in | 20 MHz clock |
| rst_n | in | asynchronous reset, active low |
| start | in | a rising edge starts a search |
| level, hit | in | from the channel, through two-flop synchronisers |
| trim[6:0] | in | the trim pins, written by the tester |
| code[6:0] | out | the trial code while busy, else trim |
| strobe | out | 1 us high each 10 us slot while busy |
| half | out | high while busy: the DAC half a step lower during the search |
| busy, done | out | search running; search finished |
| result[6:0] | out | the code found, held until the next search or reset |

## 4. Operating conditions

The channel is specified over the conditions in the next table, and every figure is simulated at the four corners named there.

| Parameter | Value |
|---|---|
| Supply | 1.71 to 1.89 V |
| Temperature | -20 to 70 C |
| Detector | 5 pF, 1 nA leakage, charge as a 5 ns current pulse |
| Corners | tt (1.80 V, 27 C); ss (1.71 V, -20 C, resistors and MIM high); ff (1.89 V, 70 C, resistors and MIM low); ss_cap_low (1.71 V, -20 C, resistors and MIM low) |
| Mismatch | 8 fixed-seed samples at tt, ss and ff |
| Supply ramp before a trim | from zero to the supply in 10 us, the ramp of the start-up bench and of row trim_from_ramp; slower ramps in section 6 |

## 5. Characteristics

The rows below come from the whole signoff runs of signoff/channel.toml and signoff/csa.toml in `make test` on a clean clone of commit 2855d57, with an empty HOME (doc/simulation-time.md). Every row is met, and the one goal missed, two 200 fC pulses resolved at 250 ns at tt, ss and ff, is listed in `signoff/pending`. The channel's transients take steps of about 1 ns through the amplifier's rise after each detector pulse and each injection, held there by a time-step guard, so that thresholds lie within 0.05% of runs with 0.25 ns steps (`doc/failures.md`, entry 46). "schematic, CSA extracted" means the amplifier core from its extracted layout and the other blocks as schematics with estimated wire loads. The two rows of integral error of charge gain take the largest distance of the peaks for nine charges from 10 fC to 2 pC from the least-squares line through those peaks, as a percentage of that line's value at 2 pC (linearity bench).

<!-- rows -->

The next table is generated by `make datasheet-table` from the whole signoff runs of signoff/channel.toml and signoff/csa.toml.

| Row | Limit | tt | ss | ff | ss_cap_low | Mismatch samples | Unit | From | Status |
|---|---|---|---|---|---|---|---|---|---|
| threshold for bench charge pulses after a transistor-level trim, typical corner alone | 8 to 12 | 9.606 |  |  |  |  | fC | schematic, CSA extracted | met on the schematic |
| threshold for bench charge pulses after a transistor-level trim, at every corner | 8 to 12 | 9.606 | 9.944 | 9.794 | 10.39 |  | fC | schematic, CSA extracted | met on the schematic |
| threshold after trim at the corner being measured, every mismatch sample | 8 to 12 |  |  |  |  | 9.569 to 10.58 | fC | schematic, CSA extracted | met on the schematic |
| stretch: threshold after trim within 1 fC, every mismatch sample | 9 to 11 |  |  |  |  | 9.569 to 10.58 | fC | schematic, CSA extracted | met on the schematic (stretch) |
| integral error of charge gain from 10 fC to 2 pC, on transistors | at most 2 |  | 1.26 |  |  |  | % of 2 pC output | schematic, CSA extracted | met on the schematic |
| estimate from .noise, 1 kHz to 1 MHz, 5 pF detector | at most 1500 | 719 | 806 | 666.5 | 582 |  | e rms | schematic, CSA extracted | met on the schematic |
| stretch: estimate from .noise, 1 kHz to 1 MHz, 5 pF detector | at most 900 | 719 | 806 | 666.5 | 582 |  | e rms | schematic, CSA extracted | met on the schematic (stretch) |
| distance of the output from baseline 50 us after a 2 pC hit, as equivalent charge | at most 5 | 0 | 0.0006958 | 0.001099 | 0.0005628 |  | fC | schematic, CSA extracted | met on the schematic |
| a 20 fC hit after the 2 pC hit gives a new discriminator edge (1 = yes) | at least 1 | 1 | 1 | 1 | 1 |  |  | schematic, CSA extracted | met on the schematic |
| amplifier loop phase margin over detector capacitance | at least 55 | 61.03 to 81.21 | 66.87 to 82.7 | 58.94 to 81.36 | 64.68 to 80.96 |  | deg | schematic, CSA extracted | met on the schematic |
| after a 10 us supply ramp from zero the bias starts and a 20 fC hit fires (1 = yes) | at least 1 | 1 | 1 | 1 | 1 |  |  | schematic, CSA extracted | met on the schematic |
| supply power at rest, taken from a transient | at most 360 | 342.9 |  |  |  |  | uW | schematic, CSA extracted | met on the schematic |
| largest threshold difference between the model and the transistors over the sampled DAC codes | at most 1 | 0.3208 |  |  |  |  | fC | model against transistors | met on the schematic |
| failed checks of the self-checking sequencer bench around the model | at most 0 | 0 |  |  |  |  |  | logic in Icarus, with the model | met |
| outputs left unknown after reset in Icarus | at most 0 | 0 |  |  |  |  |  | logic in Icarus, with the model | met |
| violations after detailed routing in the stock OpenROAD flow | at most 0 | 0 |  |  |  |  |  | stock flow, routed | met |
| worst setup slack at the slow and fast corners with a 5% derate | at least 0 | 4.389 |  |  |  |  | ns | stock flow, routed | met |
| worst hold slack at the slow and fast corners with a 5% derate | at least 0 | 0.1424 |  |  |  |  | ns | stock flow, routed | met |
| integral error of charge gain from 10 fC to 2 pC with the MIM capacitors low | at most 2 |  |  |  | 1.167 |  | % of 2 pC output | schematic, CSA extracted | met on the schematic |
| rising edges of hit with no charge, whole channel | 0 to 0 | 0 | 0 | 0 | 0 |  |  | schematic, CSA extracted | met on the schematic |
| rising edges of hit for one 12 fC detector pulse, whole channel | 1 to 1 | 1 | 1 | 1 | 1 |  |  | schematic, CSA extracted | met on the schematic |
| rising edges of hit for one 20 fC detector pulse, whole channel | 1 to 1 | 1 | 1 | 1 | 1 |  |  | schematic, CSA extracted | met on the schematic |
| rising edges of hit for one 100 fC detector pulse, whole channel | 1 to 1 | 1 | 1 | 1 | 1 |  |  | schematic, CSA extracted | met on the schematic |
| rising edges of hit for one 200 fC detector pulse, whole channel | 1 to 1 | 1 | 1 | 1 | 1 |  |  | schematic, CSA extracted | met on the schematic |
| rising edges of hit for one 500 fC detector pulse, whole channel | 1 to 1 | 1 | 1 | 1 | 1 |  |  | schematic, CSA extracted | met on the schematic |
| rising edges of hit for one 2 pC detector pulse, whole channel | 1 to 1 | 1 | 1 | 1 | 1 |  |  | schematic, CSA extracted | met on the schematic |
| pair runs that gave no hit or more than two | at most 0 | 0 | 0 | 0 | 0 |  |  | schematic, CSA extracted | met on the schematic |
| hit-count measures that failed or windows too short for their pulse | at most 0 | 0 | 0 | 0 | 0 |  |  | schematic, CSA extracted | met on the schematic |
| shortest spacing of two 20 fC pulses that gives two hits, threshold near 9 fC, bisection | at most 500 | 151.2 | 181.6 | 120.9 | 120.9 |  | ns | schematic, CSA extracted | met on the schematic |
| shortest spacing of two 200 fC pulses that gives two hits, threshold near 9 fC, bisection | at most 500 | 333.1 | 424.1 | 272.5 | 242.2 |  | ns | schematic, CSA extracted | met on the schematic |
| shortest spacing of two 2 pC pulses that gives two hits, reported | reported | 724.7 | 879.1 | 647.5 | 647.5 |  | ns | schematic, CSA extracted | measured on the schematic (stretch) |
| hits for one CSA-like pulse in the discriminator bench | 1 to 1 | 1 | 1 | 1 | 1 |  |  | schematic, CSA extracted | met on the schematic |
| hit edges less level edges over the whole discriminator run | 0 to 0 | 0 | 0 | 0 | 0 |  |  | schematic, CSA extracted | met on the schematic |
| two level edges 250 ns apart give two hits | 2 to 2 | 2 | 2 | 2 | 2 |  |  | schematic, CSA extracted | met on the schematic |
| hits whose reset did not reach four fifths of the supply | at most 0 | 0 | 0 | 0 | 0 |  |  | schematic, CSA extracted | met on the schematic |
| discriminator measures that failed | at most 0 | 0 | 0 | 0 | 0 |  |  | schematic, CSA extracted | met on the schematic |
| hit width, which the 20 MHz sequencer must sample | at least 60 | 91.17 | 109.6 | 77.68 | 81.5 |  | ns | schematic, CSA extracted | met on the schematic |
| re-arm time after level falls or the hit ends, under a tenth of the code-to-strobe time | at most 300 | 18.06 | 21.38 | 14.72 | 14.76 |  | ns | schematic, CSA extracted | met on the schematic (stretch) |
| lowest voltage on the one-shot's nets | at least -0.2 | -0.0906 | -0.1019 | -0.0755 | -0.1237 |  | V | schematic, CSA extracted | met on the schematic (stretch) |
| hits for supply steps of +50 and -50 mV with 1 ns edges, no charge, threshold where a trim sets it | 0 to 0 | 0 | 0 | 0 | 0 |  |  | schematic, CSA extracted | met on the schematic |
| supply-step measures that failed | at most 0 | 0 | 0 | 0 | 0 |  |  | schematic, CSA extracted | met on the schematic |
| smallest supply step of either sign that fires, up to 400 mV | reported | 246.9 | 203.1 | 181.2 | 268.8 |  | mV | schematic, CSA extracted | measured on the schematic (stretch) |
| threshold at code 64 before trim, signed, from the step near threshold | reported |  |  |  |  | 5.203 to 36.63 | fC | schematic, CSA extracted | measured on the schematic (stretch) |
| threshold at code 64 before trim of the nominal part, signed | reported | 22.66 | 26.17 | 17.87 | 24.09 |  | fC | schematic, CSA extracted | measured on the schematic (stretch) |
| trimmed code's distance from code 0, every mismatch sample | reported |  |  |  |  | 42 to 69 |  | schematic, CSA extracted | measured on the schematic (stretch) |
| trimmed code's distance from code 127, every mismatch sample | reported |  |  |  |  | 58 to 85 |  | schematic, CSA extracted | measured on the schematic (stretch) |
| threshold step between the trimmed code and its neighbour | reported | 1.072 | 1.128 | 0.9969 | 1.016 |  | fC | schematic, CSA extracted | measured on the schematic (stretch) |
| DAC step, endpoint fit over codes 0 to 127, every mismatch sample | reported |  |  |  |  | 181.7 to 191.1 | uV | schematic, CSA extracted | measured on the schematic (stretch) |
| injected charge less 10 fC, signed, every mismatch sample | reported |  |  |  |  | 0.03664 to 0.06926 | fC | schematic, CSA extracted | measured on the schematic (stretch) |
| DC change of vref per volt of supply, bias cell alone | reported | 2.098 | 2.048 | 2.553 |  |  | mV/V | schematic, CSA extracted | measured on the schematic (stretch) |
| noise of vref from 1 kHz to 1 MHz, bias cell alone | reported | 7.725 | 6.811 | 8.515 |  |  | uV | schematic, CSA extracted | measured on the schematic (stretch) |
| largest change of the reset bias current at -20 C and 70 C from 27 C | reported | 0.2127 | 0.2621 | 0.5201 |  |  | % | schematic, CSA extracted | measured on the schematic (stretch) |
| largest change of the DAC step at -20 C and 70 C from 27 C, same part | at most 2 | 0.2172 | 0.3938 | 0.02649 |  |  | % | schematic, CSA extracted | met on the schematic |
| smallest DAC step over codes 32 to 127, every mismatch sample | at least 1 |  |  |  |  | 172.8 to 184.5 | uV | schematic, CSA extracted | met on the schematic |
| smallest shift of any tap with half high, over the step | at least 0.4 | 0.4996 | 0.4996 | 0.4996 | 0.4996 |  |  | schematic, CSA extracted | met on the schematic |
| largest shift of any tap with half high, over the step | at most 0.6 | 0.5004 | 0.5003 | 0.5005 | 0.5004 |  |  | schematic, CSA extracted | met on the schematic |
| smallest shift of any tap with half high, over the step, every mismatch sample | at least 0.4 |  |  |  |  | 0.4882 to 0.5044 |  | schematic, CSA extracted | met on the schematic |
| largest shift of any tap with half high, over the step, every mismatch sample | at most 0.6 |  |  |  |  | 0.4935 to 0.5187 |  | schematic, CSA extracted | met on the schematic |
| largest difference between the tree's output and its selected tap | at most 1 | 0.001327 | 0.001059 | 0.06435 | 0.001096 |  | uV | schematic, CSA extracted | met on the schematic |
| overshoot of the string-current loop after a 50 nA step into its reference node | at most 10 | 0 | 0.144 | 0 | 0 |  | % | schematic, CSA extracted | met on the schematic |
| threshold at -20 C with the code of a 27 C trim, nominal part | 8 to 12 | 10.47 |  |  |  |  | fC | schematic, CSA extracted | met on the schematic |
| threshold at 70 C with the code of a 27 C trim, nominal part | 8 to 12 | 8.156 |  |  |  |  | fC | schematic, CSA extracted | met on the schematic |
| estimate from .noise of out - vth, the discriminator's input, 1 kHz to 1 MHz | reported | 1056 | 1378 | 964.9 | 1250 |  | e rms | schematic, CSA extracted | measured on the schematic (stretch) |
| charge gain, best-fit line through the peaks from 10 fC to 2 pC | reported | 0.2098 |  |  |  |  | mV/fC | schematic, CSA extracted | measured on the schematic (stretch) |
| virtual channels within 10 +/- 2 fC after a trim with 7 votes, model, 200 channels | at least 100 | 100 |  |  |  |  | % | model against transistors | met on the schematic |
| spread of the trimmed thresholds of the virtual channels, model | reported | 0.3328 |  |  |  |  | fC | model against transistors | measured on the schematic (stretch) |
| wrong bit decisions of 64 channels within one noise sigma of 10 fC, seven votes a trial code, model | reported | 11 |  |  |  |  | bits | model against transistors | measured on the schematic (stretch) |
| spread of the trimmed thresholds of those 64 channels, seven votes a trial code, model | reported | 0.4743 |  |  |  |  | fC | model against transistors | measured on the schematic (stretch) |
| wrong bit decisions of 64 channels within one noise sigma of 10 fC, one vote a trial code, model | reported | 22 |  |  |  |  | bits | model against transistors | measured on the schematic (stretch) |
| spread of the trimmed thresholds of those 64 channels, one vote a trial code, model | reported | 0.518 |  |  |  |  | fC | model against transistors | measured on the schematic (stretch) |
| threshold after a co-simulated trim that starts 1 us after a 10 us supply ramp from zero | 8 to 12 | 9.609 | 9.922 |  |  |  | fC | schematic, CSA extracted | met on the schematic |
| time from the start of the 10 us supply ramp until level stays low, at the code that a trim would set | reported | 19.07 | 25.13 | 14.71 | 21.09 |  | us | schematic, CSA extracted | measured on the schematic (stretch) |
| change of the threshold at the trimmed code per nA of detector leakage, from -1, 1 and 3 nA | -0.25 to 0.25 | -0.1074 | -0.1172 |  |  |  | fC/nA | schematic, CSA extracted | met on the schematic |
| reset replica gate at rest | at least 0.15 | 0.3349 | 0.185 | 0.4782 | 0.1984 |  | V | schematic, CSA extracted | met on the schematic (stretch) |
| least drain-source voltage of the folding sinks at rest | at least 0.12 | 0.3156 | 0.2474 | 0.3816 | 0.3096 |  | V | schematic, CSA extracted | met on the schematic (stretch) |
| least source-drain voltage of the amplifier and discriminator tails at rest | at least 0.12 | 0.5706 | 0.3171 | 0.8014 | 0.2694 |  | V | schematic, CSA extracted | met on the schematic (stretch) |
| distance of the amplifier output from vref at rest | at most 2 | 1.242 | 1.588 | 0.6012 | 1.753 |  | mV | schematic, CSA extracted | met on the schematic (stretch) |
| reset discharge current during a 2 pC hit against the replica current | at most 25 | 3.063 | 10.18 | 2.744 | 9.744 |  | % | schematic, CSA extracted | met on the schematic (stretch) |
| vref after start-up, lower edge of its window | at least 0.65 | 0.7184 | 0.7411 | 0.7048 | 0.7711 |  | V | schematic, CSA extracted | met on the schematic (stretch) |
| vref after start-up, upper edge of its window | at most 0.8 | 0.7184 | 0.7411 | 0.7048 | 0.7711 |  | V | schematic, CSA extracted | met on the schematic (stretch) |
| largest distance of the baseline from rest at the injection instants | at most 20 | 5.7 | 4.5 | 9.4 | 3.2 |  | uV | schematic, CSA extracted | met on the schematic (stretch) |
| injected charge less 10 fC, with the step set from the capacitor reference | at most 0.5 | 0.04991 | 0.02512 | 0.05521 | 0.06742 |  | fC | schematic, CSA extracted | met on the schematic (stretch) |
| highest voltage on the monostable's timing node and inner gates | at most 2.09 | 1.88 | 1.802 | 1.958 | 1.802 |  | V | schematic, CSA extracted | met on the schematic (stretch) |
| loop phase margin of the amplifier alone with no detector capacitance, feedback closed | at least 55 | 62.64 | 64.52 | 63.32 |  |  | deg | extracted layout | met |

<!-- end rows -->

## 6. Trim procedure

A tester trims each channel at the corner at which it is measured, as follows.

1. Measure the capacitance of cinj_ref with a 100 kHz meter. The injection capacitor is one unit of the same MIM array, so its capacitance is a twentieth of the reading.
2. Set inject_low to 0.6 V and inject_high to 0.6 V plus 10 fC over that capacitance, through drivers of 100 ohm or less.
3. Ramp the supply up in 10 us (the ramp of the start-up bench and of row trim_from_ramp), hold rst_n low until 1 us after the supply is up, then pulse start. After a slower ramp (1 ms) the bias is still settling, and a trim started 1 us after the supply is up fails: once the bias has settled, its threshold lies outside 10 +/- 2 fC (co-simulated trim of the whole channel with the extracted amplifier, at tt and at 1.71 V, -20 C with slow NMOS and fast PMOS; no bench in CI runs a 1 ms ramp). On such a ramp the gate of the vref feed leaves its start-up short before the supply is up, and its long-channel filter relaxes over milliseconds, so the search runs on a DAC step that is still too small. The sequencer first waits for a settled channel: level low for a whole slot (10 us) at its first trial code, or 1000 cycles (50 us) at most, twice the longest time after the supply ramp until level stays low that the start-up bench reads (25.1 us at ss; section 11). It then sets the code's bits from bit 6 down. While busy, its half output holds the DAC half a step lower (0.4996 to 0.5005 of a step, rows dac_half_low and dac_half_high). For each bit it injects the test charge seven times, one strobe per 10 us slot, and keeps the bit set if at least four of the seven injections fire. An injection fires when level is already high as the strobe rises, or when a hit arrives within the strobe's high time plus the synchroniser's latency. The search takes 49 slots, about 0.5 ms, after the wait.
4. When done rises, read result[6:0] and write it to the trim pins. With busy low, the sequencer passes trim[6:0] to the DAC, and half is low.

Because the search runs half a step low, it keeps the largest code whose threshold half a step lower lies below the test charge, so the trimmed threshold lies within about half a step of 10 fC. Near 10 fC one step is worth 1.00 to 1.13 fC of threshold at the four corners (row step_near_threshold), and the 24 mismatch samples trim to 9.57 to 10.58 fC (stretch row trim_mismatch_stretch, 9 to 11 fC; channel bench in the whole signoff run of commit 2855d57). The trimmed codes lie 42 codes or more above code 0 and 58 or more below code 127.

A co-simulated search that starts 1 us after a 10 us supply ramp from zero waits for the channel and trims to 9.61 fC at tt and 9.92 fC at ss, the same codes as from an operating point (row trim_from_ramp).

## 7. Trim yield

The trim yield is predicted on the model (`make trim-yield` on commit af1a154, recorded in `doc/trim_yield.md`). Each of 1000 virtual channels draws a threshold offset, a DAC step and an injector error with the spreads of the mismatch run at tt (7.68 fC, 1.63% and 0.53%, from the whole signoff run in the clean-clone run of commit e81c6b3, `benches/model_mismatch.par`), and is trimmed by its own sequencer with seven votes and the model's noise. The results are given in the next table.

| Figure | Value |
|---|---|
| Channels within 10 +/- 2 fC after trim | 1000 of 1000 (100%) |
| Trim codes used | 30 to 76 |
| Trimmed thresholds | 9.24 to 10.72 fC, mean 10.03 fC, sigma 0.33 fC |
| Channels outside 10 +/- 1 fC (stretch) | 0 of 1000 |

CI runs the same bench on 200 channels in the model bench, held at 100% by the row trim_yield, and the vote bench on 64 channels placed within one noise sigma of 10 fC (design review R29): with seven votes 11 bit decisions of 448 go wrong and the trimmed thresholds spread by 0.47 fC, with one vote 22 and 0.52 fC (stretch rows vote7_wrong_bits, vote7_spread, vote1_wrong_bits and vote1_spread, model bench of commit 2855d57). The trimmed thresholds of the mismatch samples on transistors, through the co-simulated search, lie within 9.57 to 10.58 fC (section 5).

## 8. Threshold against temperature and leakage

The DAC's step is a resistor ratio times vref, so it changes by 0.39% at most from -20 to 70 C against 27 C (row dac_step_drift, DAC bench at tt, ss and ff), and a 27 C trim holds. The amplifier's rest offset, which the DAC's tap on vref does not follow, drifts by about 0.3 mV from -20 to 70 C since its top mirror was given 0.3 V of drain headroom (`doc/failures.md`, entry 39). The next table gives the threshold of the nominal part's 27 C trim at the ends of the temperature range, from the channel bench on transistors in the whole signoff run of commit 2855d57.

| Part | Trimmed code | 27 C (fC) | -20 C (fC) | 70 C (fC) |
|---|---|---|---|---|
| nominal, tt | 52 | 9.61 | 10.47 | 8.16 |

The largest drift from the 27 C trim is -1.45 fC, at 70 C. The trimmed code puts this part's 27 C threshold 0.39 fC below 10 fC, so at 70 C it reads 8.16 fC, 0.16 fC inside the 10 +/- 2 fC that the trim must hold (row trim_hot): the threshold falls by about 0.034 fC per kelvin, and a part trimmed at the low end of its half step has little left at 70 C. The mismatch samples' drift record (`make trim-record` on commit a004d1d, `doc/trim_record.md`, extracted amplifier) reads the eight samples at tt at 8.97 to 11.53 fC at -20 C and 7.84 to 9.91 fC at 70 C after their 27 C trims: one sample, tt_sample_3, leaves the window at 70 C by 0.16 fC. The threshold falls at 70 C as the amplifier's baseline rises toward vth, by up to 0.33 mV, since the output cascode loses headroom there (`doc/failures.md`, entries 39 and 47). A trim at the temperature of use does not drift: the trims at the ff corner, at 70 C, read 9.79 fC on the nominal part and 9.68 to 10.24 fC on its eight mismatch samples (section 5). The miss is listed in `signoff/pending`.

The reset's rest resistance turns detector leakage into an offset of the baseline, which moves the threshold. The channel bench bisects the threshold of the trimmed nominal part at -1, 1 and 3 nA of detector leakage: it moves by -0.107 fC per nA at tt and -0.117 fC per nA at ss (row leakage_sensitivity, at most 0.25 fC per nA in magnitude; same run). The trim removes the leakage that the part has when it is trimmed; a change of leakage after trim moves the threshold by that amount, so the 2 fC window allows about 17 nA of change at ss, and the 1 fC of the stretch about 8 nA.

## 9. Count rate

Two equal detector pulses give two hits when the first has left the discriminator and its one-shot has re-armed. The next table gives the shortest spacing that gives two hits, from the hit-count bench on the extracted amplifier with the threshold where a trim sets it (about 8.5 fC of peak above the baseline), by bisection to a thirty-second of the first bracket, in the whole signoff run of commit 2855d57. Every single pulse of 12, 20, 100, 200, 500 fC and 2 pC gives exactly one hit at every corner, and no charge gives none (rows hits_*).

| Pair | Limit | Goal | tt | ss | ff | ss_cap_low |
|---|---|---|---|---|---|---|
| 20 fC | 500 ns | 250 ns | 151 | 182 | 121 | 121 |
| 200 fC | 500 ns | 250 ns | 333 | 424 | 273 | 242 |
| 2 pC | | | 725 | 879 | 648 | 648 |

At 10^6 counts a second a paralyzable dead time T records exp(-10^6 T) of the counts: 72% (exp(-0.33)) for 200 fC pulses at tt. The analysis of the reset that sets these spacings, and its predicted figures, are in `doc/count_rate.md`.

## 10. Supply steps

vref is made from a vref-over-R generator through degenerated slices with a filtered gate, so it follows the supply by 2.0 to 2.6 mV per volt (bias bench, tt, ss and ff). The figures of this section hold with the code, half and strobe pins held at their levels: the supply bench drives them from fixed sources at 0 V or the nominal supply through the drivers' 1 kOhm, so they do not follow the step. With no charge, the threshold where a trim sets it and those pins held, steps of the supply of +/-20, +/-50 and +/-100 mV with 1 ns edges give no hit at any corner (row supply_step_hits for +/-50 mV; supply bench). The smallest step that fires is 181 mV at ff, 203 mV at ss, 247 mV at tt and 269 mV at ss_cap_low for rising steps; falling steps fire only at -291 mV at tt, and not at -400 mV at the other corners (goal at least 100 mV). With those pins driven from the stepped supply, a -100 mV step fires at ss (code 50, the pins driven by buffer cells of the kit's standard-cell library on the stepped supply, whole channel with the extracted amplifier; no bench in CI drives the pins this way).

## 11. Start-up

After a 10 us supply ramp from zero the bias starts, and level stays low from 14.7 (ff), 19.1 (tt), 21.1 (ss_cap_low) and 25.1 (ss) us after the start of the ramp (row startup_settle, start-up bench at the code that a trim sets); a 20 fC pulse at 60 us fires at every corner (row startup). The sequencer waits for a settled channel before its first vote (section 6).

## 12. Curves

Each plot is drawn by one script in `plots/` from a run's values and waveforms (`make plots RUN=folder`), here from the whole signoff run of commit 2855d57; the layout figure is drawn by `make layout-png`.

![Threshold against code](plots/threshold_code.png)

![Amplifier output for 10 fC and 2 pC](plots/csa_pulse.png)

![Output noise spectrum](plots/noise_spectrum.png)

![Loop gain at Cdet 0 and 10 pF](plots/loop_gain.png)

![Layout of the amplifier core](csa_layout.png)

## 13. Model

The real-number model `rtl/channel_model.sv` has the channel's digital ports and takes a charge at a time. Its amplifier integrates the input current on Cf while a reset current Isat (1 - exp(-v/(Isat Rrest))) discharges it, and its output follows with one time constant. Its threshold is the DAC's line above the baseline, lowered by half a step while half is high, and its discriminator fires when the pulse reaches the threshold plus an overdrive taken from a table of the discriminator's block runs against that pulse shape; the overdrive is negative, since this discriminator trips below its threshold. It releases at the lower of the threshold and that trip point. Noise is one Gaussian draw per charge with the ENC at the discriminator's input. The model bench `benches/model.sh` takes every parameter from block runs at the corner that signoff gives, and compares the model's threshold with the whole channel's at codes 56, 72, 88, 104 and 120.

The parameters at tt, from the model bench in the whole signoff run of commit 2855d57, are given in the next table. They are committed as `tests/cases/channel_model_tt.par` for the sequencer's bench, from the run of commit e81c6b3, before the time-step guards of `doc/failures.md` (entry 46): its Rrest read 7.55 kOhm and its time constant 7.9 ns, and the other parameters are the same.

| Parameter | Value | Block run |
|---|---|---|
| Cf, fitted to the peaks (1 MHz transimpedance: 5.74 pF) | 4.54 pF | amplifier |
| Rrest, same fit | 8.0 kOhm | amplifier |
| Isat, Cf times the fall after 2 pC | 2.66 uA | amplifier |
| output time constant, same fit | 8.4 ns | amplifier |
| rest offset above vref, 1 nA leakage | -1.24 mV | amplifier |
| DAC output at code 64 above vref | 2.59 mV | DAC, loaded by the discriminator |
| DAC step, least-squares line over codes 48 to 127 | 0.185 mV | DAC |
| overdrive at 0.87, 3.28, 5.69, 8.47, 10.7, 13.1 and 15.5 mV of threshold | -0.01, -0.10, -0.25, -0.41, -0.61, -0.78 and -0.95 mV | discriminator driven by the DAC and the amplifier's pulse shape |
| level delay, release delay, hit delay, hit width, re-arm | 24.8, 33.2, 0.9, 91.1 and 17.8 ns | discriminator |
| ENC at out - vth, estimate from .noise | 1056 e rms | whole channel, noise deck |

The reset's gate capacitance adds to the feedback capacitance for small signals (5.74 pF at 1 MHz) and falls away once a hit saturates the reset, so the amplifier's gain rises from 0.1645 mV/fC at 10 fC to 0.209 mV/fC at 2 pC. Cf, Rrest and the time constant are therefore fitted together to the amplifier's peaks for 10, 50 and 200 fC and 2 pC, with Isat from the fall after 2 pC at each trial Cf; the fit's residual is 0.15% rms.

The next table compares the model's threshold with the whole channel's on transistors at the compared codes (same run).

| Code | Transistors (fC) | Model (fC) | Difference (fC) |
|---|---|---|---|
| 56 | 13.91 | 13.86 | -0.06 |
| 72 | 30.74 | 30.64 | -0.11 |
| 88 | 47.19 | 47.09 | -0.09 |
| 104 | 63.20 | 62.88 | -0.32 |
| 120 | 78.90 | 78.70 | -0.21 |

The largest difference is 0.32 fC, at code 104 (row model_agreement, at most 1 fC).

The model does not carry the amplifier's negative feedthrough at the start of a pulse, which never crosses the threshold.
