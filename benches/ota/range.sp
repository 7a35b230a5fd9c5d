residue amplifier output range from each output's own gain over a sweep of the differential output
.include $ROOT/designs/ota_sky130.param

Vdd vdd 0 {vdd}
Ib vdd ib {ibias}
Vcm vcm 0 {vdd/2}
Vcmin cmin 0 {vcm_in}

X1 vdd 0 inp inn outp outn ib vcm cm cm ota
CLp outp 0 1p
CLn outn 0 1p

* unity-gain differential loop around the reference
Vref ref 0 0 ac 1
Eod od 0 outp outn 1
Egap gap 0 ref od 1
Einp inp cmin gap 0 0.5
Einn inn cmin gap 0 -0.5

.control
* each point of the sweep falls back on gmin stepping with the kit models. noopiter skips the plain newton
* attempt before it, which takes a third off the run.
option noopiter
op
let idd_ma = -1000*i(vdd)
print idd_ma

* reference from -vdd to vdd in 40 points, the fewest of the bench table, since each point falls back on gmin
* stepping under the sign-off's ngspice settings
let step = 2*v(vdd)/39
let first = -v(vdd)
let last = v(vdd) + step/2
dc vref $&first $&last $&step

* each output's own gain against the differential input. the loop solves that input far more finely than
* the default tolerances, and a reltol of 1e-6 left the swing unchanged to five digits.
let vid = v(inp) - v(inn)
let gain_p = deriv(v(outp))/deriv(vid)
let gain_n = -deriv(v(outn))/deriv(vid)
let level_p = v(outp)
let level_n = v(outn)
let points = length(level_p)

* half the balanced single-ended gain, a quarter of the peak differential gain
let threshold = vecmax(gain_p + gain_n)/4

* span of each output about its own peak, its edges interpolated in its own voltage
let spans = vector(2)
let side = 0
while side < 2
  if side = 0
    let gain = gain_p
    let level = level_p
  else
    let gain = gain_n
    let level = level_n
  end
  let peak = 0
  let k = 1
  while k < points
    if gain[k] > gain[peak]
      let peak = k
    end
    let k = k + 1
  end
  let low = peak
  while low > 0
    if gain[low - 1] < threshold
      break
    end
    let low = low - 1
  end
  let edge_low = level[low]
  if low > 0
    let share = (threshold - gain[low - 1])/(gain[low] - gain[low - 1])
    let edge_low = level[low - 1] + share*(level[low] - level[low - 1])
  end
  let high = peak
  while high < points - 1
    if gain[high + 1] < threshold
      break
    end
    let high = high + 1
  end
  let edge_high = level[high]
  if high < points - 1
    let share = (threshold - gain[high + 1])/(gain[high] - gain[high + 1])
    let edge_high = level[high + 1] + share*(level[high] - level[high + 1])
  end
  let spans[side] = abs(edge_high - edge_low)
  let side = side + 1
end
let swing_vpp = 2*vecmin(spans)
print swing_vpp
.endc

.end
