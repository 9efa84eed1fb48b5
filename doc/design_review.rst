=============================
Design review of the channel
=============================

The plan was reviewed twice before it was built. The first review's ten
findings and their covering runs are tabulated in design-review.md. The
second review worked three more cases through the plan; each held for the
plan as written, and each is now covered by a row or goal of
``signoff/channel.toml``. Figures are from schematic runs.

.. list-table::
   :header-rows: 1
   :widths: 24 8 40 28

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - A 2 pC hit at ss, -20 C and 1.71 V with low MIM capacitance asks
       for more output swing than the plan's cascode allowed (about
       1.44 V against 1.40 V).
     - Serious
     - Cf is 80 units (3.9 pF at tt) and the DAC step 0.18 mV, which keeps
       0.70 fC per step. The top mirror is a self-biased wide-swing
       cascode of lvt devices. At the crossing the output reaches
       1.338 V with an integral error of 0.17%; a run with 70 units gave
       1.417 V and 0.17%, so this output stage would not have clipped
       either.
     - Row ``linearity_cap_low`` at the corner ``ss_cap_low`` (ss,
       1.71 V, -20 C, res and cap low); rows without a corner list also
       run there.
   * - The tester cannot measure the 50 fF injector through the inject
       pins, which add the switch junctions and the plate's parasitics.
     - Serious
     - Cell ``cinj_ref``: 20 units of the same MIM array between two pads.
       The tester reads it with a 100 kHz capacitance meter and sets the
       step to 10 fC divided by a twentieth of it, so each sample's own
       Cinj mismatch stays in the trim. The open twin of the reference,
       for subtracting pad and wiring capacitance, belongs to the layout.
     - Channel bench: ``inj_error_fc`` with goal 0.5 fC at every corner
       and mismatch sample.
   * - The NOR-and-inverter monostable lifts its timing node to nearly
       twice the supply after a long level pulse.
     - Serious
     - The monostable is a flip-flop clocked by level, whose output drives
       a res_high_po chain into a grounded MIM capacitor; two thresholds
       on that node set and release a latch that clears the flip-flop,
       and an NMOS empties the capacitor between pulses. No node is
       coupled through a capacitor.
     - Discriminator bench: ``timing_peak_v``, the highest voltage on the
       timing node and on every inner gate after a 2 pC-like hit, with a
       goal of 2.09 V (0.2 V above the highest supply).
