* OTA noise bench: input-referred differential noise density at 1 MHz, outputs held by a slow servo

VSUPPLY vdd 0 {vdd}
VREF vcm 0 0.8
IREF vdd ibias 10u
X1 vdd 0 inp inn outp outn vcm ibias cmc cmc ota
CLOADP outp 0 {cload}
CLOADN outn 0 {cload}

* inputs at 1.05 V, driven from one differential source
* VDIFF sits on top of the servo node, so it carries exactly v(inp) - v(inn) and the noise
* run refers the output noise to the whole differential input.
VCMI cmi 0 1.05
VDIFF diff servo dc 0 ac 1
EINP inp cmi diff 0 0.5
EINN inn cmi diff 0 -0.5

* differential servo, corner far below 1 Hz
* RSERVO's noise reaches the inputs only through the 1 F capacitor, some 270 dB under the OTA's at 1 MHz.
ESERVO sense 0 outn outp 1
RSERVO sense servo 1g
CSERVO servo 0 1

* The operating point starts from the outputs and the sense node at VCM, so that it is the circuit's.
.nodeset v(outp)=0.8 v(outn)=0.8 v(x1.sm)=0.8

* When Newton's method fails from the node sets, the operating point is found by stepping the sources up from
* zero, as at power-up. Gmin stepping, ngspice's first fallback, settled on points with the sense node near
* 1e14 V, where the body resistance of the kit's res_xhigh_po model has turned negative.
.options gminsteps=0

.control
* An operating point whose output common mode strays more than 0.2 V from VCM is not the circuit's: the run
* is void. The noise run solves it again from the same node sets.
op
let cm = (v(outp) + v(outn)) / 2
let stray = cm - v(vcm)
if abs(stray) > 0.2
  echo Error: noise: false operating point: output common mode $&cm V is $&stray V from VCM
else
  noise v(outp,outn) vdiff lin 1 1meg 1meg
  let vn_1mhz_nv = inoise_spectrum * 1e9
  print vn_1mhz_nv
end
.endc
.end
