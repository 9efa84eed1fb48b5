* ----------------------------------------------------------------------
* bias.sp    bias cell alone: vref, its supply rejection and noise, outputs
* ----------------------------------------------------------------------

* Each output drives the device that it feeds in the channel, and vref
* carries its wire, the amplifier's input gate and the DAC's tap. The
* supply takes +50 mV and -50 mV steps with 1 ns edges. The amplifier's
* tail is an ideal source here, so a step reaches vref only through the
* bias cell; the channel's own path through the tail is the channel's.
*
* Figures: vref at the corner and at -20 and 70 C, its DC change per volt
* of supply, its largest excursion in the steps, its noise from 1 kHz to
* 1 MHz, the reset current at -20, 27 and 70 C and at the corner, the
* other outputs, and the cell's own supply current.

.include ../build/xschem/bias.spice

.param step=50m

* supply: up 50 mV at 10 us, back at 50 us, down 50 mV at 90 us, back at 130 us
vsupply vdd 0 dc {vdd} ac 1 pwl(0 {vdd} 10u {vdd} 10.001u {vdd+step} 50u {vdd+step}
+ 50.001u {vdd} 90u {vdd} 90.001u {vdd-step} 130u {vdd-step} 130.001u {vdd})

* the cell's own supply current, apart from its loads'
vcell vdd vdd_cell 0
xbias vref bias_amp bias_reset bias_disc bias_dac_source bias_dac_sink vdd_cell 0 bias

* amplifier: its bias diode, and one input gate on vref with its share of
* the tail current (the other input follows vref through the feedback)
vamp vdd amp_top 0
xamp_diode bias_amp bias_amp amp_top amp_top sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
itail vdd amp_tail 30u
vfold amp_fold 0 0.35
xamp_pair amp_fold vref amp_tail amp_tail sky130_fd_pr__pfet_01v8_lvt L=1 W=200 nf=8
+ ad=29 as=36.25 pd=202.32 ps=252.9 nrd=0.00145 nrs=0.00145 sa=0 sb=0 sd=0

* discriminator: its two bias diodes
vdisc vdd disc_top 0
xdisc_diode1 bias_disc bias_disc disc_top disc_top sky130_fd_pr__pfet_01v8 L=1 W=5 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0
xdisc_diode2 bias_disc bias_disc disc_top disc_top sky130_fd_pr__pfet_01v8 L=1 W=5 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0

* amplifier's reset replica: its sink diode
vreset reset_load bias_reset 0
xreset_diode reset_load reset_load 0 0 sky130_fd_pr__nfet_01v8 L=4 W=10 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0

* DAC: its reference amplifier's tail diode, and its reference loop,
* which holds bias_dac_source at vref
vsink sink_load bias_dac_sink 0
xsink_diode sink_load sink_load 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
edac_loop dac_hold 0 vref 0 1
vsource dac_hold bias_dac_source 0

* vref: wire to the amplifier and the DAC (230 um), the DAC's reference
* pair gate (lvt 4 x 4 um) and the string's tap
cwire vref 0 23f
cdac_tap vref 0 0.14p

.options reltol=1e-6 vntol=1e-10 abstol=1e-15 gmin=1e-15

.control
set num_threads=1
set own_temp = $temp

* ----------------------------------------------------------------------
* operating points at -20, 27 and 70 C, then at the corner's own
* ----------------------------------------------------------------------
* figures kept in the const plot, which takes a name from another plot
* only once it holds that name
set figures = ( vref_v vref_cold_v vref_hot_v vref_tc_uv_per_k reset_cold_ua reset_room_ua reset_hot_ua reset_ua reset_temp_pct amp_ua disc_ua dac_source_ua dac_sink_ua supply_ua v_nominal supply dv_up dv_down )
foreach name $figures
  let {$name} = 0
end
let vref_at = vector(3)
let reset_at = vector(3)
let m = 0
foreach temperature -20 27 70
  option temp = $temperature
  op
  let const.vref_at[const.m] = v(vref)
  let const.reset_at[const.m] = -i(vreset)
  setplot const
  let m = m + 1
end
option temp = $own_temp
op

* outputs and supply current at the corner's own temperature
let vref_v = v(vref)
let vref_cold_v = const.vref_at[0]
let vref_hot_v = const.vref_at[2]
let vref_tc_uv_per_k = 1e6*(const.vref_at[2] - const.vref_at[0])/90
let reset_cold_ua = 1e6*const.reset_at[0]
let reset_room_ua = 1e6*const.reset_at[1]
let reset_hot_ua = 1e6*const.reset_at[2]
let reset_ua = -1e6*i(vreset)
let reset_temp_pct = 100*max(abs(const.reset_at[0]/const.reset_at[1] - 1), abs(const.reset_at[2]/const.reset_at[1] - 1))
let amp_ua = 1e6*i(vamp)
let disc_ua = 1e6*i(vdisc)
let dac_source_ua = 1e6*i(vsource)
let dac_sink_ua = -1e6*i(vsink)
let supply_ua = 1e6*i(vcell)
let const.v_nominal = v(vref)
let const.supply = v(vdd)
foreach name $figures
  let const.{$name} = {$name}
end

* DC supply rejection, 50 mV up and down
setplot const
let supply_up = supply + 50m
let supply_down = supply - 50m
alter vsupply dc = $&supply_up
op
let const.dv_up = v(vref) - const.v_nominal
setplot const
alter vsupply dc = $&supply_down
op
let const.dv_down = v(vref) - const.v_nominal
setplot const
alter vsupply dc = $&supply
let vref_supply_mv_per_v = 1e3*max(abs(dv_up), abs(dv_down))/50m

* ----------------------------------------------------------------------
* supply steps: largest excursion of vref from its level before them
* ----------------------------------------------------------------------
save v(vref) v(vdd)
option reltol=1e-5 vntol=1e-9
tran 20n 170u 0 100n
meas tran vref_rest find v(vref) at=9.9u
let excursion = abs(v(vref) - vref_rest)
meas tran vref_excursion max excursion from=10u to=170u
let vref_step_mv = 1e3*vref_excursion
set step_text = "$&vref_step_mv"

* ----------------------------------------------------------------------
* noise of vref, 1 kHz to 1 MHz
* ----------------------------------------------------------------------
save all
noise v(vref) vsupply dec 20 1k 1meg
let vref_noise_uv = 1e6*onoise_total
set noise_text = "$&vref_noise_uv"
setplot const
let vref_step_mv = $step_text
let vref_noise_uv = $noise_text

print vref_v vref_cold_v vref_hot_v vref_tc_uv_per_k vref_supply_mv_per_v
+ vref_step_mv vref_noise_uv reset_cold_ua reset_room_ua reset_hot_ua reset_ua
+ reset_temp_pct amp_ua disc_ua dac_source_ua dac_sink_ua supply_ua
.endc
.end
