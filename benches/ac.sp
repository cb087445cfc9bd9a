* OTA differential loop bench: loop gain, unity-gain frequency and phase margin in unity feedback

VSUPPLY vdd 0 {vdd}
VREF vcm 0 0.8
IREF vdd ibias 10u
X1 vdd 0 inp inn outp outn vcm ibias cmc cmc ota
CLOADP outp 0 {cload}
CLOADN outn 0 {cload}

* Tian probe and level shift, each output to the opposite input
VPROBEP outp yp dc 0 ac 1
IPROBEP 0 outp dc 0 ac 0
VSHIFTP inn yp 0.25
VPROBEN outn yn dc 0 ac 1 180
IPROBEN 0 outn dc 0 ac 0
VSHIFTN inp yn 0.25

* The operating point starts from the outputs and the sense node at VCM, so that it is the circuit's.
.nodeset v(outp)=0.8 v(outn)=0.8 v(x1.sm)=0.8

* When Newton's method fails from the node sets, the operating point is found by stepping the sources up from
* zero, as at power-up. Gmin stepping, ngspice's first fallback, settled on points with the sense node near
* 1e14 V, where the body resistance of the kit's res_xhigh_po model has turned negative.
.options gminsteps=0

.control
* An operating point whose output common mode strays more than 0.2 V from VCM is not the circuit's: the run
* is void. The ac runs below solve it again from the same node sets.
op
let cm = (v(outp) + v(outn)) / 2
let stray = cm - v(vcm)
if abs(stray) > 0.2
  echo Error: ac: false operating point: output common mode $&cm V is $&stray V from VCM
else
  * the operating-point plots go, so that the ac plots are numbered from ac1 as the lines below name them
  destroy all

  * voltage injection
  ac dec 40 1 10g
  let tv = -(v(outp) - v(outn)) / (v(yp) - v(yn))

  * current injection
  alter vprobep acmag = 0
  alter vproben acmag = 0
  alter iprobep acmag = 1
  alter iproben acmag = 1
  alter iproben acphase = 180
  ac dec 40 1 10g
  let idm = (i(vprobep) - i(vproben)) / 2
  let ti = (1 - idm) / idm

  * tv is read back from plot ac1, because the second run makes ac2 the current plot
  let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180 * cph(loop) / pi
  meas ac dc_gain_db find loop_db at=10
  meas ac crossing_hz when loop_db=0 fall=1
  meas ac crossing_deg find loop_deg when loop_db=0 fall=1
  let ugf_mhz = crossing_hz / 1e6
  let phase_margin_deg = 180 + crossing_deg
  print ugf_mhz
  print phase_margin_deg
end
.endc
.end
