* ----------------------------------------------------------------------
* wire_loads.spice    estimated wire capacitance between the blocks
* ----------------------------------------------------------------------
*
* Each load is a route length from the planned floorplan times 0.1 fF/um.
* That figure is the kit's area and fringe capacitance to substrate of a
* minimum-width metal 1 or metal 2 line (3.6 aF/um area and 2 x 40.6
* aF/um fringe on metal 1, 2.5 and 2 x 37.8 on metal 2, from the Magic
* technology file of the kit), rounded up for the sidewall coupling to
* one neighbour in a bus. Loads are lumped at the receiving end.
*
* Planned floorplan of one channel, 200 um wide and 280 um tall, digital
* pins on the right edge and the anode pin on the top edge:
*
*   block        x (um)      y (um)      state
*   csa          0 - 200     200 - 280   drawn, 200 x 80 um
*   inj_switch   182 - 200   170 - 190   schematic
*   disc         0 - 90      100 - 190   schematic
*   dac          95 - 180    100 - 190   schematic
*   bias         0 - 200     0 - 95      schematic, vref's diode and
*                                        capacitor along its top edge
*
* The drawn amplifier is simulated from its extraction, which holds its
* own wiring up to its ports, so only the routes between blocks are here.
* Nets inside the schematic blocks are short next to these, except the
* DAC's code lines and the top of its switch tree, which run across the
* block: the code pins' loads below include their 80 um inside it, and
* the DAC's schematic loads its inner nets with the values here.

.param wire_cap_per_um = 0.1f

* DAC: each code_bar line along the tree, the tree's two top levels
.param dac_code_wire = {80*wire_cap_per_um}
.param dac_tree_wire = {40*wire_cap_per_um}

.subckt channel_wires input out vref vth plate strobe inject_high inject_low
+ level hit code6 code5 code4 code3 code2 code1 code0 half
+ bias_amp bias_reset bias_disc bias_dac_source bias_dac_sink vss

* anode pin to the amplifier's input on its top edge
cinput       input           vss {10*wire_cap_per_um}
* output to the feedback return (97 um along the amplifier's bottom edge)
* and down to the discriminator's inp (30 um)
cout         out             vss {127*wire_cap_per_um}
* vref up to the amplifier (110 um) and across to the DAC's tap (80 um)
cvref        vref            vss {190*wire_cap_per_um}
* DAC output to the discriminator's inn
cvth         vth             vss {20*wire_cap_per_um}
* injection switch up to the amplifier's plate pin
cplate       plate           vss {20*wire_cap_per_um}
* digital pins on the right edge to their blocks
cstrobe      strobe          vss {125*wire_cap_per_um}
cinject_high inject_high     vss {15*wire_cap_per_um}
cinject_low  inject_low      vss {15*wire_cap_per_um}
clevel       level           vss {120*wire_cap_per_um}
chit         hit             vss {120*wire_cap_per_um}
* code pins to the DAC (30 um) and along its tree (80 um)
ccode6       code6           vss {110*wire_cap_per_um}
ccode5       code5           vss {110*wire_cap_per_um}
ccode4       code4           vss {110*wire_cap_per_um}
ccode3       code3           vss {110*wire_cap_per_um}
ccode2       code2           vss {110*wire_cap_per_um}
ccode1       code1           vss {110*wire_cap_per_um}
ccode0       code0           vss {110*wire_cap_per_um}
* half-step pin beside the code pins, to the DAC's tap switches
chalf        half            vss {110*wire_cap_per_um}
* bias lines from the bias block to their users
cbias_amp    bias_amp        vss {150*wire_cap_per_um}
cbias_reset  bias_reset      vss {150*wire_cap_per_um}
cbias_disc   bias_disc       vss {15*wire_cap_per_um}
cbias_source bias_dac_source vss {50*wire_cap_per_um}
cbias_sink   bias_dac_sink   vss {50*wire_cap_per_um}

.ends channel_wires
