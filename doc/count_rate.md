# Count rate: the route and its analysis

This note gives the analysis that chose how the channel counts at a microchannel-plate analyser's rate (design review R23 and R25; plan, revision 4, section 8.1), with the figures that it predicts beside those measured.

## 1. What sets the dead time

Two pulses give two hits when the first has left the discriminator, so the shortest spacing is the first pulse's time over threshold, plus the discriminator's release and the one-shot's re-arm. The time over threshold follows the reset: a pulse below the reset's saturation charge decays with the rest time constant R_rest Cf, and above it the reset discharges at its saturation current I_sat, so for a charge Q and a threshold Q_t

- Q below Q_s = I_sat R_rest Cf: t = R_rest Cf ln(Q/Q_t),
- Q above Q_s: t = (Q - Q_s)/I_sat + R_rest Cf ln(Q_s/Q_t).

The same rest resistance turns detector leakage into a baseline shift of I_leak R_rest, which moves the threshold by I_leak R_rest over the charge gain.

The built channel had R_rest Cf = 0.74 us and I_sat = 253 nA at tt (plan, section 8.1). With the model's equations and a 9 fC threshold, that predicts 0.84 us over threshold for 20 fC, 2.9 us for 200 fC and 10 us for 2 pC, and with the discriminator's release of 330 ns, pair spacings of about 1.2 us and 3.2 us: the review measured 0.9 to 1.45 us and 2 to 5 us.

## 2. The two routes

(a) A faster reset. Raising I_sat about tenfold cuts R_rest about tenfold too (the reset is a weak-inversion triode device, whose rest resistance is its thermal voltage over its current), so the time over threshold, the discharge time and the leakage shift all fall by the same factor. Its costs: the ballistic deficit then depends on charge, since a small pulse decays while it rises and a large one saturates the reset, which bends the charge gain (the linearity row at ss, 2%); the reset's own noise current grows with its current; and the amplifier must source the replica's larger current, which sets its rest offset.

(b) A pole-zero cancelled CR network before the discriminator. It shortens the discriminator's pulse to the CR time constant whatever the reset, and holds the baseline against leakage and the amplifier's offset. Its costs: the zero matches the reset's small-signal pole only, so a saturated hit, whose constant-current discharge lasts (Q - Q_s)/I_sat, leaves a negative plateau for that time, 7.9 us for 2 pC at the built I_sat, during which small hits are hidden; the cancellation follows the reset's corner spread and its non-linearity; and the network's resistor adds noise at the discriminator's input and a second reference node to keep with the DAC's tap.

Route (a) was chosen. Route (b) would have needed the faster reset anyway, to keep the plateau after a 2 pC hit short, and (a) alone also meets the leakage row, which (b) meets only by a second network. The trade of (a) against linearity and noise was measured before it was taken (doc/failures.md, entries 36, 37 and 40).

## 3. Predicted and measured

The reset now carries a 0.9 uA replica and Mrst is three replicas wide. The model bench fits the model's equations to the extracted amplifier's peaks at tt: Cf 4.54 pF, R_rest 7.6 kOhm, I_sat 2.66 uA, rise 7.9 ns (model bench at tt in the whole signoff run of commit af1a154). With a 9 fC threshold and the discriminator's release and re-arm from its block run (33 ns and 18 ns), they predict the spacings in the next table; the measured ones come from the hit-count bench on the extracted amplifier (bisection of the spacing, five halvings, in the whole signoff run of the clean-clone CI of commit 2855d57, with the time-step guards of the failures record, entry 46; its model fit reads R_rest 8.0 kOhm and rise 8.4 ns, the rest as above).

| Pair | Predicted time over threshold (ns) | Predicted spacing (ns) | Measured spacing, tt (ns) | Measured, all corners (ns) |
|---|---|---|---|---|
| 20 fC | 46 | 97 | 151 | 121 to 182 |
| 200 fC | 152 | 203 | 333 | 242 to 424 |
| 2 pC | 826 | 877 | 725 | 648 to 879 |

The 200 fC spacing is longer than predicted: a pulse twenty times over threshold drives the discriminator's stages far into saturation, and its release takes longer than the 33 ns measured with a pulse twice over threshold. The 2 pC spacing is shorter than predicted: the model's reset law, one saturating exponential fitted to the amplifier's peaks, is not fitted to the end of a saturated discharge, where the transistors come down faster.

The leakage shift is predicted at the ratio of the rest resistances, 0.97 fC per nA divided by about ten, so about 0.1 fC per nA at tt; the channel bench measures -0.107 fC per nA at tt and -0.117 at ss (extracted), against at most 0.25.

At 10^6 counts a second, a paralyzable dead time of 0.33 us records exp(-0.33) = 72% of 200 fC counts, against about 5% for the built channel's 3 us; the goal of 250 ns (78%) is met at ss_cap_low (242 ns) and missed at tt (333 ns), ss (424 ns) and ff (273 ns), and its miss is listed in signoff/pending.

## 4. What it cost

- Linearity: integral error 1.26% at ss and 1.16% at ss_cap_low, against 2% (extracted).
- Noise: the reset is now the largest share of the ENC at ss; the total is 806 e at ss (extracted), within the 900 e stretch, after the attempts in doc/failures.md, entry 40.
- Rest offset: the amplifier sources the replica's 0.9 uA and rests 0.6 to 1.75 mV below vref (goal at most 2 mV); the trim takes it up.
- Power: 343 uW at tt against 360 uW.
