# Design review record

## 1. Findings of the plan's review

The plan of the channel was reviewed before any circuit was drawn, and ten findings were made. The next table names, for each, the bench, figure or test of this project that covers it and its state in the schematic. Figures are from `signoff run signoff/channel.toml` on the schematic unless a row says otherwise; the corners are tt (1.80 V, 27 C), ss (1.71 V, -20 C, res and cap high), ff (1.89 V, 70 C, res and cap low) and the crossing ss_cap_low (1.71 V, -20 C, res and cap low).

| Finding | Covered by | State |
|---|---|---|
| R1: the reset replica's gate falls below vss | recovery bench at every corner, both leakage signs: goals on recovery.vg_v (at least 0.15 V), sink_vds_v and tail_vsd_v (at least 0.12 V), out_offset_mv (at most 2 mV) and discharge_error_pct (at most 25%) | Met at every corner: vg at least 0.255 V (ss), sinks at least 0.40 V, tails at least 0.29 V, output within 1.14 mV of vref, discharge within 7.1% of the replica current |
| R2: a trial threshold below the baseline is decided wrongly | tests/sequencer_tb.sv (true codes 0, 47, 48, 56, 63, 64, 79, 80, 100 and 127 with 1 and 7 votes, with level-high trials); channel bench in the mismatch run, where several samples start with their code-64 threshold below the baseline | The sequencer test passes. The transistor-level trim of a sample whose untrimmed code is under 64, compared with a linear scan of the codes, is not built yet |
| R3: the strobe's return step and the injector's corner spread | channel bench: baseline_distance_uv (goal 20 uV) and inj_error_abs_fc (goal 0.5 fC) in the nominal runs, with the step set from the measured capacitor reference; threshold rows at ss and ff | Met: baseline distance at most 1.7 uV; injector error 0 fC in the nominal runs and within 0.017 fC in the mismatch runs, which print it but are not held by the goal; trimmed threshold 9.45 to 9.65 fC at the corners |
| R4: vref and folding-sink flicker noise | noise bench prints each device's share of the output noise at every corner | Met: 964 to 1281 e rms; vref is the largest share at tt |
| R5: a plain diode vref drifts out of its window | startup bench prints vref at every corner (goal 0.65 to 0.80 V); vref is an NMOS diode at its zero-temperature-coefficient current | Met at the four corners, 0.711 to 0.758 V; the other crossings are not run yet |
| R6: phase-margin rule of the folding pole | loop bench, Tian's method with the DC loop closed, Cdet 0, 2, 5 and 10 pF at every corner | Met on the schematic: 66.0 deg at ff with no detector, 67.2 at tt; the extracted CSA is not drawn yet |
| R7: the comparator sits high after power-up | startup bench, 10 us ramp from zero with no operating point, 20 fC at 100 us | Met at the four corners |
| R8: model-agreement codes near the baseline | model bench | Not built yet |
| R9: simulation time left out the build, flow and faults | doc/simulation-time.md, from a timed run with the planted fault | The channel bench and its planted fault are timed; the model, sequencer bench and flow are not built yet |
| R10: figures disagreed between sections | README results table and this record use one set of figures from one run | Cf is 3.9 pF and the DAC step 0.18 mV in the design, against 3.5 pF and 0.20 mV in the plan; both changes are reasoned in doc/design_review.rst |
