* ----------------------------------------------------------------------
* linearity.sp    charge gain from 10 fC to 2 pC, best-fit line
* ----------------------------------------------------------------------

.include cells.spice
.include part.spice
.include trim_pins.spice

.control
set num_threads=1
save v(xdut.out)
set wr_singlescale
set wr_vecnames

* peak output for each charge, one short run each; the part's time-step
* guard holds the rise, and steps of 20 ns elsewhere read the gain and
* the integral error as 2 ns steps did, within 0.005 % of full scale
set peaks = ( )
foreach charge 10 20 50 100 200 500 1000 1500 2000
  alterparam qcharge = {$charge*1e-15}
  reset
  tran 2n 3u 0 20n
  meas tran base find v(xdut.out) at=1.9u
  meas tran peak max v(xdut.out) from=2u to=3u
  let height = peak - base
  echo "charge $charge fC: peak $&height V"
  set peaks = ( $peaks $&height )

  * pulses of the datasheet
  if ($charge = 10) or ($charge = 2000)
    wrdata pulse_{$charge}fc.txt v(xdut.out)
  end
end

* least-squares line through the peaks
setplot const
let heights = vector(9)
let q = vector(9)
set index = 0
foreach value $peaks
  let heights[$index] = $value
  let index_next = $index + 1
  set index = "$&index_next"
end
compose q values 10 20 50 100 200 500 1000 1500 2000
let slope = (mean(q*heights) - mean(q)*mean(heights))/(mean(q*q) - mean(q)^2)
let offset = mean(heights) - slope*mean(q)
let error = heights - (slope*q + offset)
let full_scale = slope*2000 + offset
let inl_pct = 100*vecmax(abs(error))/full_scale
let gain_mv_per_fc = slope*1000
print gain_mv_per_fc inl_pct
.endc

.end
