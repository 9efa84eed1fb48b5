* ----------------------------------------------------------------------
* recovery.sp    2 pC hit, then 20 fC at 50 us, both leakage signs
* ----------------------------------------------------------------------

.include cells.spice
.include part.spice
.include trim_pins.spice

* second hit, 50 us after the first
.param qsecond=20f tsecond={tcharge+50u}
isecond 0 input pulse(0 {-qsecond/5n} {tsecond} 0.5n 0.5n 4.5n 1)

.param qcharge=2p

* gear integration: the trapezoidal rule rings on the monostable's logic
.option method=gear

.control
set num_threads=1
* rest levels, leakage out of the input
op
let vg_v = v(xdut.xcsa.vg)
let sink_vds_v = min(v(xdut.xcsa.foldl), v(xdut.xcsa.foldr))
let replica_sink_vds_v = v(xdut.xcsa.vg)
let csa_tail_vsd_v = v(vdd) - v(xdut.xcsa.tail)
let disc_tail_vsd_v = v(vdd) - v(xdut.xdisc.tail)
let tail_vsd_v = (csa_tail_vsd_v + disc_tail_vsd_v - abs(csa_tail_vsd_v - disc_tail_vsd_v))/2
let out_minus_vref_mv = 1000*(v(xdut.out) - v(xdut.vref))
let out_offset_mv = abs(out_minus_vref_mv)
let isat = @m.xdut.xcsa.xmnrs.msky130_fd_pr__nfet_01v8[id]
let isat_na = isat*1e9
set rest_current = "$&isat"
print vg_v sink_vds_v replica_sink_vds_v csa_tail_vsd_v disc_tail_vsd_v tail_vsd_v out_minus_vref_mv out_offset_mv isat_na

* One run per leakage sign, out of the input and then into it. Steps of
* 5 ns at most keep the monostable's logic resolved.
foreach sign 1 -1
  if $sign gt 0
    alterparam ileak = 1n
  else
    alterparam ileak = -1n
  end
  reset
  save v(xdut.out) v(hit) v(vdd) @m.xdut.xcsa.xmrst.msky130_fd_pr__pfet_01v8_lvt[id]
  tran 10n 56u 0 5n
  meas tran base find v(xdut.out) at=1.9u
  meas tran peak max v(xdut.out) from=2u to=6u
  meas tran before find v(xdut.out) at=51.99u
  meas tran second max v(xdut.out) from=52u to=55u
  meas tran hit_before max v(hit) from=50u to=51.99u
  meas tran hit_after max v(hit) from=52u to=55u
  meas tran rest_leak find @m.xdut.xcsa.xmrst.msky130_fd_pr__pfet_01v8_lvt[id] at=1.9u
  meas tran discharge find @m.xdut.xcsa.xmrst.msky130_fd_pr__pfet_01v8_lvt[id] at=6u
  let gain_v_per_fc = (second - before)/20
  let residual = abs(before - base)/gain_v_per_fc
  let edge = (hit_before lt v(vdd)[0]/2) * (hit_after gt v(vdd)[0]/2)
  let discharge_ratio = abs(discharge)/$rest_current
  let swing = peak - base
  echo "leakage sign $sign: residual $&residual fC, edge $&edge, discharge/isat $&discharge_ratio, swing $&swing V"
  if $sign gt 0
    set residual_pos = "$&residual"
    set edge_pos = "$&edge"
    set ratio_pos = "$&discharge_ratio"
  else
    set residual_neg = "$&residual"
    set edge_neg = "$&edge"
    set ratio_neg = "$&discharge_ratio"
  end
end

* worst of the two signs
let residual_fc = ($residual_pos + $residual_neg + abs($residual_pos - $residual_neg))/2
let second_edge = ($edge_pos + $edge_neg - abs($edge_pos - $edge_neg))/2
let error_pos = abs($ratio_pos - 1)
let error_neg = abs($ratio_neg - 1)
let discharge_error_pct = 100*(error_pos + error_neg + abs(error_pos - error_neg))/2
print residual_fc second_edge discharge_error_pct
.endc

.end
