=============================
Design review of the channel
=============================

The plan was reviewed before any circuit was drawn (R1 to R10), three more
cases were then worked through it (C1 to C3), and the first built channel
was reviewed from its netlists, benches and waveforms together with the
revised plan (R11 to R22). The signed-off channel was then reviewed
against a microchannel-plate analyser's rates and the specification's
stretch rows (R23 to R29), and revision 4 of the plan against the drawn
channel and the array (R30 to R38); R30 and R32 to R37 bear on the array
and are planned with it. The next table gives, for each finding, the
failing case, its severity, the fix or the reason for none, and the bench,
figure or test that covers it with its state. No limit was eased. Figures
name the run that made them in the results table of the README; "extracted"
means that the amplifier core was simulated from its extracted layout and
the other blocks from their schematics with estimated wire loads.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 28 22 10

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
     - State
   * - R1
     - Plain PMOS reset and replica put the replica's gate below vss at
       ss, -20 C; the reset current is lost and the channel never
       settles.
     - Serious
     - lvt PMOS for Mrst, Mrep and both input pairs, vref near 0.73 V,
       Cf 3.9 pF, the reset's well on fb.
     - Recovery bench at every corner, both leakage signs: goals on
       ``reset_gate``, ``sink_headroom``, ``tail_headroom``,
       ``rest_offset`` and ``discharge_current``.
     - Met, extracted: vg at least 0.250 V, sinks at least 0.40 V, tails at least 0.29 V, output within 0.57 mV of vref, discharge within 8.2% of the replica current (ss).
   * - R2
     - A trial threshold below the baseline leaves the comparator high,
       and the search walks to the wrong end of the code range.
     - Serious
     - The discriminator brings out ``level``; a vote fires when level
       is high as the strobe rises or a hit comes within the strobe's
       window.
     - ``make test-sequencer`` (true codes 0, 47, 48, 56, 63, 64, 79, 80,
       100, 127); ``make trim-record``, a transistor-level trim of each sample
       at tt, three of them under code 64, against a scan of the thresholds
       at the codes around it (the trim record).
     - Met: the sequencer test passes, and all 8 samples at tt agree with the scan of the centred search (trim record, commit a004d1d).
   * - R3
     - The strobe's return step and the injector's corner spread exceed
       the trim error budget at ss.
     - Serious
     - The strobe returns 1 us after its leading edge; the tester sets
       the step from the capacitor reference ``cinj_ref``.
     - Channel bench: goals ``strobe_return`` (20 uV) and
       ``injector_error`` (0.5 fC) at every corner.
     - Met, extracted: baseline within 15.4 uV of rest at the injection instants, injector error 0.03 to 0.08 fC.
   * - R4
     - vref and the folding sinks add flicker noise above the ENC
       limit.
     - Serious
     - Device areas from the noise table; vref a resistor-fed NMOS diode
       at its zero-temperature-coefficient current.
     - Noise bench at every corner with each device's share; row
       ``enc``.
     - Met, extracted: 1017 to 1350 e rms.
   * - R5
     - A plain diode vref drifts out of its window at -20 or 70 C.
     - Minor
     - vref at the NMOS zero-temperature-coefficient point.
     - Start-up bench: goals ``vref_low`` and ``vref_high`` at every
       corner; the crossings record.
     - Met: 0.711 to 0.758 V at the four CI corners and 0.682 to 0.758 V at the crossings (crossings record).
   * - R6
     - A folding pole at twice the crossover leaves under 60 degrees.
     - Minor
     - Folding pole at three times the crossover.
     - Loop bench on the channel's own core, Cdet 0 to 10 pF, row
       ``stability``; ``csa_stability`` in the amplifier's own
       configuration.
     - Met, extracted: 63.6 deg or more in the channel, 64.5 deg or more alone.
   * - R7
     - The comparator sits high after power-up while the input charges.
     - Minor
     - The start-up hit comes at 100 us; the sequencer is held in reset
       until the bias settles.
     - Start-up bench, row ``startup``.
     - Met at the four CI corners and at the crossings (crossings record).
   * - R8
     - Model-agreement codes near the baseline compare nothing.
     - Minor
     - Codes 56 to 120.
     - Model bench, row ``model_agreement``; it prints the codes it compares.
     - Met: the largest difference is 0.32 fC over codes 56, 72, 88, 104 and 120 at tt.
   * - R9
     - The time table left out the build, the flow and the faults.
     - Minor
     - Every step is timed on a clean clone.
     - The simulation-time record.
     - Met: every step is timed; 15.9 minutes for the whole CI on a clean clone of commit 2855d57 on one machine, about 41 to 45 on the slower machine of the earlier records (simulation-time record).
   * - R10
     - Figures disagreed between sections of the plan.
     - Minor
     - One set of figures, from one run.
     - The README's results table.
     - Met.
   * - C1
     - A 2 pC hit at ss, -20 C, 1.71 V with low MIM capacitance asks for
       more output swing than the plan's cascode allowed.
     - Serious
     - Cf 80 units (3.9 pF) and a wide-swing lvt top mirror.
     - Row ``linearity_cap_low`` at the corner ``ss_cap_low``.
     - Met, extracted: 0.18% at ss_cap_low.
   * - C2
     - The tester cannot measure the 50 fF injector through the inject
       pins.
     - Serious
     - ``cinj_ref``, 20 units of the same MIM, read at 100 kHz; the step
       is 10 fC over a twentieth of it.
     - Channel bench: ``inj_error_abs_fc`` with the goal
       ``injector_error``.
     - Met, extracted: 0.03 to 0.08 fC.
   * - C3
     - The NOR-and-inverter monostable lifts its timing node to nearly
       twice the supply after a long level pulse.
     - Serious
     - No node is coupled through a capacitor; the timing node charges
       through res_high_po into a grounded MIM.
     - Discriminator bench, goal ``monostable_peak`` (2.09 V).
     - Met: 1.96 V at most.
   * - R11
     - The channel counts one particle twice: the one-shot fires again
       on the trailing edge of level (12 fC, 100 fC and 2 pC at ff,
       2 pC at tt).
     - Serious
     - The one-shot arms only after level has been low for about 20 ns behind a res_high_po and MIM delay, so it fires on rising edges of level alone; a delayed copy of the pulse drives the timing chain, so that the reset holds at full swing.
     - Hit-count bench on the whole channel at every corner: rows
       ``hits_*`` (exactly one hit for 12 fC to 2 pC, none for no
       charge) and the pulse-pair resolution; ``hit_count`` in the
       discriminator bench.
     - Met at the four CI corners. At the crossing of ff with high passives (crossings record) the one-shot is busy for 275 ns after level falls, so the discriminator bench's pair 250 ns apart gives one hit; listed in ``signoff/pending``.
   * - R12
     - The spread before trim is clipped at 0 fC by the bisection.
     - Serious
     - The threshold at code 64 is reported signed: the DAC's distance
       above the baseline at code 64 over the charge gain that the
       thresholds at the trimmed code and its neighbour give.
     - Channel bench: ``threshold_code64_fc`` in every run, with its
       range over the mismatch samples.
     - Met: -4.5 to 21.6 fC over the samples, 9.0 to 15.7 fC at the nominal corners.
   * - R13
     - The DAC step follows absolute temperature, so a 27 C trim drifts
       out of the window on channels that trim far from the tap.
     - Serious
     - The string current is vref over 256 segments of the string's own size, held by a small amplifier, with a share of the bias cell's PTAT current that cancels vref's own drift. The amplifier's input pair is at L = 1 um, which halves the drift of its systematic offset.
     - DAC bench: ``step_drift_pct`` at every corner; channel bench:
       thresholds of the 27 C trim at -20 C and 70 C on the nominal part
       at tt; ``make drift-samples`` on every mismatch sample (the trim
       record).
     - DAC step met: drift 0.39% at most. The nominal part's 27 C trim reads 10.47 and 8.16 fC at -20 and 70 C (rows trim_cold and trim_hot); the 8 samples read 8.97 to 11.53 fC at -20 C and 7.84 to 9.91 fC at 70 C (trim record, commit a004d1d): one sample leaves the window at 70 C, from the amplifier's baseline, not the DAC; listed in ``signoff/pending``.
   * - R14
     - A series filter on the amplifier's vref pin breaks start-up and
       decorrelates vref from the DAC's tap.
     - Serious
     - No series filter; the noise bench prints the ENC at out and at
       out minus vth.
     - Noise bench, ``enc_e`` and ``enc_decision_e``; start-up bench.
     - ENC met; the 900 e stretch is missed (1017 to 1350 e at out, 1117 to 1550 e at out minus vth). No more decoupling was added.
   * - R15
     - A model of a charge step and an offset misses terms that grow with
       the threshold.
     - Serious
     - The model carries the pulse shape and the discriminator's
       threshold against amplitude.
     - Model bench at codes 56, 72, 88, 104 and 120.
     - Met: the model's reset is Isat (1 - exp(-v/(Isat Rrest))) and its
       discriminator needs an overdrive from 0.08 mV at 1.1 mV of
       threshold to 2.4 mV at 14 mV; the largest difference from the
       transistors is 0.41 fC.
   * - R16
     - Coupling from the plate's route to the input adds charge that the
       capacitor reference cannot see.
     - Serious
     - The plate leaves the array on metal 2 under the fb bottom plates;
       the injector's error is measured as charge.
     - Channel bench on the extracted core: ``inj_error_fc``, the first
       injection's output step against that of a 10 fC detector pulse.
     - Met, extracted: 0.03 to 0.08 fC; 0.15 fF of coupling from in to plate in the extraction.
   * - R17
     - A re-arm delay longer than the code-to-strobe time loses votes.
     - Minor
     - The one-shot re-arms 15 to 24 ns after level falls, against a code-to-strobe time of 5.35 us in the co-simulated search and 8.9 us in the product.
     - Discriminator bench ``rearm_ns``; the co-simulated trim.
     - Met: 24 ns at most at the CI corners, 275 ns at the crossing of ff with high passives (crossings record).
   * - R18
     - Schematics carry no wire loads.
     - Minor
     - One file of estimated wire capacitances between the blocks, and
       the DAC's long inner nets in its schematic; the drawn core uses its
       extraction.
     - Every channel row.
     - Met: every channel row runs with the loads.
   * - R19
     - The loop bench kept its own copy of the channel's wiring.
     - Minor
     - The channel is the core ``channel_core`` with its feedback return
       tied; the loop bench opens that tie with its probe.
     - Loop bench, row ``stability``.
     - Met.
   * - R20
     - The DAC bench ran in no configuration.
     - Minor
     - It runs at every corner and in the mismatch run.
     - DAC bench: ``min_step_uv`` above zero in every sample.
     - Met: 171 uV or more.
   * - R21
     - CI time depends on the machine (14.2 and 41 minutes).
     - Minor
     - The co-simulated search uses a 5 us slot, and the threshold runs
       share one ngspice process.
     - A timed clean-clone CI, in the simulation-time record.
     - Open: 15.9 minutes on 8 cores for the clean-clone CI of commit 2855d57 on the machine of the simulation-time record; the slower machine of the earlier records took 43.2 minutes for commit e81c6b3, over the 30-minute aim (simulation-time record).
   * - R22
     - One code step is worth 0.8 to 1.1 fC near 10 fC, and the search's
       error is one-sided.
     - Minor
     - The channel bench measures the step near threshold; centring the
       error is stretch work.
     - Channel bench ``step_near_threshold_fc``; stretch row
       ``trim_mismatch_stretch``.
     - Met since R24's centred search: 1.07 fC a step at tt; every
       mismatch sample trims within 9.57 to 10.58 fC.
   * - R23
     - Two 200 fC pulses give two hits only 2 to 5 us apart, and two
       20 fC pulses 0.9 to 1.45 us apart; at 10^6 counts a second a 3 us
       dead time records about 5% of the counts.
     - Serious
     - A reset about ten times faster (replica 0.9 uA, Mrst three
       replicas wide); the analysis that chose it over a pole-zero
       cancelled CR network is in the count-rate note.
     - Hit-count bench at every corner: rows ``pair_resolution_20fc`` and
       ``pair_resolution_200fc`` (at most 500 ns, goal 250 ns), stretch
       row ``pair_resolution_2000fc``, one hit for each single pulse from
       12 fC to 2 pC and none for no charge.
     - Met, extracted: 121 to 182 ns for 20 fC pairs, 242 to 424 ns for
       200 fC pairs, 648 to 879 ns for 2 pC pairs; the 250 ns goal is
       missed at tt, ss and ff for 200 fC pairs (signoff/pending).
   * - R24
     - The search keeps the largest code under the test charge, so the
       trimmed threshold is one-sided and misses the 1 fC stretch.
     - Minor
     - A centred search: the sequencer's ``half`` output lowers the DAC by
       half a step while it searches.
     - Stretch row ``trim_mismatch_stretch`` in the mismatch run; DAC
       rows ``dac_half_low`` and ``dac_half_high``; rows
       ``code_margin_low`` and ``code_margin_high``; the sequencer's bench
       and reset test cover ``half``.
     - Met, extracted: 9.57 to 10.58 fC over the 24 samples; the half
       step is 0.50 of a step; 42 codes or more from each end.
   * - R25
     - Leakage after trim moves the threshold by 0.97 fC per nA at tt and
       1.56 at ss.
     - Serious
     - The faster reset of R23 cuts the rest resistance about tenfold.
     - Channel bench at tt and ss, row ``leakage_sensitivity`` (at most
       0.25 fC per nA), from bisections at -1, 1 and 3 nA at the trimmed
       code.
     - Met, extracted: -0.107 fC per nA at tt, -0.117 at ss.
   * - R26
     - The missed stretch rows are not in the list that CI prints.
     - Minor
     - Every missed stretch row and goal stands in signoff/pending with
       its best figure.
     - ``signoff/pending``, printed by every signoff run.
     - Met: both stretch rows of the specification are met; the missed
       goals are listed.
   * - R27
     - ENC 1350 e at ss against the 900 e stretch, spent in the folding
       sinks and vref's diode.
     - Minor
     - Degenerated folding sinks, a larger vref diode with a filtered
       gate drive; three attempts are in the failures record.
     - Noise bench at every corner, shares by device group at out and at
       the discriminator's input; stretch row ``enc_stretch``.
     - Met, extracted: 806 e at ss, 582 to 719 e elsewhere.
   * - R28
     - At ff, 70 C with resistors and MIM high the one-shot re-arms after
       275 ns.
     - Minor
     - A one-shot whose re-arm does not follow the passives.
     - ``make crossings``: ``disc_pair`` and ``disc_edges`` at every
       crossing (doc/crossings.md); stretch row ``rearm`` in CI.
     - Met: disc_pair and disc_edges at every crossing, re-arm 22 ns at
       ff with high passives (doc/crossings.md); 15 to 21 ns at the CI
       corners.
   * - R29
     - The vote is barely exercised on the model: each true code lies
       midway between thresholds.
     - Minor
     - A model run with every virtual channel within one noise sigma of
       the test charge, with seven votes and with one.
     - Model bench, stretch rows ``vote7_wrong_bits``, ``vote7_spread``,
       ``vote1_wrong_bits`` and ``vote1_spread``.
     - Reported, model: 11 wrong bits and 0.47 fC with seven votes, 22 and
       0.52 fC with one, 64 channels.
   * - R30
     - Adjacent anode pads make the neighbours count every large hit.
     - Serious
     - Planned with the array: rows of no hit on any neighbour.
     - The array's crosstalk bench.
     - Planned for the array.
   * - R31
     - A trim started soon after power-up votes on an unsettled channel.
     - Serious
     - The sequencer waits until level has been low for a whole slot at
       its first trial code, or for 1000 cycles (50 us, twice the start-up
       bench's 25.1 us at ss).
     - Start-up bench at every corner (``startup_settle``); a co-simulated
       trim from the supply ramp at tt and ss (row ``trim_from_ramp``);
       the sequencer bench holds level high for the first slots.
     - Met, extracted: level low from 14.7 to 25.1 us; the trim from the
       ramp reads 9.61 fC at tt and 9.92 fC at ss.
   * - R32
     - The binding rows would keep judging a channel that the array no
       longer contains.
     - Serious
     - Planned with the array: every binding row on the tile.
     - Noise, loop and start-up benches on the tile.
     - Planned for the array.
   * - R33
     - The array's benches do not fit in CI as planned.
     - Serious
     - Planned with the array: short array runs in CI, long runs as make
       targets.
     - A timed clean-clone CI.
     - Planned for the array.
   * - R34
     - Separate analog and digital grounds are one net once extracted.
     - Minor
     - Planned with the drawn channel: vdd_a and vdd_d over one ground.
     - Channel and array LVS.
     - Planned for the array.
   * - R35
     - Weak-inversion bias copies miss 5% between channels.
     - Minor
     - Planned with the array: strong-inversion distribution mirrors.
     - The bias-distribution bench in the mismatch run.
     - Planned for the array.
   * - R36
     - Trimmed together against alone compares whole codes.
     - Minor
     - Planned with the array: bisection at a fixed code.
     - That bisection at tt and ss.
     - Planned for the array.
   * - R37
     - The test buffer leaks when off and is an aggressor when on.
     - Minor
     - Planned with the array: long-channel stage, ground pad.
     - Off-state power at ff; the array with the buffer on.
     - Planned for the array.
   * - R38
     - A +50 mV supply step with a 1 ns edge fires the channel.
     - Serious
     - vref is fed from a vref over R generator through degenerated
       slices with a filtered gate, so it follows the supply by 2 to
       3.3 mV per volt.
     - Supply bench at every corner: row ``supply_step_hits`` (no hit for
       +/-50 mV), stretch row ``supply_fire_step`` with a goal of 100 mV.
     - Met, extracted, with the code, half and strobe pins held: no hit
       for +/-20, +/-50 and +/-100 mV; the smallest step that fires is
       181 to 269 mV.
