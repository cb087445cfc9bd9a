"""The folded-cascode design example of Analog Integrated Circuits, Lecture 36, as a chain of functions."""

from dataclasses import dataclass, fields
from numbers import Real


def _require_positive(**values):
    for name, value in values.items():
        if not isinstance(value, Real) or isinstance(value, bool) or value <= 0:
            raise ValueError(f"{name} must be a positive number, got {value!r}")


@dataclass(frozen=True)
class LectureParameters:
    """Process, targets and the designer's choices, in SI units."""

    un_cox: float
    up_cox: float
    vtn: float
    vtp: float
    vdd: float
    lambda_n: float
    lambda_p: float
    length: float
    gain_target: float
    swing_target: float
    power: float
    input_share: float
    vov_top: float
    vov_cascode: float
    vov_mirror: float
    vdsat_tail: float
    gm_mirror_slide: float

    def __post_init__(self):
        _require_positive(**{field.name: getattr(self, field.name) for field in fields(self)})
        if self.input_share >= 1:
            raise ValueError(f"input_share must be below 1, got {self.input_share!r}")


# process and targets from the "Design Example" slide
# current split, overdrives and tail saturation voltage from the "Optimum VICM" slide
# gm5..8 as written on the "DC gain" slide
LECTURE = LectureParameters(
    un_cox=60e-6,
    up_cox=30e-6,
    vtn=0.7,
    vtp=0.7,
    vdd=3.0,
    lambda_n=0.1,
    lambda_p=0.2,
    length=0.5e-6,
    gain_target=2000.0,
    swing_target=1.5,
    power=9e-3,
    input_share=0.5,
    vov_top=0.5,
    vov_cascode=0.4,
    vov_mirror=0.3,
    vdsat_tail=0.4,
    gm_mirror_slide=50e-3,
)


# power budget
def supply_current(power, vdd):
    _require_positive(power=power, vdd=vdd)
    return power / vdd


@dataclass(frozen=True)
class BranchCurrents:
    top: float
    input: float
    tail: float
    cascode: float


def branch_currents(total_current, input_share):
    """M9 and M10 carry the whole supply current, each splitting into an input device and a cascode."""
    _require_positive(total_current=total_current, input_share=input_share)
    if input_share >= 1:
        raise ValueError(f"input_share must be below 1, got {input_share!r}")
    top = total_current / 2
    input_current = top * input_share
    return BranchCurrents(top=top, input=input_current, tail=2 * input_current, cascode=top - input_current)


# output levels and swing
def output_high(vdd, vov_top, vov_cascode):
    _require_positive(vdd=vdd, vov_top=vov_top, vov_cascode=vov_cascode)
    return vdd - vov_top - vov_cascode


def output_low(vov_sink, vov_mirror_cascode):
    _require_positive(vov_sink=vov_sink, vov_mirror_cascode=vov_mirror_cascode)
    return vov_sink + vov_mirror_cascode


def output_swing(high, low):
    if high <= low:
        raise ValueError(f"no room to swing between {low!r} V and {high!r} V")
    return high - low


# common modes
def optimum_output_common_mode(high, low):
    output_swing(high, low)
    return (high + low) / 2


def unity_gain_input_common_mode(output_common_mode):
    _require_positive(output_common_mode=output_common_mode)
    return output_common_mode


def input_gate_source(input_common_mode, vdsat_tail):
    """What is left of the input common mode for VGS1 once the tail has its saturation voltage."""
    _require_positive(input_common_mode=input_common_mode, vdsat_tail=vdsat_tail)
    return input_common_mode - vdsat_tail


# square-law small signal
def aspect_ratio(current, k_prime, vov):
    _require_positive(current=current, k_prime=k_prime, vov=vov)
    return 2 * current / (k_prime * vov**2)


def gm(current, vov):
    _require_positive(current=current, vov=vov)
    return 2 * current / vov


def rds(current, lambda_):
    _require_positive(current=current, lambda_=lambda_)
    return 1 / (lambda_ * current)


def parallel(*resistances):
    if not resistances:
        raise ValueError("parallel needs at least one resistance")
    for resistance in resistances:
        _require_positive(resistance=resistance)
    return 1 / sum(1 / resistance for resistance in resistances)


# output resistance and gain
def cascode_resistance(gm_cascode, rds_cascode, below):
    """The lecture's gm rds r form.

    Only the product is kept. The rds and r terms beside it are dropped, which matters most
    where gm rds is as small as it is for M3 and M4.
    """
    _require_positive(gm_cascode=gm_cascode, rds_cascode=rds_cascode, below=below)
    return gm_cascode * rds_cascode * below


def r_up(gm_cascode, rds_cascode, rds_top, rds_input):
    return cascode_resistance(gm_cascode, rds_cascode, parallel(rds_top, rds_input))


def r_down(gm_mirror_cascode, rds_mirror_cascode, rds_sink):
    return cascode_resistance(gm_mirror_cascode, rds_mirror_cascode, rds_sink)


def dc_gain(gm_input, up, down):
    _require_positive(gm_input=gm_input)
    return gm_input * parallel(up, down)


@dataclass(frozen=True)
class Design:
    supply_current: float
    currents: BranchCurrents
    output_high: float
    output_low: float
    swing: float
    output_common_mode: float
    input_common_mode: float
    vgs_input: float
    vov_input: float
    wl_top: float
    wl_cascode: float
    wl_mirror: float
    wl_input: float
    wl_tail: float
    gm_input: float
    gm_cascode: float
    gm_mirror: float
    gm_mirror_recomputed: float
    rds_input: float
    rds_cascode: float
    rds_mirror: float
    rds_top: float
    r_up: float
    r_down: float
    gain: float


def design(parameters=LECTURE, gm_mirror=None):
    """Run the lecture's chain from power budget to DC gain.

    Without gm_mirror, M5 to M8 take the 50 mS of the "DC gain" slide, which r_down and the
    gain on that slide follow from. 2I/Vov gives a tenth of it, kept as gm_mirror_recomputed.
    """
    if gm_mirror is None:
        gm_mirror = parameters.gm_mirror_slide
    _require_positive(gm_mirror=gm_mirror)

    # currents
    total = supply_current(parameters.power, parameters.vdd)
    currents = branch_currents(total, parameters.input_share)

    # levels
    high = output_high(parameters.vdd, parameters.vov_top, parameters.vov_cascode)
    low = output_low(parameters.vov_mirror, parameters.vov_mirror)
    output_common_mode = optimum_output_common_mode(high, low)
    input_common_mode = unity_gain_input_common_mode(output_common_mode)
    vgs_input = input_gate_source(input_common_mode, parameters.vdsat_tail)
    vov_input = vgs_input - parameters.vtn
    _require_positive(vov_input=vov_input)

    # sizes
    wl_top = aspect_ratio(currents.top, parameters.up_cox, parameters.vov_top)
    wl_cascode = aspect_ratio(currents.cascode, parameters.up_cox, parameters.vov_cascode)
    wl_mirror = aspect_ratio(currents.cascode, parameters.un_cox, parameters.vov_mirror)
    wl_input = aspect_ratio(currents.input, parameters.un_cox, vov_input)
    wl_tail = aspect_ratio(currents.tail, parameters.un_cox, parameters.vdsat_tail)

    # small signal
    gm_input = gm(currents.input, vov_input)
    gm_cascode = gm(currents.cascode, parameters.vov_cascode)
    rds_input = rds(currents.input, parameters.lambda_n)
    rds_cascode = rds(currents.cascode, parameters.lambda_p)
    rds_mirror = rds(currents.cascode, parameters.lambda_n)
    rds_top = rds(currents.top, parameters.lambda_p)

    # gain
    up = r_up(gm_cascode, rds_cascode, rds_top, rds_input)
    down = r_down(gm_mirror, rds_mirror, rds_mirror)

    return Design(
        supply_current=total,
        currents=currents,
        output_high=high,
        output_low=low,
        swing=output_swing(high, low),
        output_common_mode=output_common_mode,
        input_common_mode=input_common_mode,
        vgs_input=vgs_input,
        vov_input=vov_input,
        wl_top=wl_top,
        wl_cascode=wl_cascode,
        wl_mirror=wl_mirror,
        wl_input=wl_input,
        wl_tail=wl_tail,
        gm_input=gm_input,
        gm_cascode=gm_cascode,
        gm_mirror=gm_mirror,
        gm_mirror_recomputed=gm(currents.cascode, parameters.vov_mirror),
        rds_input=rds_input,
        rds_cascode=rds_cascode,
        rds_mirror=rds_mirror,
        rds_top=rds_top,
        r_up=up,
        r_down=down,
        gain=dc_gain(gm_input, up, down),
    )


PREFIXES = ((1e6, "M"), (1e3, "k"), (1.0, ""), (1e-3, "m"), (1e-6, "u"))


def engineering(value, unit=""):
    if not unit:
        return f"{value:.4g}"
    for scale, prefix in PREFIXES:
        if abs(value) >= scale / 10:
            return f"{value / scale:.4g} {prefix}{unit}"
    return f"{value:.4g} {unit}"


def chain_rows(result):
    currents = result.currents
    return [
        ("supply current", engineering(result.supply_current, "A"), "3 mA"),
        ("I9 = I10", engineering(currents.top, "A"), "1.5 mA"),
        ("I1 = I2", engineering(currents.input, "A"), "0.75 mA"),
        ("I0", engineering(currents.tail, "A"), "1.5 mA"),
        ("I3 to I8", engineering(currents.cascode, "A"), "0.75 mA"),
        ("output high", engineering(result.output_high, "V"), "2.1 V"),
        ("output low", engineering(result.output_low, "V"), "0.6 V"),
        ("swing", engineering(result.swing, "V"), "1.5 V"),
        ("output common mode", engineering(result.output_common_mode, "V"), "1.35 V"),
        ("VICM", engineering(result.input_common_mode, "V"), "1.35 V"),
        ("VGS1", engineering(result.vgs_input, "V"), "0.95 V"),
        ("W/L M9, M10", engineering(result.wl_top), "400"),
        ("W/L M3, M4", engineering(result.wl_cascode), "313"),
        ("W/L M5 to M8", engineering(result.wl_mirror), "278"),
        ("W/L M1, M2", engineering(result.wl_input), "400"),
        ("W/L M0", engineering(result.wl_tail), "not given"),
        ("gm1,2", engineering(result.gm_input, "S"), "6 mS"),
        ("gm3,4", engineering(result.gm_cascode, "S"), "3.8 mS"),
        ("gm5..8 used", engineering(result.gm_mirror, "S"), "50 mS"),
        ("rds1,2 = rds5..8", engineering(result.rds_input, "Ohm"), "13.3 kOhm"),
        ("rds3,4", engineering(result.rds_cascode, "Ohm"), "6.67 kOhm"),
        ("rds9,10", engineering(result.rds_top, "Ohm"), "3.33 kOhm"),
        ("r_up", engineering(result.r_up, "Ohm"), "66.5 kOhm"),
        ("r_down", engineering(result.r_down, "Ohm"), "8.8 MOhm"),
        ("DC gain", engineering(result.gain), "about 400"),
    ]


def main():
    slide = design()
    recomputed = design(gm_mirror=slide.gm_mirror_recomputed)

    print(f"{'figure':<20}{'computed':>14}{'slide':>14}")
    for label, computed, stated in chain_rows(slide):
        print(f"{label:<20}{computed:>14}{stated:>14}")
    print(f"gain target {engineering(LECTURE.gain_target)}, reached {engineering(slide.gain)}")

    factor = slide.gm_mirror / slide.gm_mirror_recomputed
    print(
        f"gm5..8 is {engineering(slide.gm_mirror, 'S')} on the slide but 2I/Vov gives "
        f"{engineering(slide.gm_mirror_recomputed, 'S')}, a factor of {factor:.1f}."
    )
    print(
        f"With {engineering(recomputed.gm_mirror, 'S')} r_down is {engineering(recomputed.r_down, 'Ohm')} "
        f"and the gain {engineering(recomputed.gain)}."
    )


if __name__ == "__main__":
    main()
