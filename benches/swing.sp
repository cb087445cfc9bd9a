* OTA swing bench: differential output range over which the incremental gain holds, and the output common mode at its edges

VSUPPLY vdd 0 {vdd}
VREF vcm 0 0.8
IREF vdd ibias 10u
X1 vdd 0 inp inn outp outn vcm ibias cmc cmc ota
CLOADP outp 0 {cload}
CLOADN outn 0 {cload}

* unity loop of the ac bench with a differential term in the level shifts, so the loop sets v(outp) - v(outn)
* to the swept value whatever the offset
VSWEEP sweep 0 0
VSHIFTP shiftp outp 0.25
VSHIFTN shiftn outn 0.25
ESWEEPN inn shiftp sweep 0 -0.5
ESWEEPP inp shiftn sweep 0 0.5

* The OTA's own input difference is microvolts, so node voltages must converge far below the default tolerance.
.options reltol=1e-7 vntol=1e-12 abstol=1e-15
.csparam gain_floor_db={gain_floor_db}

.control
dc vsweep -1.2 1.2 0.05
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
let cm = (v(outp) + v(outn)) / 2
let points = length(vod)

* incremental gain between neighbouring points, at their mean output
* Where the gain is near 1e6 the input step is within the solver's tolerance and can read zero or
* negative, so a rising output over a flat input counts as far above any floor. An output that does not
* rise has lost the loop and counts as far under it.
let steps = points - 1
let mid = vector(steps)
let gain_db = vector(steps)
let i = 0
while i < steps
  let mid[i] = (vod[i] + vod[i + 1]) / 2
  let rise_out = vod[i + 1] - vod[i]
  let rise_in = vid[i + 1] - vid[i]
  let gain_db[i] = -1000
  if rise_out > 0
    let gain_db[i] = 1000
    if rise_in > 0
      let gain_db[i] = db(rise_out / rise_in)
    end
  end
  let i = i + 1
end

* the step nearest zero differential output is the centre
let centre = 0
let i = 1
while i < steps
  if abs(mid[i]) < abs(mid[centre])
    let centre = i
  end
  let i = i + 1
end

* walk out from the centre to the first step under the floor on each side; a side that never falls under
* it within the sweep leaves its edge unset, and the measures below then fail
let high_edge_v = 0
let low_edge_v = 0
let found_high = 0
let found_low = 0
if gain_db[centre] < gain_floor_db
  let found_high = 1
  let found_low = 1
else
  let i = centre
  while i < steps - 1
    if gain_db[i + 1] < gain_floor_db
      let high_edge_v = mid[i] + (gain_floor_db - gain_db[i]) * (mid[i + 1] - mid[i]) / (gain_db[i + 1] - gain_db[i])
      let found_high = 1
      break
    end
    let i = i + 1
  end
  let i = centre
  while i > 0
    if gain_db[i - 1] < gain_floor_db
      let low_edge_v = mid[i] + (gain_floor_db - gain_db[i]) * (mid[i - 1] - mid[i]) / (gain_db[i - 1] - gain_db[i])
      let found_low = 1
      break
    end
    let i = i - 1
  end
end

* the widest span centred on zero output that both edges allow
let half_span = high_edge_v
if -low_edge_v < half_span
  let half_span = -low_edge_v
end
if half_span < 0
  let half_span = 0
end
let span_low = -half_span
let span_high = half_span
if found_high * found_low = 1
  let range_vpp = 2 * half_span
  print range_vpp
  print low_edge_v
  print high_edge_v
  meas dc cm_low_edge_v find cm when vod=$&span_low
  meas dc cm_high_edge_v find cm when vod=$&span_high
else
  echo swing: the gain stays above the floor to the end of the sweep, so an edge is not found
end
.endc
.end
