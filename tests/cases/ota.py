"""A behavioural OTA whose two loops can be worked out by hand, and the hand values of those loops."""

import cmath
import math

from scipy.optimize import brentq

HAND = {
    "gm": 1e-3, "rout": 2e6, "cout": 0.5e-12, "rin": 2e6, "cin": 0.5e-12, "rpole": 1e3, "cpole": 1.591549e-12,
    "acm": 10.0, "rcm": 100e3, "ccmx": 159.155e-15, "gcm": 20e-6, "rsupply": 18e3,
}
HAND_KSAT = 8.0

# the pins that a behavioural OTA without a CMFB of its own leaves idle
IDLE_PINS = """\
.subckt ota VDD VSS INP INN OUTP OUTN VCM IBIAS CMC CMX
* supply, reference current and CMFB pins
RSUPPLY VDD VSS 18k
VIBIAS IBIAS VSS 0.5
RCMC CMC VSS 1meg
RCMX CMX VSS 1meg
"""


def sensed(output, saturated, cm_shift="0"):
    """One output's term of the common-mode sensor; a saturated one gives at most 1 / ksat above VCM."""
    deviation = f"(V({output}) - V(VCM) - ({cm_shift}))"
    if not saturated:
        return deviation
    return f"({deviation} > 0 ? tanh({HAND_KSAT} * {deviation}) / {HAND_KSAT} : {deviation})"


def hand_ota(saturate="", cm_shift="0", **changes):
    """The OTA's ports around ideal sources and passives, with the values of HAND unless changed.

    saturate names the outputs (OUTP, OUTN) whose sensor term saturates above VCM, as a sense pair does.
    cm_shift, an expression in V that may use time, moves the level to which the common-mode loop holds the
    outputs away from VCM; its loop gain of about 200 leaves about 0.5 % of the shift uncorrected.
    """
    value = {name: repr(number) for name, number in dict(HAND, **changes).items()}
    sensor = (f"({sensed('OUTP', 'OUTP' in saturate, cm_shift)}"
              f" + {sensed('OUTN', 'OUTN' in saturate, cm_shift)}) / 2")
    return f"""\
.subckt ota VDD VSS INP INN OUTP OUTN VCM IBIAS CMC CMX
* supply and reference current
RSUPPLY VDD VSS {value['rsupply']}
VIBIAS IBIAS VSS 0.5

* inputs, loaded to their common-mode level
VCMI cmi VSS 1.05
RINP INP cmi {value['rin']}
RINN INN cmi {value['rin']}
CINP INP VSS {value['cin']}
CINN INN VSS {value['cin']}

* differential stage with one extra pole
EDIFF diff VSS INP INN 1
RPOLE diff slow {value['rpole']}
CPOLE slow VSS {value['cpole']}
GOUTP VSS OUTP slow VSS {{{value['gm']}/2}}
GOUTN OUTN VSS slow VSS {{{value['gm']}/2}}
ROUTP OUTP VCM {value['rout']}
ROUTN OUTN VCM {value['rout']}
COUTP OUTP VSS {value['cout']}
COUTN OUTN VSS {value['cout']}

* common-mode loop
VCMREF cmref VSS 0.9
BCMFB drive VSS V = 0.9 + {value['acm']} * {sensor}
RCMC drive CMC {value['rcm']}
RCMX CMX cmref {value['rcm']}
CCMX CMX VSS {value['ccmx']}
GCMP OUTP VSS CMX cmref {value['gcm']}
GCMN OUTN VSS CMX cmref {value['gcm']}
.ends ota
"""


def output_impedance(s, parameters, cload):
    """Each output to AC ground, with the input it drives through the level shift."""
    p = parameters
    return 1 / (1 / p["rout"] + 1 / p["rin"] + s * (p["cout"] + p["cin"] + cload))


def differential_loop(frequency, parameters, cload):
    p = parameters
    s = 2j * math.pi * frequency
    return p["gm"] * output_impedance(s, p, cload) / (1 + s * p["rpole"] * p["cpole"])


def common_mode_loop(frequency, parameters, cload):
    p = parameters
    s = 2j * math.pi * frequency
    cmx = 1 / (1 / p["rcm"] + s * p["ccmx"])
    return p["acm"] * p["gcm"] * output_impedance(s, p, cload) * cmx / (p["rcm"] + cmx)


def crossing(loop):
    """Unity-gain frequency in MHz and phase margin in degrees of a loop that crosses 0 dB once."""
    log_frequency = brentq(lambda x: abs(loop(math.exp(x))) - 1, 0, math.log(1e10))
    frequency = math.exp(log_frequency)
    return frequency / 1e6, 180 + math.degrees(cmath.phase(loop(frequency)))
