# ----------------------------------------------------------------------
# bisection.sh    channel threshold by bisection, as ngspice control lines
# ----------------------------------------------------------------------

# The deck holds the channel's part with its trim pins at {trim} and its
# detector pulse of {qcharge} at 0.5 us, the sequencer idle.

# bisection LABEL CODE LOW HIGH STEPS TEMPERATURE: control lines that
# bisect the detector charge in fC between LOW and HIGH and print
# LABEL_fc and LABEL_above_v, the DAC's distance above the baseline. A
# hit counts within 1 us of the pulse, as in the sequencer's vote, and a
# comparator already high before the pulse counts as fired. A result at
# either end of the range is refused, since the threshold may lie beyond.
# The fixture's time-step guard holds steps near 1 ns through the
# amplifier's rise, so the longest step elsewhere is 20 ns.
bisection() {
  local label=$1 code=$2 low=$3 high=$4 steps=$5 temperature=$6
  cat <<EOF
alterparam trim = $code
setplot const
let low = $low
let high = $high
let index = 0
let charge = 0
let above = 0
while const.index lt $steps
  let const.charge = 0.5e-15*(const.low + const.high)
  alterparam qcharge = \$&const.charge
  reset
  option temp=$temperature
  save v(hit) v(level) v(vdd) v(xdut.out) v(xdut.xcore.vth)
  tran 20n 1.5u 0 20n
  meas tran hit_max max v(hit) from=0.5u to=1.5u
  meas tran level_before find v(level) at=0.49u
  meas tran vth_before find v(xdut.xcore.vth) at=0.49u
  meas tran out_before find v(xdut.out) at=0.49u
  let const.above = vth_before - out_before
  let fired = ((hit_max gt v(vdd)[0]/2) + (level_before gt v(vdd)[0]/2)) gt 0
  if fired
    let const.high = 0.5*(const.low + const.high)
  else
    let const.low = 0.5*(const.low + const.high)
  end
  let const.index = const.index + 1
  destroy
end
if (const.low eq $low) or (const.high eq $high)
  echo "error: the threshold at code $code lies outside $low to $high fC"
  quit 1
end
let ${label}_fc = 0.5*(const.low + const.high)
let ${label}_above_v = const.above
print ${label}_fc ${label}_above_v
EOF
}
