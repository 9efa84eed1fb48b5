* ----------------------------------------------------------------------
* dac.sp    DAC step, range, linearity and settling
* ----------------------------------------------------------------------

.include ../build/xschem/dac.spice

* supply
vsupply vdd 0 {vdd}

* code drivers, 1 kOhm source, 2 ns edges
* step 63 to 64 at 1 us and back at 3 us; the dc values serve the code sweep
vcode0 drive0 0 dc 0 pulse({vdd} 0 1u 2n 2n 2u 10u)
vcode1 drive1 0 dc 0 pulse({vdd} 0 1u 2n 2n 2u 10u)
vcode2 drive2 0 dc 0 pulse({vdd} 0 1u 2n 2n 2u 10u)
vcode3 drive3 0 dc 0 pulse({vdd} 0 1u 2n 2n 2u 10u)
vcode4 drive4 0 dc 0 pulse({vdd} 0 1u 2n 2n 2u 10u)
vcode5 drive5 0 dc 0 pulse({vdd} 0 1u 2n 2n 2u 10u)
vcode6 drive6 0 dc 0 pulse(0 {vdd} 1u 2n 2n 2u 10u)
rcode0 drive0 code0 1k
rcode1 drive1 code1 1k
rcode2 drive2 code2 1k
rcode3 drive3 code3 1k
rcode4 drive4 code4 1k
rcode5 drive5 code5 1k
rcode6 drive6 code6 1k

* bias currents
ibias_source bias_source 0 1u
ibias_sink 0 bias_sink 1u

* vref with the bias cell's output impedance
vref_source vref_ideal 0 0.70
rvref vref_ideal vref 5k

* discriminator input: 60 fF and the gate-drain coupling of an 8 x 5 um
* lvt PMOS (0.18 fF at tt in an ac run of the kit model)
cload vth 0 60f
ccoupling vth 0 0.18f

* test current for the output resistance, zero but in that run
itest 0 vth dc 0

x1 code6 code5 code4 code3 code2 code1 code0 vref bias_source bias_sink vth vdd 0 dac

* tight tolerances: one step is 200 uV, the settling band 20 uV
.options reltol=1e-6 vntol=1e-10 abstol=1e-15 gmin=1e-15

.control
set num_threads=1
save v(vth) v(vref) v(vdd) v(bias_source) v(bias_sink) i(vsupply) @m.x1.xsource_out.msky130_fd_pr__pfet_01v8_lvt[id] @m.x1.xsink_out.msky130_fd_pr__nfet_01v8[id]

* supply level for the code sweep
op
let supply = v(vdd)
set vhigh = "$&supply"

* code sweep, one operating point per code
setplot const
let vcode = vector(128)
let vrefcode = vector(128)
let code = 0
while code < 128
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
  let const.vcode[const.code] = v(vth)
  let const.vrefcode[const.code] = v(vref)
  setplot const
  let code = code + 1
end

* step, range and linearity, endpoint fit
let lsb = (vcode[127] - vcode[0])/127
let lsb_uv = 1e6*lsb
let vth_code0_mv = 1e3*(vcode[0] - vrefcode[0])
let vth_code127_mv = 1e3*(vcode[127] - vrefcode[127])
let tap50_offset_uv = 1e6*(vcode[50] - vrefcode[50])
let steps = vector(127)
let k = 0
while k < 127
  let steps[k] = vcode[k+1] - vcode[k]
  let k = k + 1
end
let dnl = steps/lsb - 1
let dnl_lsb = vecmax(abs(dnl))
let index = vector(128)
let inl = (vcode - vcode[0] - index*lsb)/lsb
let inl_lsb = vecmax(abs(inl))
echo "lsb_uv = $&lsb_uv"
echo "vth_code0_mv = $&vth_code0_mv"
echo "vth_code127_mv = $&vth_code127_mv"
echo "tap50_offset_uv = $&tap50_offset_uv"
echo "dnl_lsb = $&dnl_lsb"
echo "inl_lsb = $&inl_lsb"

* string current, top against bottom, and output resistance at code 127,
* the highest tap and so the least switch overdrive, over the vref window
let vref_levels = vector(3)
let vref_levels[0] = 0.65
let vref_levels[1] = 0.70
let vref_levels[2] = 0.80
let imbalance = vector(3)
let current_top = vector(3)
let resistance = vector(3)
let bias_source_v = 0
let bias_sink_v = 0
let k = 0
while k < 3
  let level = vref_levels[k]
  alter vref_source dc = $&level
  alter itest dc = 0
  op
  let const.current_top[const.k] = @m.x1.xsource_out.msky130_fd_pr__pfet_01v8_lvt[id]
  let const.imbalance[const.k] = 100*(@m.x1.xsource_out.msky130_fd_pr__pfet_01v8_lvt[id] - @m.x1.xsink_out.msky130_fd_pr__nfet_01v8[id])/@m.x1.xsource_out.msky130_fd_pr__pfet_01v8_lvt[id]
  let const.resistance[const.k] = v(vth)
  if const.k = 1
    let const.bias_source_v = v(bias_source)
    let const.bias_sink_v = v(bias_sink)
  end
  alter itest dc = 10n
  op
  let const.resistance[const.k] = (v(vth) - const.resistance[const.k])/10n
  setplot const
  let k = k + 1
end
alter itest dc = 0
alter vref_source dc = 0.70
let string_ua = 1e6*current_top[1]
let imbalance_pct = vecmax(abs(imbalance))
let output_kohm = 1e-3*vecmax(resistance)
echo "string_ua = $&string_ua"
echo "imbalance_pct = $&imbalance_pct"
echo "output_kohm = $&output_kohm"
echo "bias_source_v = $&bias_source_v"
echo "bias_sink_v = $&bias_sink_v"

* settling, 63 to 64 at 1 us and back at 3 us
let high = $vhigh
alter vcode0 dc = $&high
alter vcode1 dc = $&high
alter vcode2 dc = $&high
alter vcode3 dc = $&high
alter vcode4 dc = $&high
alter vcode5 dc = $&high
alter vcode6 dc = 0
tran 1n 5u
* a measure that fails leaves its vector undefined, and the lets below stop the run
meas tran supply_current avg i(vsupply) from=0.5u to=0.95u
meas tran before_step find v(vth) at=0.95u
meas tran settled_up find v(vth) at=2.9u
meas tran settled_down find v(vth) at=4.9u
let deviation_up = abs(v(vth) - settled_up)
let deviation_down = abs(v(vth) - settled_down)
meas tran kick_up max deviation_up from=1u to=2.9u
meas tran kick_down max deviation_down from=3u to=4.9u
meas tran last_up when deviation_up=20u cross=last from=1u to=2.9u
meas tran last_down when deviation_down=20u cross=last from=3u to=4.9u
meas tran left_up find deviation_up at=2u
meas tran left_down find deviation_down at=4u
let settle_ns = 1e9*max(last_up - 1u, last_down - 3u)
let disturb_uv = 1e6*max(left_up, left_down)
let kick_mv = 1e3*max(kick_up, kick_down)
let step_uv = 1e6*(settled_up - before_step)
let supply_ua = -1e6*supply_current
echo "settle_ns = $&settle_ns"
echo "disturb_uv = $&disturb_uv"
echo "kick_mv = $&kick_mv"
echo "step_uv = $&step_uv"
echo "supply_ua = $&supply_ua"
.endc
.end
