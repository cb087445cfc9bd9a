"""A behavioural OTA with limited output currents for the slew bench, and a deck for the product's own figures."""

import re

from tests.cases.ota import IDLE_PINS

# the slew bench's capacitors
SAMPLING = 0.5e-12
FEEDBACK = 0.5e-12

SLEW = {"gm": 5e-3, "rise": 90e-6, "fall": 60e-6, "gain": 1e5, "rout": 100e6, "cout": 0.2e-12, "cin": 0.1e-12}


def slew_ota(**changes):
    """The OTA's ports around ideal parts: the output current is gm times the input difference, clamped
    at rise (OUTP sourced, OUTN sunk) and at fall (the other way), with a DC gain of gain."""
    value = {name: repr(number) for name, number in dict(SLEW, **changes).items()}
    drive = (f"min(max({value['gm']} * (V(INP,INN) - V(OUTP,OUTN) / {value['gain']}), -{value['fall']}),"
             f" {value['rise']})")
    return f"""\
{IDLE_PINS}
* inputs
CINP INP VSS {value['cin']}
CINN INN VSS {value['cin']}

* limited output currents, equal and opposite, so the common mode stays at VCM
BOUTP VSS OUTP I = {drive}
BOUTN OUTN VSS I = {drive}
ROUTP OUTP VCM {value['rout']}
ROUTN OUTN VCM {value['rout']}
COUTP OUTP VSS {value['cout']}
COUTN OUTN VSS {value['cout']}
.ends ota
"""


def output_capacitance(cload, cout, cin):
    """What each output charges while the OTA slews: its load, its own node, and the feedback capacitor
    in series with the sampling capacitor and the input's own capacitance."""
    return cload + cout + FEEDBACK * (SAMPLING + cin) / (SAMPLING + FEEDBACK + cin)


def hand_slope_vus(current, cload, parameters=SLEW):
    """Differential slope in V/us when each output takes current, one up and one down."""
    return 2 * current / output_capacitance(cload, parameters["cout"], parameters["cin"]) / 1e6


def gain_for_edge(fraction, parameters=SLEW):
    """The behavioural DC gain whose settled edge is fraction of the nominal 1 V edge."""
    total = SAMPLING + FEEDBACK + parameters["cin"]
    return fraction * total / (SAMPLING - fraction * FEEDBACK)


def tail_fingers(netlist):
    """The output fingers of the tail mirror in the product netlist (drain on OUT)."""
    match = re.search(r"^\.subckt ota_tail (.*?)^\.ends", netlist, re.MULTILINE | re.DOTALL)
    if not match:
        raise ValueError("the netlist holds no ota_tail")
    lines = match.group(1).splitlines()[1:]
    return [line.split()[0].lower() for line in lines if len(line.split()) > 1 and line.split()[1] == "OUT"]


def operating_point_deck(fingers, frequency=10e6):
    """The slew bench's DC loop with the inputs held at AC, which prints the tail current, the output
    node's capacitance (differential current into the outputs) and the input capacitance (differential
    voltage on the inputs) at frequency."""
    if not fingers:
        raise ValueError("no tail fingers to read")
    currents = " + ".join(f"@m.x1.xtail.{finger}.msky130_fd_pr__nfet_01v8[id]" for finger in fingers)
    return f"""\
* OTA tail current and node capacitances at the slew bench's operating point

VSUPPLY vdd 0 {{vdd}}
VREF vcm 0 0.8
IREF vdd ibias 10u
X1 vdd 0 inp inn outp outn vcm ibias cmc cmc ota

* the slew bench's DC loop, with 1 F holding each input at AC
VSHIFTP shiftp outp 0.25
VSHIFTN shiftn outn 0.25
RDCP holdp shiftn 1g
RDCN holdn shiftp 1g
CHOLDP holdp 0 1
CHOLDN holdn 0 1
VTESTP inp holdp dc 0 ac 0
VTESTN inn holdn dc 0 ac 0
ITESTP 0 outp dc 0 ac 1
ITESTN 0 outn dc 0 ac 1 180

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
  echo Error: slew operating point: false operating point: output common mode $&cm V is $&stray V from VCM
end
let tail_ua = ({currents}) * 1e6
print tail_ua

* output node
ac lin 1 {frequency} {frequency}
let cout_ff = imag(1 / v(outp)) / (2 * pi * {frequency}) * 1e15
print cout_ff

* input node
alter itestp acmag = 0
alter itestn acmag = 0
alter vtestp acmag = 1
alter vtestn acmag = 1
alter vtestn acphase = 180
ac lin 1 {frequency} {frequency}
let cin_ff = imag(-i(vtestp)) / (2 * pi * {frequency}) * 1e15
print cin_ff
.endc
.end
"""
