* OTA slew bench: differential output slope of a 1 V step in unity-gain capacitive feedback

VSUPPLY vdd 0 {vdd}
VREF vcm 0 0.8
IREF vdd ibias 10u
X1 vdd 0 inp inn outp outn vcm ibias cmc cmc ota
CLOADP outp 0 {cload}
CLOADN outn 0 {cload}

* sampling and feedback capacitors, each output to the opposite input
CSP drivep inp 0.5p
CSN driven inn 0.5p
CFP outn inp 0.5p
CFN outp inn 0.5p

* The DC loop goes through 1 GOhm and the 0.25 V shift, as in the ac bench, so the offset is
* absorbed. Its time constant is about 1 ms, so it does not act within the window.
VSHIFTP shiftp outp 0.25
VSHIFTN shiftn outn 0.25
RDCP inp shiftn 1g
RDCN inn shiftp 1g

* differential drive: -0.5 V at 2 ns, then the measured edges, +0.5 V at 30 ns and -0.5 V at 60 ns
VDRIVEP drivep 0 pwl(0 0 2n 0 2.2n -0.25 30n -0.25 30.2n 0.25 60n 0.25 60.2n -0.25)
VDRIVEN driven 0 pwl(0 0 2n 0 2.2n 0.25 30n 0.25 30.2n -0.25 60n -0.25 60.2n 0.25)

* The operating point starts from the outputs and the sense node at VCM, so that it is the circuit's.
.nodeset v(outp)=0.8 v(outn)=0.8 v(x1.sm)=0.8

* When Newton's method fails from the node sets, the operating point is found by stepping the sources up from
* zero, as at power-up. Gmin stepping, ngspice's first fallback, settled on points with the sense node near
* 1e14 V, where the body resistance of the kit's res_xhigh_po model has turned negative.
.options gminsteps=0

.control
tran 0.05n 85n

* A timepoint whose output common mode strays more than 0.2 V from VCM is not the circuit's: the run is void.
* At ss_hot, ff_cold and tt_room the steps move it by under 20 mV.
let stray = (v(outp) + v(outn)) / 2 - v(vcm)
let straying = abs(stray) gt 0.2
if vecmax(straying) > 0
  let i = 0
  while straying[i] = 0
    let i = i + 1
  end
  let at_s = time[i]
  let cm = (v(outp)[i] + v(outn)[i]) / 2
  let stray_here = stray[i]
  echo Error: slew: false operating point at $&at_s s: output common mode $&cm V is $&stray_here V from VCM
else
  let vout = v(outp) - v(outn)

  * Each edge runs from the level just before its step to that level plus the nominal 1 V, so an
  * edge that stops short of 80 % leaves its measure failed and the run void. The rising edge is
  * cut off at 60 ns, because the falling step kicks the output up through Cf and would cross 80 %.
  meas tran rise_start find vout at=30n
  let rise_low = rise_start + 0.2
  let rise_high = rise_start + 0.8
  let rising = vout * (time lt 60n) + rise_start * (time ge 60n)
  meas tran rise_time trig rising val=$&rise_low rise=1 td=30n targ rising val=$&rise_high rise=1 td=30n

  meas tran fall_start find vout at=60n
  let fall_low = fall_start - 0.2
  let fall_high = fall_start - 0.8
  meas tran fall_time trig vout val=$&fall_low fall=1 td=60n targ vout val=$&fall_high fall=1 td=60n

  * slopes in V/us, and the lesser of the two
  let slew_rise_vus = 0.6e-6 / rise_time
  let slew_fall_vus = 0.6e-6 / fall_time
  let slew_vus = slew_rise_vus
  if slew_fall_vus < slew_rise_vus
    let slew_vus = slew_fall_vus
  end
  print slew_rise_vus
  print slew_fall_vus
  print slew_vus
end
.endc
.end
