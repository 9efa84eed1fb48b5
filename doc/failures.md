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

## 16. One-shot fired again on the falling edge of level

Set was level AND armed, and armed re-opened through the buffered level's inverse a fraction of a nanosecond before the buffered level itself fell. One particle then gave two hits (discriminator bench at tt and ff; 12 fC, 100 fC and 2 pC on the whole channel at ff), and at ff the reset was a 1.4 ns runt that never reached 80% of the supply. The one-shot now arms only after level has been low for about 20 ns behind a res_high_po and MIM delay, so set is a 20 ns pulse on rising edges alone, and a copy of the pulse delayed by 7 ns drives the timing chain, so that the reset holds at full swing until the timing capacitor is empty.

## 17. Flip-flop one-shot changed state in the solver

A sky130_fd_sc_hd__dfrtp_1 clocked by level with D tied high changed state in ngspice while its clock was steady, on the channel's 5 ns steps and with trtol=1 as well. It fired before level fell and missed the next rising edge. The one-shot uses NOR latches whose nodes carry resistor and MIM loads instead.

## 18. MIM top-plate metal read as feedback capacitance

With metal 4 over every capm of the drawn array, Magic's extraction added 259 fF between fb and in (6.6% of Cf) and 2.2 fF between in and plate (0.45 fC on a 10 fC injection), because it counts metal 4 over a capm as coupling to the bottom plate. The top plates are contacted at their edges, with metal 4 only across the gaps: 48 fF and 0.15 fF. The load MIM is contacted along one edge, which took out to vss from 59 fF to 3.7 fF.

## 19. Input pair too far from its well tap

The drawn pair's 25 um fingers put p-diffusion more than 15 um from a single n-tap (latch-up rule LU.3). The pair's well has a tap at each end.

## 20. Event-driven sequencer clock stepped the co-simulation back

The search's 20 MHz pulse clock held every analog step to its edges: 21,000 steps and about 5 minutes for one search at ss. A clock from an XSPICE oscillator cut the steps to 7,000, but ngspice then rejected analog steps after the co-simulated logic had moved past them, and Icarus reported time reversals of about 1 ns; the co-simulation cannot take a step back. The clock is now a 20 MHz sine that the sequencer's input bridge squares, which sets no breakpoints: 7,000 steps, 1.7 times faster than the pulse, with the same code and figures. The channel bench fails on any time reversal in its logs.

## 21. Device probes lost in the extracted amplifier

The recovery bench read Mrst's drain current and the replica sink's current by device name. The extraction of the drawn core renumbers its devices into fingers, so those names vanish. A first stand-in took I_sat as the bias cell's reset current over the nominal 1:5 mirror, which reads 26% above the replica's real current (304 against 242 nA at tt, schematic), so the discharge goal judged the mirror and not the reset. The recovery bench now finds the fingers of Mrst and Mrep in the amplifier's netlist by their nets, checks that each adds up to W 40 um, and adds the magnitudes of the fingers' drain currents. On the schematic it reads the same currents as the old device probes.

## 22. DAC step grew with temperature

The string current was a mirror of the weak-inversion beta multiplier, whose current is n U_T ln K / R, so the step rose from 150 to 191 uV between -20 and 70 C at tt, and a channel trimmed at 27 C to code 104 would move to about 5.5 and 14 fC. A step of vref over a resistor alone would still drift by 2 to 2.5%, since vref falls by 0.34 mV/K. The string current is now vref over 256 segments of the string's own size, held by a small amplifier and divided by 18, and about 16% of it is the bias cell's PTAT current, which cancels vref's fall. The segments' heads carry no temperature coefficient in the kit's model and are 31% of a segment, so only a series of identical segments keeps the ratio over temperature and resistor corner. The DAC bench reads at most 0.41% drift at tt, ss and ff and 0.58% over the mismatch samples.

## 23. Threshold drifted with the amplifier's offset

After a 27 C trim the nominal part's threshold fell to 7.97 fC at 70 C at tt (own row trim_hot, 8 to 12 fC), with the DAC step already flat. The amplifier's systematic rest offset, in - vref, grew with temperature: -0.04, +0.13 and +0.48 mV at -20, 27 and 70 C, and the DAC's tap on vref cannot follow it. Three remedies were tried on the schematic at tt. A sink of the replica's current on the top mirror's diode side, to balance the replica's load on the output, moved the offset by +0.6 mV and left its drift as it was, so the load is not the cause. Cascodes of L = 1 um cut the drift from 0.36 to 0.33 mV between 27 and 70 C. An input pair of L = 1 um at W = 200 um, whose short channel had set the drift, halved it: -0.10, +0.01 and +0.19 mV. The pair is now drawn at L = 1 um; the ENC estimate at tt rose from 1172 to 1226 e and the tail keeps 0.34 V at ss.

## 24. One code for the hit count at every corner

With the input pair at L = 1 um, the threshold at code 61 rose above 12 fC at ss, and the hit-count bench saw no hit for its 12 fC pulse, while at ff the same code sat only about 2 mV above the baseline. The untrimmed threshold spreads over some 10 fC between the corners, so the bench now takes the code that sets the DAC about 1.9 mV above the baseline at each corner, as a trim would.

## 25. Strobe return in a shortened slot

With the co-simulated slot cut from 10 to 5 us, the baseline still sat 43.6 uV from rest at the next injection at ss, against a goal of 20 uV: the reset's small-signal decay takes about 1 us at ss, not the 0.34 us of the plan, since its current at low drain voltage is smaller than the replica's. The slot is 6.5 us, which leaves 14.9 uV at ss, and the detector pulse that measures the injector's charge comes a slot before the search starts.

## 26. One-shot busy for 275 ns with high passives

At ff, 70 C with resistors and MIM high, a crossing outside CI, the one-shot's hit lasts 145 ns and it re-arms 275 ns after level falls, so the discriminator bench's two level edges 250 ns apart give one hit. The timing chain is res_high_po into MIM, so its delay follows both passive corners, from 81 ns of hit at ss_cap_low to 145 ns here. It is not mended: each edge still gives at most one hit, the channel's pulse-pair resolution is 0.9 us or more, and a shorter chain would bring the hit at ss_cap_low near the 60 ns that the sequencer needs. The case was listed in signoff/pending. The redesigned discriminator's one-shot no longer re-arms through that chain: at this crossing it re-arms 22 ns after level falls and both edges give hits (`make crossings` on commit af1a154), and the pending row is gone.

## 27. Planted schematic fault no longer reached the simulation

The planted slip of the amplifier's cascode length in its schematic was caught by the stability row while the amplifier was a schematic. Once every channel row ran on the extracted core, the slip no longer reached any simulation. It is now planted in the amplifier's own configuration, where LVS finds the schematic and the drawn core apart, and the channel's circuit fault is a slip in the bias cell, caught by the DAC's drift row.

## 28. Traps of the new benches

A `save` list before a `.noise` analysis left the noise run with no data, so the noise bench saves all nodes before it. In ngspice control lines, `set x = "$&x"` with a variable named like the vector expands to nothing, and `alterparam` then fails; the hit-count bench names them apart. The channel bench's check that its idle runs drew the search's part first allowed 10 uV of difference at code 64, but the two runs settle differently by 15 to 20 uV at ff, so it failed a clean CI run; mismatch moves that figure by millivolts from part to part, and the check allows 100 uV.

## 29. Timing check that could not fail

The first timing script of the flow bench treated a non-zero result of OpenSTA's `check_setup` as a fault. The command returns 1 when the design is clean and 0 when it warns, and it never stops the session. It also lists the first synchroniser stages, which have no hold check by design, as unconstrained endpoints. The script now fails when `check_setup` returns 0 for clocks and loops, and checks itself that every register data pin, asynchronous pin and output has a setup path. A copy of the constraints without the `level` and `hit` bound now fails.

## 30. Model rise fitted with one step of charge too many

The model bench first fitted the amplifier's rise time constant with a loop whose time advanced in floating steps of 0.1 ns, so the 5 ns input pulse lasted 51 steps and delivered 2% more charge than the model does. The fit then gave 10.4 ns instead of 5.0 ns, the model's peaks fell 2% short of the amplifier's, and the model's thresholds sat up to 1.6 fC above the transistors' at code 120. The loop now counts steps, and the model's peak at 10 fC equals the amplifier's.

## 31. Bench arithmetic that wrote files

The benches' `calc` function hands its expression to awk's `printf`, where a comparison with `>` is an output redirection: `calc "$low > 0"` wrote a file named 0 into the project's root instead of printing a truth value. The function now puts the expression in parentheses.

## 32. Model stepping, parameter path and part offsets

The model's first time loop took 0.5 ns steps until a pulse had died away, about 1,100 steps for each charge, and 1,400 threshold trials took 75 s in Icarus. The steps now grow with the time since the charge once the output has peaked, and the same trials take 4 s with the same thresholds. A part's offset or step scale took effect only at the next code change or charge, and a parameter path over 64 characters lost its start; both are mended.

## 33. Trim-yield bench slower than its aim

The first yield bench took 16.6 minutes for 1000 virtual channels, against an aim of 15. Icarus passes a change of one array word to every port that reads the array, and the nets between each model and its sequencer were array words. It also keeps pending events in a list walked from its front, and parts that fire step on times of their own. The nets now stay inside each part, and parts are searched in groups of 50, which brought 1000 channels to about 5 to 9 minutes with the same figures.

## 34. Traps of the model bench

Four slips of the model bench failed its first runs. `ac lin 2 100k 10meg` gave one point in ngspice, not two, and its control language has no `j()` for complex constants, so the transimpedance fit is now done in awk on the real and imaginary parts at 100 kHz. A `let const.name` from another plot fails unless the vector already exists in the const plot, so each bisection creates its vectors there first. The model's threshold bench bisected within a fixed 0 to 160 fC, and under the planted DAC fault, whose step is three times too large, code 111 no longer fired within it and the bench gave no figure; the range now doubles until the part fires. In Icarus, a hierarchical task's output into an array word was lost, so the yield bench takes each threshold through a scalar.

## 35. Benches that worked round a mended model

The model first took up a new part offset only at a code change or a charge. Once the model was mended to take it up at once, the sequencer bench and the yield bench still stepped the code away and back, with comments that described the old behaviour; both steps and comments are gone. The model's threshold bench and the yield bench each had their own copy of the detector-pulse trial and the bisection, and now share one probe, benches/model_probe.sv; the sequencer bench keeps its own, since it bisects with injections timed as the sequencer's votes.

## 36. Reset too weak to count at the instrument's rate

Two 200 fC pulses gave two hits only 2 to 5 us apart, and a nA of detector leakage moved the threshold by 0.97 fC at tt and 1.56 fC at ss (design review R23, R25). Both came from the reset's rest resistance: its replica carried 253 nA, so the rest time constant was 0.74 us and a saturated hit discharged at 253 nA. The reset now carries about ten times the current (MRST three times its replica, replica fed 0.9 uA), which cuts the time constant, the discharge time and the leakage shift alike. The analysis and the figures are in the count-rate note (doc/count_rate.md).

## 37. Faster reset bent the charge gain and spent the phase margin

With the tenfold reset, the ballistic deficit depends on charge: a small hit decays exponentially while it rises, a large one discharges at a fixed current. In the first cuts the peak per unit charge at 2 pC stood 12 to 23% above that at 10 fC (schematic, tt), and the integral error at ss read 0.84 to 1.41%. One cut with degenerated sinks left 54.9 deg of phase margin at tt with no detector (row stability, at least 55). The cut that stands keeps the replica at 0.9 uA, a 20 x 20 um load capacitor, and a top mirror of W = 20 um, L = 1 um with cascodes of W = 10 um, whose lighter mirror node raises its pole: 62.3 deg at tt on the schematic, integral error 1.07% at ss_cap_low and 1.14% at ss.

## 38. Replica current loads the amplifier's output

The reset's replica draws its 0.9 uA from the feedback node, which is the output, so the amplifier must source it and rests with an offset of about -1.5 mV (0.83 uA over 0.55 mS). A matched source of the same current into the output took the offset away but not its drift over temperature (entry 39). The offset is kept; the recovery bench holds it under 2 mV (goal rest_offset), at 1.18 mV at tt on the schematic.

## 39. Top mirror at the edge of triode drifted the threshold

After the reset change, a 27 C trim of the nominal part read 12.41 fC at -20 C at tt (row trim_cold, 8 to 12 fC; extracted amplifier). The amplifier's rest offset rose by 0.52 mV from -20 to 70 C, 3.2 fC at the peak gain. Current probes in a schematic run showed the top mirror's output side 2.4% above its diode side at -20 C and 4.3% at 70 C: the 7 kOhm resistor of the self-biased cascode left MP1 and MP2 only 0.15 V, at the edge of triode, where the 10 to 16 mV between their drains moves their currents. A longer pair or longer cascodes did not help. RTOP is now 20 kOhm (L = 40 um), MP1 and MP2 have 0.3 V, the mirror error is 0.6 to 1.1%, and the offset drift is 0.29 mV. The channel bench at tt then reads 10.02 fC trimmed, 10.53 fC at -20 C and 8.78 fC at 70 C with the amplifier as a schematic, and 10.51, 11.34 and 9.09 fC with it redrawn and extracted. What is left grows at 70 C: the cascode bias is a strongly inverted diode whose voltage rises by 1.7 mV/K, so the output cascode keeps only 0.10 V at 70 C and the loop gain falls to 43 dB at ff.

## 40. Noise toward 900 e: three attempts

The issue's ENC was 1350 e at ss, with the folding sinks' share above the input pair's and vref's diode at 678 e (design review R27). Three attempts were run, each at ss on the schematic with the noise bench:
1. Reset, tail and pair currents (tail 70 to 85 uA, reset replica 0.6 to 1.5 uA): 1023 to 1186 e. The faster reset's own noise grew as fast as the pair's share fell.
2. Degenerated folding sinks (res_high_po under each sink, the bias diode on the same ratio of resistors): 892 to 988 e. The best, 892 e, left 54.9 deg of phase margin and was dropped; the cut that stands read 955 e at ss and 867 e at tt.
3. vref's diode at twice its area with a 58 pF lvt gate capacitor and a filtered gate drive in the bias cell: 807 e at ss on the extracted amplifier.
The shares at ss after the third are printed by the noise bench (reset, pair, vref, mirror, resistors, sinks).

## 41. Start-up of the discriminator's wells, and vref on the supply

The discriminator's input device now sits in its own well. Its first well resistors were PMOS pseudo-resistors; after the 10 us supply ramp they held level high for more than 50 us, since their off current charges the well slowly. They are res_high_po of about 0.4 MOhm now, and the start-up bench reads level low at 19.0 us at tt and 25.1 us at ss. vref was a resistor-fed diode from vdd and followed it by a few percent (design review R38); it is now fed by degenerated slices from a vref over R generator with a filtered gate, and the bias bench reads 2 to 3.3 mV per volt of supply.

## 42. Traps of the count-rate, supply and trim benches

ngspice's control language compares strings in `if` only as numbers, so the benches test numeric flags. A `stop when` condition ends the search run at the sequencer's done, so results are read at the last point, and the ramp run reads the supply at its last point, not its first, which is 0 V. The noise bench printed each figure twice once both runs used `print all`; it now prints each once.

## 43. Model released its comparator above the trip point

The new discriminator trips below its threshold: its block table reads an overdrive of -0.02 mV at 0.87 mV and -0.87 mV at 15.5 mV. The model released its decision once v fell below Vt, so a pulse that reached the trip point was released at once and its level never rose, and the model's thresholds sat 26 to 31% above the transistors' (23.9 fC at code 120, row model_agreement at most 1 fC). The model now releases at the lower of Vt and the trip point, and a level once set off always rises, since the table's trip point is the pulse that gives one. The model's Cf, taken from the transimpedance at 1 MHz (5.74 pF), also held the reset's gate capacitance, which a hit saturates away: the amplifier's gain rises from 0.1645 mV/fC at 10 fC to 0.209 at 2 pC, and no rise time could follow that. Cf, R_rest and the rise are now fitted together to the amplifier's peaks at 10, 50 and 200 fC and 2 pC.

## 44. Recovery bench left at code 64

With the rest offset of entry 38, code 64 put the threshold near 22 fC, and the recovery bench's 20 fC hit 50 us after 2 pC fired only at ff (row recovery_edge, extracted amplifier). The bench now takes its code as a trim would (benches/trim_code.spice), like the hit-count and supply benches. Its first cut wrote the flag of that file into a here-document that bash expands, under `set -u`, so the deck lost its transients; the flag is now escaped.

## 45. Planted DAC fault no longer bit under the centred search

The planted slip of the DAC's reference bank (6 units in place of 18, a step three times too large) was caught by the model's trim yield while the search was one-sided. With the centred search a step of 3.2 fC leaves trimmed thresholds within 1.6 fC of 10 fC, and the model's 200 virtual channels all trimmed within 8.42 to 11.82 fC (yield.sh on the model parameters of a tt run with the step tripled). The slip is now a bank of 4 units, a step 4.5 times too large, for which the same run gives 79.5%.

## 46. Time steps too long for the amplifier's rise

The threshold runs took steps of 5 ns at most, and the co-simulated search 10 ns. A step study on mismatch sample 1 at tt, with the threshold deck of the channel bench from the whole signoff run of commit 33ee598 (extracted amplifier) run again in ngspice with only its longest step changed, read 10.51, 10.58, 10.84, 10.96 and 10.99 fC at the trimmed code 45 with steps of at most 20, 10, 5, 2.5 and 1 ns. The amplifier's peak for a 10.9 fC detector pulse came out 2.4% high with 5 ns steps (1.856 mV against 1.812 mV with 0.25 ns steps), and in the search deck of tt sample 8 the injection's peak came out some 6% high against the detector pulse's with 10 ns steps. So the search kept codes one step high (six of the eight samples at tt moved down by one code once it was mended), and the mismatch run's trimmed thresholds read 9.87 to 10.84 fC (commit 33ee598) where they read 9.57 to 10.58 fC now (commit 7772618), both on the extracted amplifier. Three guards were tried. Forced time points (a pulse source with a corner every 2 ns) gave the right peak at three times the run's time, since each breakpoint restarts the integration. A ringing RLC driven by the strobe gave it with about four times the third's extra steps in the search. The third stands: a 100 MHz sine decaying in 17 ns on a dummy RC node (benches/step_guard.spice, at the detector pulse; in benches/channel_search.spice, started by each rising strobe edge), which the step control follows with steps near 1 ns through the amplifier's rise. The threshold runs then take steps of 20 ns elsewhere and give the 1 ns result, 10.99 fC, in 14% less time; the search takes 23% more steps. In the whole signoff run of commit 6f7214d against that of 33ee598, the model's agreement with the transistors went from 0.76 to 0.32 fC, the injector error from 0.19 to 0.07 fC at most, and the nominal part's 27 C trim reads 8.16 fC at 70 C (row trim_hot, at least 8): the drift from the trim, -1.45 fC at 70 C, is as before, but the trim no longer sits some 0.4 fC high. The guard also moved the 2 pC peak of the model's amplifier run by 0.14% (418.59 to 417.99 mV at tt), and the model's fit, weakly bound in Rrest, moved from 7.55 to 8.0 kOhm and its rise from 7.9 to 8.4 ns.

## 47. A 27 C trim leaves the window at 70 C on one mismatch sample

The trim record was re-run on this circuit (`make trim-record`, with its scan changed to judge the centred search). Every sample's search agrees with its scan, but the 27 C trims drift by -0.60 to -1.99 fC at 70 C, and tt_sample_3 reads 7.84 fC there, under the 10 +/- 2 fC window; at -20 C the samples read 8.97 to 11.53 fC. The nominal part at tt reads 8.16 fC at 70 C (row trim_hot, met by 0.16 fC). The three largest drifts are on the samples with the three lowest codes (44, 48 and 50), though the sample at code 51 drifts by only -0.70 fC. The DAC's distance above the baseline falls by 0.04 to 0.33 mV from 27 to 70 C (0.29 mV on tt_sample_3, about 1.7 fC at the amplifier's 0.165 mV/fC), and the rest comes from the discriminator's trip point and the gain. The baseline's rise is the mechanism of entry 39: the cascode bias is a strongly inverted diode whose voltage rises by 1.7 mV/K, so the output cascode has 0.10 V at 70 C and the loop's gain falls. Not mended here: it needs a cascode bias that follows the cascode's own threshold, with the amplifier redrawn, and a drift row on the mismatch samples in CI. It stands in signoff/pending.
