* OTA common-mode loop bench: unity-gain frequency and phase margin of the CMFB loop

VSUPPLY vdd 0 {vdd}
VREF vcm 0 0.8
IREF vdd ibias 10u
X1 vdd 0 inp inn outp outn vcm ibias cmc cmx ota
CLOADP outp 0 {cload}
CLOADN outn 0 {cload}

* unity differential feedback, each output to the opposite input
VSHIFTP inn outp 0.25
VSHIFTN inp outn 0.25

* Tian probe from the CMFB amplifier output to the steered sources
VPROBE cmc cmx dc 0 ac 1
IPROBE 0 cmc dc 0 ac 0

* Each operating point starts from the outputs and the sense node at VCM, so that it is the circuit's.
.nodeset v(outp)=0.8 v(outn)=0.8 v(x1.sm)=0.8

* When Newton's method fails from the node sets, the operating point is found by stepping the sources up from
* zero, as at power-up. Gmin stepping, ngspice's first fallback, settled on points with the sense node near
* 1e14 V, where the body resistance of the kit's res_xhigh_po model has turned negative.
.options gminsteps=0

.control
* An operating point whose output common mode strays more than 0.2 V from VCM is not the circuit's: the run
* is void. Each of the three is checked before its ac runs, which solve it again from the same node sets.
let false_points = 0
op
let cm = (v(outp) + v(outn)) / 2
let stray = cm - v(vcm)
if abs(stray) > 0.2
  echo Error: cmfb: false operating point at zero differential output: output common mode $&cm V is $&stray V from VCM
  let false_points[0] = 1
end
alter vshiftp dc = 0.5
alter vshiftn dc = 0
op
let cm = (v(outp) + v(outn)) / 2
let stray = cm - v(vcm)
if abs(stray) > 0.2
  echo Error: cmfb: false operating point at the low edge of a 1 V range: output common mode $&cm V is $&stray V from VCM
  let false_points[0] = 1
end
alter vshiftp dc = 0
alter vshiftn dc = 0.5
op
let cm = (v(outp) + v(outn)) / 2
let stray = cm - v(vcm)
if abs(stray) > 0.2
  echo Error: cmfb: false operating point at the high edge of a 1 V range: output common mode $&cm V is $&stray V from VCM
  let false_points[0] = 1
end
alter vshiftp dc = 0.25
alter vshiftn dc = 0.25

if false_points = 0
  * the operating-point plots go, so that the ac plots are numbered from ac1 as the lines below name them
  destroy all

  * voltage injection
  ac dec 40 1 10g
  let tv = -v(cmc) / v(cmx)

  * current injection
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 40 1 10g
  let ti = (1 - i(vprobe)) / i(vprobe)

  * tv is read back from plot ac1, because the second run makes ac2 the current plot
  let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180 * cph(loop) / pi
  meas ac crossing_hz when loop_db=0 fall=1
  meas ac crossing_deg find loop_deg when loop_db=0 fall=1
  meas ac cm_dc_gain_db find loop_db at=10
  let cm_ugf_mhz = crossing_hz / 1e6
  let cm_phase_margin_deg = 180 + crossing_deg
  print cm_ugf_mhz
  print cm_phase_margin_deg

  * loop gain at 10 Hz with the differential output at each edge of a 1 V range, where sense pairs run out
  * of linear range; the shifts keep their 0.5 V sum, so the inputs stay at the output common mode plus 0.25 V
  alter vshiftp dc = 0.5
  alter vshiftn dc = 0
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac lin 1 10 10
  let tv = -v(cmc) / v(cmx)
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac lin 1 10 10
  let ti = (1 - i(vprobe)) / i(vprobe)
  let loop = (ac3.tv * ti - 1) / (ac3.tv + ti + 2)
  let cm_gain_low_edge_db = db(loop)
  print cm_gain_low_edge_db

  alter vshiftp dc = 0
  alter vshiftn dc = 0.5
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac lin 1 10 10
  let tv = -v(cmc) / v(cmx)
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac lin 1 10 10
  let ti = (1 - i(vprobe)) / i(vprobe)
  let loop = (ac5.tv * ti - 1) / (ac5.tv + ti + 2)
  let cm_gain_high_edge_db = db(loop)
  print cm_gain_high_edge_db
end
.endc
.end
