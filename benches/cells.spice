* ----------------------------------------------------------------------
* cells.spice    netlists of the leaf cells, built by make
* ----------------------------------------------------------------------

.include ../build/xschem/csa.spice
.include ../build/xschem/inj_switch.spice
.include ../build/xschem/dac.spice
.include ../build/xschem/disc.spice
.include ../build/xschem/bias.spice
.include ../build/xschem/cinj_ref.spice
