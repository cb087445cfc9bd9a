* OTA offset bench: input-referred offset, the input difference that servoes the output difference to zero

VSUPPLY vdd 0 {vdd}
VREF vcm 0 0.8
IREF vdd ibias 10u
X1 vdd 0 inp inn outp outn vcm ibias cmc cmc ota
CLOADP outp 0 {cload}
CLOADN outn 0 {cload}

* An ideal servo drives the input difference against the output difference with a gain of 1000, around the
* input common mode VCMI. With the OTA's own gain the loop holds the output difference within a few
* microvolts of zero, so the input difference is the offset. A positive offset is the input difference,
* INP over INN, that the OTA needs for zero output difference.
VCMI cmi 0 1.05
ESERVO x 0 outn outp 1000
EINP inp cmi x 0 0.5
EINN inn cmi x 0 -0.5

* The operating point starts from the outputs and the sense node at VCM, so that it is the circuit's.
.nodeset v(outp)=0.8 v(outn)=0.8 v(x1.sm)=0.8

* When Newton's method fails from the node sets, the operating point is found by stepping the sources up from
* zero, as at power-up. Gmin stepping, ngspice's first fallback, settled on points with the sense node near
* 1e14 V, where the body resistance of the kit's res_xhigh_po model has turned negative.
.options gminsteps=0

.control
* An operating point whose output common mode strays more than 0.2 V from VCM is not the circuit's: the run
* is void.
op
let cm = (v(outp) + v(outn)) / 2
let stray = cm - v(vcm)
if abs(stray) > 0.2
  echo Error: offset: false operating point: output common mode $&cm V is $&stray V from VCM
else
  let vos_mv = (v(inp) - v(inn)) * 1000
  print vos_mv
end
.endc
.end
