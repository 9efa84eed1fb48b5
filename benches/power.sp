* ----------------------------------------------------------------------
* power.sp    supply power at rest, from a transient
* ----------------------------------------------------------------------

.include cells.spice
.include part.spice
.include trim_pins.spice

.control
set num_threads=1
save i(vsupply) v(vdd)
tran 10n 20u
meas tran supply_current avg i(vsupply) from=10u to=20u
let supply_ua = -supply_current*1e6
let total_uw = supply_ua*v(vdd)[0]
print supply_ua total_uw
.endc

.end
