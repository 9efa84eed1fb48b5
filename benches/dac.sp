* ----------------------------------------------------------------------
* dac.sp    DAC step, drift, linearity, settling, loop and half step
* ----------------------------------------------------------------------

.include ../build/xschem/dac.spice
.include ../build/xschem/bias.spice
.include ../spice/wire_loads.spice

* supplies, the DAC's apart from the bias cell's
vsupply vdd 0 {vdd}
vsupply_bias vdd_bias 0 {vdd}

* code drivers, 1 kOhm source, 2 ns edges
* code 63, then 64 from 0.3 us to 0.8 us; the dc values serve the decode check
vcode0 drive0 0 dc {vdd} pulse({vdd} 0 0.3u 2n 2n 0.5u 10u)
vcode1 drive1 0 dc {vdd} pulse({vdd} 0 0.3u 2n 2n 0.5u 10u)
vcode2 drive2 0 dc {vdd} pulse({vdd} 0 0.3u 2n 2n 0.5u 10u)
vcode3 drive3 0 dc {vdd} pulse({vdd} 0 0.3u 2n 2n 0.5u 10u)
vcode4 drive4 0 dc {vdd} pulse({vdd} 0 0.3u 2n 2n 0.5u 10u)
vcode5 drive5 0 dc {vdd} pulse({vdd} 0 0.3u 2n 2n 0.5u 10u)
vcode6 drive6 0 dc 0 pulse(0 {vdd} 0.3u 2n 2n 0.5u 10u)
rcode0 drive0 code0 1k
rcode1 drive1 code1 1k
rcode2 drive2 code2 1k
rcode3 drive3 code3 1k
rcode4 drive4 code4 1k
rcode5 drive5 code5 1k
rcode6 drive6 code6 1k

* half: low, then high from 3 us to 4 us; low in every operating point
* but the half-step one
vhalf drive_half 0 dc 0 pulse(0 {vdd} 3u 2n 2n 1u 10u)
rhalf drive_half half 1k

* bias cell, its other outputs on stand-ins for the diodes that they feed
xbias vref bias_amp bias_reset bias_disc bias_dac_source bias_dac_sink vdd_bias 0 bias
xamp_diode bias_amp bias_amp vdd_bias vdd_bias sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xreset_diode bias_reset bias_reset 0 0 sky130_fd_pr__nfet_01v8 L=4 W=10 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xdisc_diode bias_disc bias_disc vdd_bias vdd_bias sky130_fd_pr__pfet_01v8 L=1 W=10 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0

* discriminator input: 60 fF and the gate-drain coupling of an 8 x 5 um
* lvt PMOS (0.18 fF at tt in an ac run of the kit model)
cload vth 0 60f
ccoupling vth 0 0.18f

* test current for the output resistance, zero but in that run
itest 0 vth dc 0

* The loop's step response: 50 nA into its reference node at 1.3 us. The
* pass devices then carry 50 nA less, and the string gate's overshoot
* past its new level shows the loop's damping.
idisturb 0 bias_dac_source pulse(0 50n 1.3u 10n 10n 10u 20u)

xdac code6 code5 code4 code3 code2 code1 code0 vref bias_dac_source bias_dac_sink
+ vth half vdd 0 dac

* estimated wire loads of the channel's nets, those outside this bench grounded
xwires 0 0 vref vth 0 0 0 0 0 0 code6 code5 code4 code3 code2 code1 code0 half
+ bias_amp bias_reset bias_disc bias_dac_source bias_dac_sink 0 channel_wires

* tight tolerances: one step is 180 uV, the settling band 20 uV
* Every operating point here ends in gmin stepping, so the plain first
* iteration is skipped; with KLU as well, this halves the run time.
.options reltol=1e-6 vntol=1e-10 abstol=1e-15 gmin=1e-15 klu noopiter

.control
set num_threads=1
set own_temp = $temp

* ----------------------------------------------------------------------
* settling, supply current, loop response and the half input's glitch
* ----------------------------------------------------------------------

* the transient runs at a looser tolerance than the operating points
save v(vdd) v(vth) v(xdac.string_gate) i(vsupply)
option reltol=1e-5 vntol=1e-9
tran 10n 5u 0 20n
option reltol=1e-6 vntol=1e-10
* A measure that fails leaves its vector undefined. The lets that use it
* then fail, and the single print at the end prints nothing.
meas tran supply_current avg i(vsupply) from=0.1u to=0.28u
meas tran before_step find v(vth) at=0.28u
meas tran settled_up find v(vth) at=0.78u
meas tran settled_down find v(vth) at=1.28u
let deviation_up = abs(v(vth) - settled_up)
let deviation_down = abs(v(vth) - settled_down)
meas tran kick_up max deviation_up from=0.3u to=0.78u
meas tran kick_down max deviation_down from=0.8u to=1.28u
meas tran last_up when deviation_up=20u cross=last from=0.3u to=0.78u
meas tran last_down when deviation_down=20u cross=last from=0.8u to=1.28u
meas tran left_up find deviation_up at=0.55u
meas tran left_down find deviation_down at=1.05u
meas tran gate_before find v(xdac.string_gate) at=1.29u
meas tran gate_after find v(xdac.string_gate) at=2.8u
meas tran gate_peak max v(xdac.string_gate) from=1.3u to=2.8u
let settle_ns = 1e9*max(last_up - 0.3u, last_down - 0.8u)
let disturb_uv = 1e6*max(left_up, left_down)
let kick_mv = 1e3*max(kick_up, kick_down)
let step_uv = 1e6*(settled_up - before_step)
let dac_supply_ua = -1e6*supply_current
let gate_shift_mv = 1e3*(gate_after - gate_before)
let loop_overshoot_pct = 100*(gate_peak - gate_after)/(gate_after - gate_before)
let supply = v(vdd)[0]

* half at code 63: up at 3 us, down at 4 us; settled within 5 uV of the
* level 0.95 us after each edge
meas tran half_low_before find v(vth) at=2.99u
meas tran half_high_level find v(vth) at=3.95u
meas tran half_low_after find v(vth) at=4.95u
let deviation_half_up = abs(v(vth) - half_high_level)
let deviation_half_down = abs(v(vth) - half_low_after)
meas tran half_kick_up max deviation_half_up from=3u to=3.95u
meas tran half_kick_down max deviation_half_down from=4u to=4.95u
meas tran half_last_up when deviation_half_up=5u cross=last from=3u to=3.95u
meas tran half_last_down when deviation_half_down=5u cross=last from=4u to=4.95u
let half_settle_ns = 1e9*max(half_last_up - 3u, half_last_down - 4u)
let half_glitch_uv = 1e6*max(half_kick_up, half_kick_down)
let half_tran_uv = 1e6*(half_low_before - half_high_level)
let half_return_uv = 1e6*abs(half_low_after - half_low_before)
set half_settle_text = "$&half_settle_ns"
set half_glitch_text = "$&half_glitch_uv"
set half_tran_text = "$&half_tran_uv"
set half_return_text = "$&half_return_uv"
set settle_text = "$&settle_ns"
set disturb_text = "$&disturb_uv"
set kick_text = "$&kick_mv"
set step_text = "$&step_uv"
set gate_shift_text = "$&gate_shift_mv"
set overshoot_text = "$&loop_overshoot_pct"
set dac_supply_text = "$&dac_supply_ua"
set vhigh = "$&supply"

* ----------------------------------------------------------------------
* decode check: every bit both ways (42, 85) and the ends
* ----------------------------------------------------------------------

* Loops run in the small const plot, since a loop in a plot of every
* node runs ten times slower. Nodes are read from the operating points
* by their plot's name.
save all
setplot const
let codes = vector(4)
let codes[0] = 0
let codes[1] = 42
let codes[2] = 85
let codes[3] = 127
let decoded = vector(4)
let vth_loaded = 0
let n = 0
while n lt 4
  let code = codes[n]
  let bit0 = $vhigh*(code - 2*floor(code/2))
  let bit1 = $vhigh*(floor(code/2) - 2*floor(code/4))
  let bit2 = $vhigh*(floor(code/4) - 2*floor(code/8))
  let bit3 = $vhigh*(floor(code/8) - 2*floor(code/16))
  let bit4 = $vhigh*(floor(code/16) - 2*floor(code/32))
  let bit5 = $vhigh*(floor(code/32) - 2*floor(code/64))
  let bit6 = $vhigh*floor(code/64)
  alter vcode0 dc = $&bit0
  alter vcode1 dc = $&bit1
  alter vcode2 dc = $&bit2
  alter vcode3 dc = $&bit3
  alter vcode4 dc = $&bit4
  alter vcode5 dc = $&bit5
  alter vcode6 dc = $&bit6
  op
  let const.decoded[const.n] = v(vth)
  setplot const
  let n = n + 1
end

* output resistance at code 127, the highest tap and so the least
* switch overdrive
alter itest dc = 10n
op
let const.vth_loaded = v(vth)
setplot const
alter itest dc = 0
let output_kohm = 1e-3*(vth_loaded - decoded[3])/10n

* ----------------------------------------------------------------------
* every tap at 27, -20 and 70 C and the corner's own temperature
* ----------------------------------------------------------------------

* No current flows in the switch tree at DC, so one operating point gives
* every code's level as its tap; tap 50 sits on vref through tie_low. The
* corner's own temperature is run again only when it is none of the
* three.
let lsb_at = vector(4)
let vref_at = vector(4)
let string_at = vector(4)
let own = $own_temp
let own_index = -1
let m = 0
foreach temperature 27 -20 70 $own_temp
  if m eq 3
    if own_index ge 0
      break
    end
  end
  option temp = $temperature
  op
  set opplot = $curplot
  setplot const
  let taps = vector(128)
  let k = 0
  while k lt 128
    let taps[k] = "{$opplot}.xdac.t[$&k]"
    let k = k + 1
  end
  let lsb_at[m] = (taps[127] - taps[0])/127
  let vref_at[m] = {$opplot}.vref
  let string_at[m] = @m.xdac.xsource_out.msky130_fd_pr__pfet_01v8_lvt[id]
  let here = $temperature
  if abs(here - own) lt 0.01
    if own_index lt 0
      let own_index = m
      let own_taps = taps
      let sink_current = @m.xdac.xsink_out.msky130_fd_pr__nfet_01v8[id]
      let tail_feed = @m.xbias.xmok.msky130_fd_pr__pfet_01v8_lvt[id]
      let reference_share = @m.xbias.xmos.msky130_fd_pr__nfet_01v8[id]
      let reference_offset = {$opplot}.bias_dac_source - vref_at[m]
      let tail_level = {$opplot}.xdac.tail
      let tie_low_offset = taps[50] - vref_at[m]
    end
  end
  let m = m + 1
end

* every tap again with half high, at the corner's own temperature
option temp = $own_temp
alter vhalf dc = $vhigh
op
set opplot = $curplot
setplot const
let half_taps = vector(128)
let k = 0
while k lt 128
  let half_taps[k] = "{$opplot}.xdac.t[$&k]"
  let k = k + 1
end
let tie_high_offset = {$opplot}.xdac.half_tap - {$opplot}.vref
alter vhalf dc = 0

* vref moves with temperature in the bias cell, so equal levels would
* mean that the temperature never changed
if abs(vref_at[1] - vref_at[2]) lt 1m
  echo "error: vref is the same at -20 and 70 C, so the temperature did not change"
  quit 1
end

* ----------------------------------------------------------------------
* figures
* ----------------------------------------------------------------------

* step, range and linearity, endpoint fit
let lsb = lsb_at[own_index]
let lsb_uv = 1e6*lsb
let vth_code0_mv = 1e3*(own_taps[0] - own_taps[50])
let vth_code127_mv = 1e3*(own_taps[127] - own_taps[50])
let steps = own_taps[1,127] - own_taps[0,126]
let dnl_lsb = vecmax(abs(steps/lsb - 1))
let index = vector(128)
let inl_lsb = vecmax(abs((own_taps - own_taps[0] - index*lsb)/lsb))

* smallest step over the codes that the search uses, 32 to 127
let min_step_uv = 1e6*vecmin(steps[32,126])

* drift from 27 C on the same part
let step_27_uv = 1e6*lsb_at[0]
let step_cold_uv = 1e6*lsb_at[1]
let step_hot_uv = 1e6*lsb_at[2]
let step_cold_pct = 100*(lsb_at[1]/lsb_at[0] - 1)
let step_hot_pct = 100*(lsb_at[2]/lsb_at[0] - 1)
let step_drift_pct = max(abs(step_cold_pct), abs(step_hot_pct))
let vref_v = vref_at[own_index]
let vref_cold_v = vref_at[1]
let vref_hot_v = vref_at[2]

* decoded levels against their taps
let expected = vector(4)
let n = 0
while n lt 4
  let code = codes[n]
  let expected[n] = own_taps[code]
  let n = n + 1
end
let decode_error_uv = 1e6*vecmax(abs(decoded - expected))

* half step: every tap's fall with half high, over the step; tap 50's
* offset from vref through tie_low (none before the half input), and
* half_tap's through tie_high
let half_shift = own_taps - half_taps
let half_step_lsb = mean(half_shift)/lsb
let half_step_min_lsb = vecmin(half_shift)/lsb
let half_step_max_lsb = vecmax(half_shift)/lsb
let tie_low_uv = 1e6*tie_low_offset
let tie_high_uv = 1e6*tie_high_offset

* string current, top against bottom, whose difference flows into vref
let source_current = abs(string_at[own_index])
let string_ua = 1e6*source_current
let string_cold_ua = 1e6*abs(string_at[1])
let string_hot_ua = 1e6*abs(string_at[2])
let imbalance_pct = 100*abs(source_current - abs(sink_current))/source_current
let reference_share_ua = 1e6*abs(reference_share)
let reference_offset_mv = 1e3*reference_offset
let tail_v = tail_level
let supply_ua = $dac_supply_text + 1e6*abs(tail_feed)

* transient figures, back from their plot
let settle_ns = $settle_text
let disturb_uv = $disturb_text
let kick_mv = $kick_text
let step_uv = $step_text
let gate_shift_mv = $gate_shift_text
let loop_overshoot_pct = $overshoot_text
let half_settle_ns = $half_settle_text
let half_glitch_uv = $half_glitch_text
let half_tran_uv = $half_tran_text
let half_return_uv = $half_return_text

* One print for every figure: where any of them is missing, ngspice
* prints none.
print lsb_uv vth_code0_mv vth_code127_mv dnl_lsb inl_lsb min_step_uv
+ step_27_uv step_cold_uv step_hot_uv step_cold_pct step_hot_pct step_drift_pct
+ vref_v vref_cold_v vref_hot_v decode_error_uv output_kohm
+ string_ua string_cold_ua string_hot_ua imbalance_pct reference_share_ua
+ reference_offset_mv tail_v supply_ua settle_ns disturb_uv kick_mv step_uv
+ gate_shift_mv loop_overshoot_pct
+ half_step_lsb half_step_min_lsb half_step_max_lsb tie_low_uv tie_high_uv
+ half_settle_ns half_glitch_uv half_tran_uv half_return_uv
.endc
.end
