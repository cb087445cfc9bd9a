* OTA open-loop gain with the outputs held at VCM by a slow differential servo

VSUPPLY vdd 0 {vdd}
VREF vcm 0 0.8
IREF vdd ibias 10u
X1 vdd 0 inp inn outp outn vcm ibias cmc cmc ota
CLOADP outp 0 {cload}
CLOADN outn 0 {cload}

* inputs at 1.05 V with 1 V of differential drive
VCMI cmi 0 1.05
VDRIVEP drivep cmi dc 0 ac 0.5
VDRIVEN driven cmi dc 0 ac 0.5 180
EINP inp drivep servo 0 0.5
EINN inn driven servo 0 -0.5

* differential servo, corner far below 1 Hz
ESERVO sense 0 outn outp 1
RSERVO sense servo 1g
CSERVO servo 0 1

* A second OTA takes each output through the 0.25 V shift to its opposite input, as X1's own
* inputs do in the loop, so the outputs carry the same input capacitance as in the ac bench.
* Without it the unity-gain frequency reads about 40 % high on the stand-in.
IREF2 vdd ibias2 10u
X2 vdd 0 loadp loadn loadoutp loadoutn vcm ibias2 loadcmc loadcmc ota
CLOADP2 loadoutp 0 {cload}
CLOADN2 loadoutn 0 {cload}
VSHIFTP shiftp outp 0.25
VSHIFTN shiftn outn 0.25
ELOADN loadn shiftp loadservo 0 -0.5
ELOADP loadp shiftn loadservo 0 0.5
ELOADSERVO loadsense 0 loadoutn loadoutp 1
RLOADSERVO loadsense loadservo 1g
CLOADSERVO loadservo 0 1

* Each OTA's operating point starts from its outputs and its sense node at VCM, so that it is the circuit's.
.nodeset v(outp)=0.8 v(outn)=0.8 v(x1.sm)=0.8 v(loadoutp)=0.8 v(loadoutn)=0.8 v(x2.sm)=0.8

* When Newton's method fails from the node sets, the operating point is found by stepping the sources up from
* zero, as at power-up. Gmin stepping, ngspice's first fallback, settled on points with the sense node near
* 1e14 V, where the body resistance of the kit's res_xhigh_po model has turned negative.
.options gminsteps=0

.control
* An operating point whose output common mode strays more than 0.2 V from VCM, on either OTA, is not the
* circuit's: the run is void.
op
let output_cm = (v(outp) + v(outn)) / 2
let output_dm = v(outp) - v(outn)
let load_output_dm = v(loadoutp) - v(loadoutn)
print output_cm output_dm load_output_dm
let stray = output_cm - v(vcm)
let load_stray = (v(loadoutp) + v(loadoutn)) / 2 - v(vcm)
let held = 1
if abs(stray) > 0.2
  echo Error: open loop: false operating point: output common mode $&output_cm V is $&stray V from VCM
  let held = 0
end
if abs(load_stray) > 0.2
  echo Error: open loop: false operating point of the load OTA: its output common mode is $&load_stray V from VCM
  let held = 0
end
if held = 1
  ac dec 40 1 10g
  let gain = v(outp) - v(outn)
  let gain_db = db(gain)
  let gain_deg = 180 * cph(gain) / pi
  meas ac dc_gain_db find gain_db at=10
  meas ac crossing_hz when gain_db=0 fall=1
  meas ac crossing_deg find gain_deg when gain_db=0 fall=1
  let ugf_mhz = crossing_hz / 1e6
  let phase_margin_deg = 180 + crossing_deg
  print ugf_mhz
  print phase_margin_deg
end
.endc
.end
