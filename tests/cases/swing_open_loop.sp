* OTA open-loop differential transfer, input common mode held 0.25 V above the output common mode

VSUPPLY vdd 0 {vdd}
VREF vcm 0 0.8
IREF vdd ibias 10u
X1 vdd 0 inp inn outp outn vcm ibias cmc cmc ota
CLOADP outp 0 {cload}
CLOADN outn 0 {cload}

* differential drive, and the input common mode the swing bench's loop gives
VDIFF diff 0 0
BCMI cmi 0 V = (V(outp) + V(outn)) / 2 + 0.25
EINP inp cmi diff 0 0.5
EINN inn cmi diff 0 -0.5

* The steps near an edge are a fraction of a microvolt, so node voltages must converge far below the default tolerance.
.options reltol=1e-7 vntol=1e-12 abstol=1e-15
.csparam low_start={low_start}
.csparam low_stop={low_stop}
.csparam high_start={high_start}
.csparam high_stop={high_stop}
.csparam step={step}

* Each sweep's first point starts from the outputs and the sense node at VCM, so that it is the circuit's.
.nodeset v(outp)=0.8 v(outn)=0.8 v(x1.sm)=0.8

* Unlike the benches, this deck keeps gmin stepping. Its dc sweep solves almost every point again from scratch,
* and by source stepping the open-loop transfer read at tt_room fell between two points 20 uV apart near an
* edge, and the run took 190 s instead of 60; the check below still voids a false point.

.control
set wr_singlescale
set wr_vecnames
option numdgt=15

* A point whose output common mode strays more than 0.2 V from VCM is not the circuit's: the run is void.

* low window
dc vdiff $&low_start $&low_stop $&step
let vid = v(inp) - v(inn)
let vod = v(outp) - v(outn)
let stray = (v(outp) + v(outn)) / 2 - v(vcm)
let worst = vecmax(abs(stray))
if worst > 0.2
  echo Error: swing open loop: false operating point in the low window: its worst point is $&worst V from VCM
end
wrdata low.txt vid vod

* high window
dc vdiff $&high_start $&high_stop $&step
let vid = v(inp) - v(inn)
let vod = v(outp) - v(outn)
let stray = (v(outp) + v(outn)) / 2 - v(vcm)
let worst = vecmax(abs(stray))
if worst > 0.2
  echo Error: swing open loop: false operating point in the high window: its worst point is $&worst V from VCM
end
wrdata high.txt vid vod
.endc
.end
