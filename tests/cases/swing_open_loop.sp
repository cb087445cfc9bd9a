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

.control
set wr_singlescale
set wr_vecnames
option numdgt=15

* low window
dc vdiff $&low_start $&low_stop $&step
let vid = v(inp) - v(inn)
let vod = v(outp) - v(outn)
wrdata low.txt vid vod

* high window
dc vdiff $&high_start $&high_stop $&step
let vid = v(inp) - v(inn)
let vod = v(outp) - v(outn)
wrdata high.txt vid vod
.endc
.end
