"""Noise cases: a behavioural OTA with noisy input resistors, and a hand estimate of the product OTA's noise."""

import math
import re
from collections import defaultdict

from rombic import kit

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
EPSILON_OX = 3.9 * 8.8541878128e-12
FREQUENCY = 1e6


def noisy_ota(rinp=0.0, rinn=0.0, gm=1e-3, rout=1e6, cout=0.5e-12):
    """The OTA's ports around noiseless elements, with a resistor in series with either input.

    Each output follows its own input only, so a bench that reads one output, or refers the
    noise to half the differential drive, is off by a factor of 2 (or reads nothing) in at
    least one of the cases.
    """
    def series(pin, gate, resistance):
        return f"R{pin} {pin} {gate} {resistance!r}" if resistance else f"V{pin} {pin} {gate} 0"

    return f"""\
.subckt ota VDD VSS INP INN OUTP OUTN VCM IBIAS CMC CMX
* bias pins
VIBIAS IBIAS VSS 0.5
VCMC CMC VSS 0.9

* inputs
{series("INP", "gatep", rinp)}
{series("INN", "gaten", rinn)}
VCMI cmi VSS 1.05

* one transconductor per side, output resistance as a noiseless VCCS
GOUTP VSS OUTP gatep cmi {gm!r}
GOUTN VSS OUTN gaten cmi {gm!r}
GROUTP OUTP VCM OUTP VCM {1 / rout!r}
GROUTN OUTN VCM OUTN VCM {1 / rout!r}
COUTP OUTP VSS {cout!r}
COUTN OUTN VSS {cout!r}
.ends ota
"""


def resistor_noise_nv(resistance, temp):
    """sqrt(4kTR) in nV/rtHz at temp in C."""
    return math.sqrt(4 * BOLTZMANN * (temp + 273.15) * resistance) * 1e9


# noise summary of an ngspice noise run with one point per summary

# a device in a tile is named by its path, such as xbooster_p.xmirror
DEVICE_SOURCE = re.compile(r"^onoise\.m\.x1\.([\w.]+)\.(xm\d+)\.m\w+?(?:\.(\w+))?\s*=\s*(\S+)\s*$")
TOTAL = re.compile(r"^(onoise_spectrum|inoise_spectrum|onoise_rservo)\s*=\s*(\S+)\s*$")


class SummaryError(ValueError):
    pass


def contributions(log):
    """Each OTA cell's share of the output noise power, split into flicker, channel thermal and total.

    ngspice prints every generator as a density in V/rtHz at the output, so the shares add
    as squares. Also returns the totals read from the same summary.
    """
    cells = defaultdict(lambda: defaultdict(float))
    totals = {}
    for line in log.splitlines():
        device = DEVICE_SOURCE.match(line)
        if device:
            cell, _, part, value = device.groups()
            cells[cell][part or "total"] += float(value) ** 2
            continue
        total = TOTAL.match(line)
        if total and total.group(1) not in totals:
            totals[total.group(1)] = float(total.group(2))
    missing = [name for name in ("onoise_spectrum", "inoise_spectrum", "onoise_rservo") if name not in totals]
    if missing or not cells:
        raise SummaryError(f"the noise summary lacks {', '.join(missing) or 'every device'}")
    output_power = totals["onoise_spectrum"] ** 2
    shares = {cell: {part: power / output_power for part, power in parts.items()} for cell, parts in cells.items()}
    ranked = dict(sorted(shares.items(), key=lambda item: (-item[1]["total"], item[0])))
    return ranked, totals


# hand estimate of the product OTA

# one active finger of each device that the estimate uses: sizing cell, stack part, instance
PROBES = {
    "pair": ("pair", None, "xpair.xm1"),
    "sink": ("sink", "lower", "xsink_p.xm1"),
    "top": ("top", "lower", "xtop_p.xm1"),
    "share": ("share", None, "xshare.xm1"),
    "booster_pair": ("booster_pair", None, "xbooster_p.xpair.xm1"),
    "booster_stack": ("booster_stack", "lower", "xbooster_p.xstack_a.xm1"),
    "booster_mirror": ("booster_mirror", None, "xbooster_p.xmirror.xm1"),
}
QUANTITIES = ("id", "gm", "gds", "vdsat")


def probe_device(sizing, name):
    cell, part, _ = PROBES[name]
    entry = sizing["cell"][cell]
    return entry[part] if part else entry


def operating_point_lines(sizing):
    """Control lines that echo one finger's operating point for every probe."""
    lines = ["op"]
    for name, (_, _, instance) in PROBES.items():
        device = f"@m.x1.{instance}.msky130_fd_pr__{probe_device(sizing, name)['flavour']}"
        lines.append(f"echo op_point {name} " + " ".join(f"$&{device}[{quantity}]" for quantity in QUANTITIES))
    return lines


def summary_deck(text, sizing):
    """The noise bench with the probes' operating points, one summary per point and every vector printed."""
    lines = text.splitlines()
    runs = [index for index, line in enumerate(lines) if line.split()[:1] == ["noise"]]
    ends = [index for index, line in enumerate(lines) if line.strip() == ".endc"]
    if len(runs) != 1 or len(ends) != 1:
        raise SummaryError("the noise bench must hold one noise line and one .endc")
    run, end = runs[0], ends[0]
    return "\n".join(lines[:run] + operating_point_lines(sizing) + [lines[run] + " 1"]
                     + lines[run + 1:end] + ["print all"] + lines[end:]) + "\n"


def operating_point(log):
    points = {}
    for line in log.splitlines():
        words = line.split()
        if words[:1] == ["op_point"] and len(words) == 2 + len(QUANTITIES):
            points[words[1]] = {quantity: abs(float(word)) for quantity, word in zip(QUANTITIES, words[2:])}
    missing = [name for name in PROBES if name not in points or points[name]["id"] <= 0]
    if missing:
        raise SummaryError(f"no operating point for {', '.join(missing)}")
    return points


def kit_noise(flavour):
    """The flicker and thermal noise parameters of a kit device, which must not vary across its bins."""
    text = kit.path("libs.tech", "combined", "continuous", "models_fet.spice").read_text()
    block = re.search(rf"^\.subckt\s+sky130_fd_pr__{flavour}\s.*?^\.ends", text, re.MULTILINE | re.DOTALL)
    if not block:
        raise SummaryError(f"the kit has no {flavour}")
    parameters = {}
    for name in ("noia", "ef", "toxe", "rnoia"):
        values = set(re.findall(rf"\b{name}\s*=\s*([-+0-9.eE]+)", block.group(0)))
        if len(values) != 1:
            raise SummaryError(f"{flavour} has {len(values)} values of {name}")
        parameters[name] = float(values.pop())
    return parameters


def device_noise(device, point, fingers, temp):
    """One side's device group: gm, gds, drain thermal noise (A^2/Hz) and gate flicker noise (V^2/Hz) at 1 MHz.

    Flicker is the kit's fnoimod 1 in its weak-inversion limit, q^2 kT NOIA / (Cox^2 W L f^EF),
    which reads high in moderate inversion. Thermal is the kit's tnoimod 1 reduced to
    4kT rnoia^2 gm^2 Vdsat / Id.
    """
    parameters = kit_noise(device["flavour"])
    kt = BOLTZMANN * (temp + 273.15)
    cox = EPSILON_OX / parameters["toxe"]
    area = fingers * device["w"] * device["l"] * 1e-12
    gm = fingers * point["gm"]
    gamma = parameters["rnoia"] ** 2 * point["gm"] * point["vdsat"] / point["id"]
    flicker = CHARGE ** 2 * kt * parameters["noia"] / (cox ** 2 * area * FREQUENCY ** parameters["ef"] * 1e10)
    return {"gm": gm, "gds": fingers * point["gds"], "thermal": 4 * kt * gamma * gm, "flicker": flicker}


def hand_estimate(sizing, points, temp):
    """Input-referred noise power at 1 MHz in nV^2/Hz, both sides, per term as (flicker, thermal).

    Pair, sinks, top sources and share put their noise currents straight into the signal path.
    Each booster holds its folding node to its own input noise, which drives a current through
    everything else on that node (the share's gds above all) into the cascode.
    """
    groups = {}
    for name in PROBES:
        device = probe_device(sizing, name)
        groups[name] = device_noise(device, points[name], device["fingers"], temp)
    gm1 = groups["pair"]["gm"]
    folding = groups["pair"]["gds"] + groups["top"]["gds"] + groups["share"]["gds"]
    booster_gm = groups["booster_pair"]["gm"]

    # two sides; each booster has two of each device
    terms = {}
    for name, group in groups.items():
        if name.startswith("booster"):
            gain = 2 * 2 * (folding / gm1) ** 2 / booster_gm ** 2
        else:
            gain = 2 / gm1 ** 2
        terms[name] = (gain * group["gm"] ** 2 * group["flicker"] * 1e18, gain * group["thermal"] * 1e18)
    return terms
