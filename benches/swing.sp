* OTA swing bench: differential output range over which the incremental gain holds, and the output common mode at its edges

VSUPPLY vdd 0 {vdd}
VREF vcm 0 0.8
IREF vdd ibias 10u
X1 vdd 0 inp inn outp outn vcm ibias cmc cmc ota
CLOADP outp 0 {cload}
CLOADN outn 0 {cload}

* unity loop of the ac bench with a differential term in the level shifts, so the loop sets v(outp) - v(outn)
* to the swept value whatever the offset; the control block gives VSWEEP its ramps
VSWEEP sweep 0 pwl(0 0 1 0)
VSHIFTP shiftp outp 0.25
VSHIFTN shiftn outn 0.25
ESWEEPN inn shiftp sweep 0 -0.5
ESWEEPP inp shiftn sweep 0 0.5

* The first operating point starts from the outputs and the sense node at VCM, so that it is the circuit's.
.nodeset v(outp)=0.8 v(outn)=0.8 v(x1.sm)=0.8

* When Newton's method fails from the node sets, the operating point is found by stepping the sources up from
* zero, as at power-up. Gmin stepping, ngspice's first fallback, settled on points with the sense node near
* 1e14 V, where the body resistance of the kit's res_xhigh_po model has turned negative.
.options gminsteps=0

* The OTA's own input difference is microvolts, so node voltages must converge far below the default tolerance.
.options reltol=1e-7 vntol=1e-12 abstol=1e-15
.csparam gain_floor_db={gain_floor_db}

.control
* The sweep is two slow ramps, each from the operating point at zero differential output outward to one end,
* so every point starts from the one before it. A DC sweep solves a point again from scratch wherever Newton's
* method fails from the point before, and with this OTA that happens at almost every point; a solve from
* scratch can settle on a false point. Each ramp has a corner at every sweep point, so the transient lands on it.
* A step takes 1 ms: the loop then needs nanovolts at its input to move the 1 pF loads, against microvolts
* of static input difference between two points.
let step_v = 0.05
let steps_each_way = 24
let dwell = 1e-3
let corners = vector(2 * (steps_each_way + 1))
let ramp_end = steps_each_way * dwell

* vod, vid and cm at every sweep point, from the lowest to the highest
let points = 2 * steps_each_way + 1
let vod = vector(points)
let vid = vector(points)
let cm = vector(points)
let vref = vector(points)

let ramps_held = 1
let side = -1
while side <= 1
  let k = 0
  while k <= steps_each_way
    let corners[2 * k] = k * dwell
    let corners[2 * k + 1] = side * k * step_v
    let k = k + 1
  end
  alter @vsweep[pwl] = corners
  tran $&dwell $&ramp_end 0 $&dwell

  * the timepoint at each corner, walking the ramp once
  let k = 0
  let i = 0
  let n = length(time)
  while i < n
    if k <= steps_each_way
      if abs(time[i] - k * dwell) < 1e-6 * dwell
        let at = steps_each_way + side * k
        let vod[at] = v(outp)[i] - v(outn)[i]
        let vid[at] = v(inp)[i] - v(inn)[i]
        let cm[at] = (v(outp)[i] + v(outn)[i]) / 2
        let vref[at] = v(vcm)[i]
        let k = k + 1
      end
    end
    let i = i + 1
  end
  if k <= steps_each_way
    let sweep_v = side * k * step_v
    echo Error: swing: the ramp has no timepoint at a sweep of $&sweep_v V
    let ramps_held = 0
  end
  let side = side + 2
end

* A point whose output common mode strays more than 0.2 V from VCM is not the circuit's: the run is void.
let false_points = 0
let i = 0
while i < points * ramps_held
  let stray = cm[i] - vref[i]
  if abs(stray) > 0.2
    let sweep_v = (i - steps_each_way) * step_v
    let cm_here = cm[i]
    echo Error: swing: false operating point at a sweep of $&sweep_v V: output common mode $&cm_here V is $&stray V from VCM
    let false_points = false_points + 1
  end
  let i = i + 1
end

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
* it within the sweep leaves its edge unset, and no figure is printed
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

* the output common mode at each end of the span, linear between the first two points around it
let ends = vector(2)
let ends[0] = -half_span
let ends[1] = half_span
let cm_ends = vector(2)
let found_ends = 0
let e = 0
while e < 2
  let i = 0
  while i < steps
    if vod[i] <= ends[e]
      if vod[i + 1] >= ends[e]
        let cm_ends[e] = cm[i] + (ends[e] - vod[i]) * (cm[i + 1] - cm[i]) / (vod[i + 1] - vod[i])
        let found_ends = found_ends + 1
        break
      end
    end
    let i = i + 1
  end
  let e = e + 1
end

if false_points = 0
  if found_high * found_low * ramps_held = 1
    if found_ends = 2
      let range_vpp = 2 * half_span
      let cm_low_edge_v = cm_ends[0]
      let cm_high_edge_v = cm_ends[1]
      print range_vpp
      print low_edge_v
      print high_edge_v
      print cm_low_edge_v
      print cm_high_edge_v
    else
      echo swing: the differential output does not pass through an end of the span, so its common mode is not read
    end
  else
    echo swing: the gain stays above the floor to the end of the sweep, so an edge is not found
  end
end
.endc
.end
