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
| csa | folded-cascode OTA with a PMOS input pair, Cf of 80 MIM units, weak-inversion reset biased from a replica |
| inj_switch | moves the injection capacitor's plate between inject_high and inject_low on each strobe edge |
| dac | 128-segment res_high_po string with tap 50 on vref, 7-level switch tree; step set by vref over 256 matched segments |
| disc | symmetric OTA, inverters, and a one-shot that re-arms once level has been low for about 20 ns |
| bias | beta multiplier with start-up, vref at the NMOS zero-temperature-coefficient point |
| sequencer | successive-approximation search of the code, 7 votes a bit by strict majority, two-flop synchronisers |

## 3. Pins

The channel's pins are listed in the next table. Digital pins are 1.8 V CMOS.

| Pin | Direction | Level | Function |
|---|---|---|---|
| input | in | about 0.72 V at rest | anode pad; negative charge |
| level | out | CMOS | high while the amplifier output is above the threshold |
| hit | out | CMOS | one pulse of 81 to 145 ns for each rising edge of level |
| code[6:0] | in | CMOS | threshold code, from the sequencer's code output |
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

## 5. Characteristics

<!-- rows -->
<!-- end rows -->

## 6. Trim procedure

A tester trims each channel at the corner at which it is measured, as follows.

1. Measure the capacitance of cinj_ref with a 100 kHz meter. The injection capacitor is one unit of the same MIM array, so its capacitance is a twentieth of the reading.
2. Set inject_low to 0.6 V and inject_high to 0.6 V plus 10 fC over that capacitance, through drivers of 100 ohm or less.
3. Hold rst_n low until the bias has settled (1 us after the supply is up), then pulse start. The sequencer sets the code's bits from bit 6 down. For each bit it injects the test charge seven times, one strobe per 10 us slot, and keeps the bit set if at least four of the seven injections fire. An injection fires when level is already high as the strobe rises, or when a hit arrives within the strobe's high time plus the synchroniser's latency. The search takes 49 slots, about 0.5 ms.
4. When done rises, read result[6:0] and write it to the trim pins. With busy low, the sequencer passes trim[6:0] to the DAC.

The search keeps the largest code whose threshold lies below the test charge, so a trimmed threshold lies up to one code step below 10 fC. Near 10 fC one step is worth 0.9 to 1.1 fC of threshold.

## 7. Trim yield

<!-- yield -->
<!-- end yield -->

## 8. Threshold against temperature and leakage

The DAC's step is a resistor ratio times vref, so it changes by less than 0.5% from -20 to 70 C, and a 27 C trim holds. The drift of the nominal part at tt and of every mismatch sample is given in the next table.

<!-- drift -->
<!-- end drift -->

The reset's rest resistance turns detector leakage into an offset of the baseline, which moves the threshold. The model bench measures the amplifier's rest offset at -2, 1 and 3 nA of leakage and converts it to threshold with the model's charge per millivolt near 10 fC.

<!-- leakage -->
<!-- end leakage -->

## 9. Curves

Each plot is drawn by one script in `plots/` from a run's values and waveforms (`make plots RUN=folder`); the layout figure is drawn by `make layout-png`.

![Threshold against code](plots/threshold_code.png)

![Amplifier output for 10 fC and 2 pC](plots/csa_pulse.png)

![Output noise spectrum](plots/noise_spectrum.png)

![Loop gain at Cdet 0 and 10 pF](plots/loop_gain.png)

![Layout of the amplifier core](csa_layout.png)

## 10. Model

The real-number model `rtl/channel_model.sv` has the channel's digital ports and takes a charge at a time. Its amplifier integrates the input current on Cf while a reset current Isat (1 - exp(-v/(Isat Rrest))) discharges it, and its output follows with one time constant. Its threshold is the DAC's line above the baseline, and its discriminator fires when the pulse exceeds the threshold by an overdrive taken from a table of the discriminator's block runs against that pulse shape. Noise is one Gaussian draw per charge with the ENC at the discriminator's input. The model bench `benches/model.sh` takes every parameter from block runs at the corner that signoff gives, and compares the model's threshold with the whole channel's at codes 56, 72, 88, 104 and 120.

<!-- model -->
<!-- end model -->
