"""Swing cases: a behavioural OTA whose gain edges are known by hand, and an open-loop reading of the range."""

import math
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from tests.cases.ota import IDLE_PINS

OPEN_LOOP = Path(__file__).resolve().parent / "swing_open_loop.sp"

# the swing bench's reference and sweep end
VCM = 0.8
SWEEP_END = 1.2

# The output common mode stays within 0.2 V of VCM over the whole sweep, as the bench asks of a true point; jump
# plants a narrow dip of the common mode at one output difference, jump_at.
SWING = {"gain": 1000.0, "knee_high": 0.55, "knee_low": 0.55, "offset": 0.0, "dip": 0.0, "dip_at": 0.25,
         "dip_width": 0.05, "cm_slope": 0.04, "cm_bow": -0.08, "cm_offset": 0.0, "jump": 0.0, "jump_at": -0.4,
         "jump_width": 0.005}


def with_floor(text, floor_db):
    """A deck with gain_floor_db set right under its title line, as sign-off sets it."""
    title, body = text.split("\n", 1)
    return f"{title}\n.param gain_floor_db={floor_db}\n{body}"


def swing_ota(**changes):
    """The OTA's ports around ideal sources. The output difference u solves vid = H(u), with

        H(u) = offset + (u + u^3 / (3 Vk^2)) / A + D w (tanh((u - u0) / w) + tanh(u0 / w))

    so the gain 1 / H'(u) is A / (1 + (u / Vk)^2) away from the dip of depth D (dip) and width w (dip_width)
    at u0 (dip_at). Vk is knee_high above zero output and knee_low below it. Both outputs carry a common mode
    that is a parabola in u, moved by cm_offset, with a Gaussian of height jump and width jump_width at
    jump_at.

    We write the input from the output, not the output from the input, because the bench's loop then solves a
    nearly linear equation. With a tanh output stage Newton cycles between the two rails at some sweep points.
    """
    p = {name: repr(number) for name, number in dict(SWING, **changes).items()}
    u = "V(vod,VSS)"
    cubic = (f"({u} > 0 ? ({u} + {u}^3 / (3 * {p['knee_high']}^2)) / {p['gain']}"
             f" : ({u} + {u}^3 / (3 * {p['knee_low']}^2)) / {p['gain']})")
    dip = (f"{p['dip']} * {p['dip_width']} * (tanh(({u} - {p['dip_at']}) / {p['dip_width']})"
           f" + tanh({p['dip_at']} / {p['dip_width']}))")
    common = (f"{p['cm_offset']} + {p['cm_slope']} * {u} + {p['cm_bow']} * {u} * {u}"
              f" + {p['jump']} * exp(-(({u} - {p['jump_at']}) / {p['jump_width']})^2)")
    return f"""\
{IDLE_PINS}
* differential output, the node where the input difference equals H(vod)
BDIFF VSS vod I = V(INP,INN) - {p['offset']} - {cubic} - {dip}

* outputs around VCM
BOUTP OUTP VSS V = V(VCM,VSS) + {u} / 2 + {common}
BOUTN OUTN VSS V = V(VCM,VSS) - {u} / 2 + {common}
.ends ota
"""


def input_difference(vod, p):
    """H at an output difference vod, in V."""
    knee = np.where(vod > 0, p["knee_high"], p["knee_low"])
    width = p["dip_width"]
    dip = p["dip"] * width * (np.tanh((vod - p["dip_at"]) / width) + np.tanh(p["dip_at"] / width))
    return p["offset"] + (vod + vod ** 3 / (3 * knee ** 2)) / p["gain"] + dip


def incremental_gain(vod, p):
    knee = np.where(vod > 0, p["knee_high"], p["knee_low"])
    slowness = (1 + (vod / knee) ** 2) / p["gain"] + p["dip"] * (1 - np.tanh((vod - p["dip_at"]) / p["dip_width"]) ** 2)
    return 1 / slowness


def hand_edge(side, floor_db=54, **changes):
    """The output at which the OTA's own gain first falls under floor_db, walking out from zero output on side
    (+1 or -1), or None when it stays above up to the end of the sweep."""
    p = dict(SWING, **changes)
    floor = 10 ** (floor_db / 20)
    if incremental_gain(0.0, p) < floor:
        return 0.0

    # the loop's sweep value is vod + vid
    grid = side * np.arange(0, SWEEP_END + 1e-5, 1e-5)
    inside = np.abs(grid + input_difference(grid, p)) <= SWEEP_END
    under = np.nonzero((incremental_gain(grid, p) < floor) & inside)[0]
    if not len(under):
        return None
    first = under[0]
    low, high = sorted((grid[first - 1], grid[first]))
    return brentq(lambda vod: incremental_gain(vod, p) - floor, low, high, xtol=1e-12)


def closed_form_edge(knee, gain=SWING["gain"], floor_db=54):
    """The edge outside the dip, where A / (1 + (u / Vk)^2) equals the floor G."""
    return knee * math.sqrt(gain / 10 ** (floor_db / 20) - 1)


def hand_cm(vod, **changes):
    p = dict(SWING, **changes)
    jump = p["jump"] * math.exp(-((vod - p["jump_at"]) / p["jump_width"]) ** 2)
    return VCM + p["cm_offset"] + p["cm_slope"] * vod + p["cm_bow"] * vod ** 2 + jump


# open-loop reading

def open_loop_deck(low, high, step):
    """The open-loop deck sweeping vid over the windows low and high, each (start, stop) in V."""
    title, body = OPEN_LOOP.read_text().split("\n", 1)
    values = {"low_start": low[0], "low_stop": low[1], "high_start": high[0], "high_stop": high[1], "step": step}
    settings = "\n".join(f".param {name}={value!r}" for name, value in values.items())
    return f"{title}\n{settings}\n{body}"


def read_points(*paths):
    """(vid, vod) pairs of wrdata files, in order of vid, with a point that two sweeps share taken once."""
    rows = [line.split() for path in paths for line in Path(path).read_text().splitlines()[1:] if line.strip()]
    points = []
    for vid, vod in sorted((float(row[1]), float(row[2])) for row in rows):
        if not points or vid - points[-1][0] > 1e-12:
            points.append((vid, vod))
    return points


def steps(points):
    """Gain in dB between neighbouring points, at their mean output."""
    result = []
    for (vid_a, vod_a), (vid_b, vod_b) in zip(points, points[1:]):
        slope = (vod_b - vod_a) / (vid_b - vid_a)
        if slope <= 0:
            raise ValueError(f"the transfer falls between vid = {vid_a:.4e} and {vid_b:.4e} V")
        result.append(((vod_a + vod_b) / 2, 20 * math.log10(slope)))
    return result


def first_under(gains, start, direction, floor_db):
    """The index of the first step under the floor walking from start in direction, or None."""
    index = start
    while 0 <= index + direction < len(gains):
        if gains[index + direction][1] < floor_db:
            return index + direction
        index += direction
    return None


def crossing(gains, inner, outer, floor_db):
    """The output where the gain meets the floor, linear in dB between two steps."""
    (mid_in, gain_in), (mid_out, gain_out) = gains[inner], gains[outer]
    return mid_in + (floor_db - gain_in) * (mid_out - mid_in) / (gain_out - gain_in)


def coarse_windows(points, floor_db):
    """The vid windows, low side then high side, that hold the first step under the floor out from the centre.

    Each window runs from the last step above the floor to the end of the first step under it, so the fine pass
    starts above the floor on its inner side.
    """
    gains = steps(points)
    centre = min(range(len(gains)), key=lambda index: abs(gains[index][0]))
    if gains[centre][1] < floor_db:
        raise ValueError("the gain is under the floor at the centre")
    high = first_under(gains, centre, +1, floor_db)
    low = first_under(gains, centre, -1, floor_db)
    if high is None or low is None:
        raise ValueError("the coarse pass does not reach the floor on both sides")
    return (points[low][0], points[low + 2][0]), (points[high - 1][0], points[high + 1][0])


def fine_edge(points, floor_db, side):
    """The edge in a fine window, walking out from its inner end (the high end for the low side)."""
    gains = steps(points)
    inner = 0 if side > 0 else len(gains) - 1
    if gains[inner][1] < floor_db:
        raise ValueError("the fine window starts under the floor")
    outer = first_under(gains, inner, side, floor_db)
    if outer is None:
        raise ValueError("the fine window never falls under the floor")
    return crossing(gains, outer - side, outer, floor_db)
