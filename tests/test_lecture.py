from dataclasses import replace

import pytest

from rombic.sizing.lecture import (
    LECTURE, aspect_ratio, branch_currents, design, gm, main, output_swing, parallel, rds, supply_current)

# tolerances against the slide
# whole-number W/L, 312.5 written 313
WHOLE = 0.005
# three figures, 66.67 kOhm written 66.5 kOhm
THREE_FIGURES = 0.005
# two figures, 3.75 mS written 3.8 mS and 8.89 MOhm written 8.8 MOhm
TWO_FIGURES = 0.02
# "about 400" for 397
ABOUT = 0.01
# no rounding
EXACT = 1e-9

SLIDE = design()
RECOMPUTED = design(gm_mirror=SLIDE.gm_mirror_recomputed)
SWAPPED_K_PRIME = design(replace(LECTURE, un_cox=LECTURE.up_cox, up_cox=LECTURE.un_cox))
SWAPPED_LAMBDA = design(replace(LECTURE, lambda_n=LECTURE.lambda_p, lambda_p=LECTURE.lambda_n))

ASPECT_RATIOS = [
    ("wl_top", 400, WHOLE),
    ("wl_cascode", 313, WHOLE),
    ("wl_mirror", 278, WHOLE),
    ("wl_input", 400, WHOLE),
]
RESISTANCES = [
    ("rds_input", 13.3e3, THREE_FIGURES),
    ("rds_mirror", 13.3e3, THREE_FIGURES),
    ("rds_cascode", 6.67e3, THREE_FIGURES),
    ("rds_top", 3.33e3, THREE_FIGURES),
    ("r_up", 66.5e3, THREE_FIGURES),
    ("r_down", 8.8e6, TWO_FIGURES),
    ("gain", 400, ABOUT),
]


def close(value, slide, tolerance):
    return value == pytest.approx(slide, rel=tolerance)


def test_power_budget_sets_branch_currents():
    currents = SLIDE.currents
    assert close(SLIDE.supply_current, 3e-3, EXACT)
    assert close(currents.top, 1.5e-3, EXACT)
    assert close(currents.input, 0.75e-3, EXACT)
    assert close(currents.tail, 1.5e-3, EXACT)
    assert close(currents.cascode, 0.75e-3, EXACT)


def test_overdrive_split_sets_output_levels_and_swing():
    assert close(SLIDE.output_high, 2.1, EXACT)
    assert close(SLIDE.output_low, 0.6, EXACT)
    assert close(SLIDE.swing, 1.5, EXACT)


def test_unity_gain_puts_both_common_modes_halfway():
    assert close(SLIDE.output_common_mode, 1.35, EXACT)
    assert close(SLIDE.input_common_mode, 1.35, EXACT)
    assert close(SLIDE.vgs_input, 0.95, EXACT)
    assert close(SLIDE.vov_input, 0.25, EXACT)


@pytest.mark.parametrize("name, slide, tolerance", ASPECT_RATIOS)
def test_aspect_ratios_match_the_slide(name, slide, tolerance):
    assert close(getattr(SLIDE, name), slide, tolerance)


def test_transconductances_match_the_slide():
    assert close(SLIDE.gm_input, 6e-3, EXACT)
    assert close(SLIDE.gm_cascode, 3.8e-3, TWO_FIGURES)


@pytest.mark.parametrize("name, slide, tolerance", RESISTANCES)
def test_resistances_and_gain_match_the_slide(name, slide, tolerance):
    assert close(getattr(SLIDE, name), slide, tolerance)


def test_cascode_rds_is_twice_top_rds():
    assert close(SLIDE.rds_cascode, 2 * SLIDE.rds_top, EXACT)


def test_gain_falls_short_of_the_target():
    assert SLIDE.gain < LECTURE.gain_target / 4


@pytest.mark.parametrize("name, slide, tolerance", ASPECT_RATIOS)
def test_swapped_k_prime_misses_the_slide(name, slide, tolerance):
    assert not close(getattr(SWAPPED_K_PRIME, name), slide, tolerance)


@pytest.mark.parametrize("name, slide, tolerance", RESISTANCES)
def test_swapped_lambda_misses_the_slide(name, slide, tolerance):
    assert not close(getattr(SWAPPED_LAMBDA, name), slide, tolerance)


def test_one_swapped_device_misses_the_slide():
    assert not close(rds(0.75e-3, LECTURE.lambda_p), 13.3e3, THREE_FIGURES)
    assert not close(aspect_ratio(1.5e-3, LECTURE.un_cox, 0.5), 400, WHOLE)


def test_mirror_gm_on_the_slide_is_ten_times_2i_over_vov():
    recomputed = gm(0.75e-3, 0.3)
    factor = SLIDE.gm_mirror / recomputed
    print(f"gm5..8 on the slide   {SLIDE.gm_mirror * 1e3:.1f} mS")
    print(f"gm5..8 as 2I/Vov      {recomputed * 1e3:.1f} mS")
    print(f"factor                {factor:.1f}")
    for result in (SLIDE, RECOMPUTED):
        mirror = f"{result.gm_mirror * 1e3:>2.0f} mS"
        print(f"with {mirror}  r_down {result.r_down / 1e6:.3f} MOhm  gain {result.gain:.0f}")

    assert close(recomputed, 5e-3, EXACT)
    assert close(SLIDE.gm_mirror_recomputed, recomputed, EXACT)
    assert close(factor, 10, 0.01)
    assert close(RECOMPUTED.r_down, 0.889e6, THREE_FIGURES)
    assert close(RECOMPUTED.gain, 372, THREE_FIGURES)


@pytest.mark.parametrize("call", [
    lambda: aspect_ratio(0, LECTURE.un_cox, 0.3),
    lambda: aspect_ratio(0.75e-3, LECTURE.un_cox, 0),
    lambda: gm(0.75e-3, 0),
    lambda: rds(0, LECTURE.lambda_n),
    lambda: parallel(0, 1e3),
    lambda: supply_current(9e-3, 0),
    lambda: branch_currents(3e-3, 1),
    lambda: output_swing(0.6, 2.1),
    lambda: design(gm_mirror=0),
    lambda: replace(LECTURE, power=None),
    lambda: replace(LECTURE, vov_mirror=0),
    lambda: design(replace(LECTURE, vdsat_tail=0.7)),
])
def test_missing_or_non_positive_input_raises(call):
    with pytest.raises(ValueError):
        call()


def test_main_states_the_mirror_gm_discrepancy(capsys):
    main()
    output = capsys.readouterr().out
    assert "W/L M3, M4" in output
    assert "gm5..8 is 50 mS on the slide but 2I/Vov gives 5 mS, a factor of 10.0." in output
