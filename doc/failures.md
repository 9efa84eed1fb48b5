# Design failures

Each entry gives what failed, its cause and the fix. Figures are from schematic runs at the corner named.

## 1. Reset recovery too slow at ss

A 2 pC hit left 27 fC on the output 50 us later at ss (1.71 V, -20 C, res high, cap high), in a block run of the amplifier and bias. The reset devices had L = 0.5 um and 150 nA: drain-induced barrier lowering made the discharge current fall as the output came down, and the slow corner's bias is 14% lower. Mrst and Mrep now have L = 1 um and carry 300 nA, and the recovery bench reads no residual at tt, ss and ff.

## 2. vref carried the beta multiplier's noise

The first vref was a PMOS mirror of the beta multiplier feeding an NMOS diode. The core's noise reached the amplifier's non-inverting input with the noise gain of 1 + C_in/Cf, and the ENC estimate was 3600 e at tt. vref is now a resistor-fed NMOS diode at its zero-temperature-coefficient current density, 20 uA in 400 um2, which brought the estimate to 1170 e.

## 3. Folding sinks as noisy as the input pair

With 45 uA sinks at Vdsat 0.19 V the sinks' transconductance matched the input pair's, and the amplifier alone estimated 1215 e. The sinks now run at Vdsat 0.33 V in 160 um2, the input pair has W = 200 um, and the amplifier alone estimates about 850 e.

## 4. Top mirror pushed a cascode into triode

The self-biased top mirror of plain pfet_01v8 (threshold near 1.1 V at L = 2 um) put its diode-side node at 0.40 V, which left the left NMOS cascode with 16 mV across it. The top mirror is now lvt, and the node sits near 1.05 V.

## 5. Start-up device on a broken model bin

A start-up pull-up of pfet_01v8 W = 0.42 um, L = 20 um stopped ngspice at ss with "Pclm is not positive", a fault of that model bin. It is now W = 0.5 um, L = 8 um with its gate on vref, which also turns it off once vref is up.

## 6. Plain NMOS switches in the DAC tree

At ss, 1.71 V, -20 C with vref at 0.80 V the plain NMOS switch path reached 1.2 MOhm because of body effect. The tree uses nfet_01v8_lvt switches, 223 kOhm worst case. Code inverters at L = 0.15 um leaked 0.1 uA at ff, 70 C, and now have L = 0.5 um.

## 7. Comparisons in ngspice control lines

`let x = a > b` in a .control block is an output redirection in ngspice: it writes a file named after the right-hand side and leaves x undefined or wrong. Benches use `gt` and `lt`.

## 8. Control lines of an included file

Plain ngspice ran the .control lines of an included file after those of the deck that included it. The return-ratio commands are pasted into the test deck by make, and the loop bench includes them inside its own .control block.

## 9. One analysis per co-simulation

The co-simulated sequencer on Icarus serves one analysis per ngspice process ("This VVP simulation has already run and can not be reused"), so a trim deck with an ac run, an operating point and several transients lost its sequencer after the first analysis. The channel bench is a chain of ngspice runs of one identical circuit, each with one analysis, and it checks that every run drew the same part.

## 10. Co-simulation path in a plain run

ngspice does not expand $ROOT inside the d_cosim model string, and it lowers that string's case; a missing .vvp is only a warning and the run exits 0. The bench links the compiled sequencer into its run folder, and the search run fails when the search does not finish.

## 11. Icarus $isunknown on a concatenation

Icarus 13 returned 1 from `$isunknown` on a concatenation of known values, so the sequencer test reported false unknown outputs. The test uses `(^{...}) === 1'bx`.

## 12. Discriminator pair offset

A 40 um2 lvt input pair gave 2.4 mV of offset sigma in the discriminator bench, from the kit's lvt mismatch coefficient, and a plain-PMOS output mirror added 1 to 1.5 mV of systematic offset because its diode sat 0.4 V below the NMOS diode. The pair is 160 um2 per device and the output mirror lvt, which gave 1.35 mV sigma over 30 samples at tt.

## 13. Monostable lost hits

The first monostable, a flip-flop clocked by level and cleared through a latch from the RC node, fired once and then never again in the recovery and start-up benches at ss. Four causes were found. The operating point stopped the latch and its RC loop at mid-supply, where a noiseless transient stays. An edge detector of one gate delay gave a set pulse shorter than a time step. A new net took the name of the first inverter's output. And where a latch's set, flip and disarm all fell within one time step, the solver could land in the other stable state and skip the pulse (one leakage sign at ss_cap_low). The monostable is now a NOR latch set by level while an armed latch allows it, reset by a buffer on the timing node; the disarm and the discharge each wait about 7 ns behind a resistor and a small MIM capacitor, so that set and reset last several time steps. Every net has its own name, and the benches start the latch at rest with an initial condition.

## 14. Lost hits with long time steps

With the trapezoidal rule and steps of 10 to 50 ns, ngspice passed the monostable through a change in one step and lost hits, which trimmed one ss sample to 6.75 fC. The channel, recovery and start-up benches use gear integration, and hold their steps to 5 ns where a hit is judged.

## 15. Threshold at code 64 below the baseline

When a sample's threshold at code 64 lay below the baseline, the comparator sat high, no hit came, and the bisection reported the top of its range, 51.2 fC. A comparator that is already high before the pulse now counts as fired, so such a code bisects towards 0 fC.
