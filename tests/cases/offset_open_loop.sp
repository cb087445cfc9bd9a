* OTA open-loop offset deck: output difference with both inputs at VCMI, for a second reading of the offset

VSUPPLY vdd 0 {vdd}
VREF vcm 0 0.8
IREF vdd ibias 10u
VINP inp 0 1.05
VINN inn 0 1.05
X1 vdd 0 inp inn outp outn vcm ibias cmc cmc ota
CLOADP outp 0 {cload}
CLOADN outn 0 {cload}

.nodeset v(outp)=0.8 v(outn)=0.8 v(x1.sm)=0.8
.options gminsteps=0

.control
op
let cm = (v(outp) + v(outn)) / 2
let stray = cm - v(vcm)
if abs(stray) > 0.2
  echo Error: offset_open_loop: false operating point: output common mode $&cm V is $&stray V from VCM
else
  let vod_mv = (v(outp) - v(outn)) * 1000
  print vod_mv
end
.endc
.end
