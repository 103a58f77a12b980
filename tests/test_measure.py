import math

import pytest

from curves import grid, pwl
from embergap.measure import (MeasureError, Unanswered, box_tc, box_tc_ppm, check_working_state, good_at_low_supply,
                              good_error, good_fall_error, good_through_dip, psrr_db, repower_timing, sag_timing, startup_timing,
                              supply_rejection, time_above, toggle_timing, wake_timing)

TEMPS = [-40.0, -15.0, 10.0, 35.0, 60.0, 85.0]


def approx(value):
    return pytest.approx(value, rel=1e-6, abs=1e-9)


# equations

def test_box_tc_equation():
    assert box_tc_ppm(0.499, 0.501, 0.5, -40, 85) == approx(32.0)


def test_psrr_equation():
    assert psrr_db(0.24, 240e-6) == approx(60.0)


# temperature coefficient

@pytest.mark.parametrize("slope, v_min, v_max", [
    (5e-6, 0.499665, 0.50029),
    (-5e-6, 0.49971, 0.500335),
])
def test_tc_linear_cold_and_hot_minimum(slope, v_min, v_max):
    vref = [0.5 + slope * (temp - 27) for temp in TEMPS]
    figures = box_tc(TEMPS, vref)
    assert figures["tc_ppm"] == approx(10.0)
    assert figures["vref_min_v"] == approx(v_min)
    assert figures["vref_max_v"] == approx(v_max)


def test_tc_interpolates_nominal_at_27():
    figures = box_tc([-40, 10, 35, 85], [0.51, 0.50, 0.52, 0.505])
    assert figures["tc_ppm"] == pytest.approx(311.5265, rel=1e-6)


def test_tc_descending_sweep_and_wider_span():
    temps = [125, 85, 27, -40, -50]
    vref = [0.503, 0.501, 0.5, 0.5005, 0.5012]
    assert box_tc(temps, vref)["tc_ppm"] == approx(0.003 / (0.5 * 175) * 1e6)


@pytest.mark.parametrize("temps, vref", [
    ([-40, 27, 80], [0.50, 0.51, 0.50]),
    ([-30, 27, 85], [0.50, 0.51, 0.50]),
    ([-40, 85], [0.50, 0.51]),
    ([-40, 27, 27, 85], [0.50, 0.51, 0.51, 0.50]),
    ([-40, 27, 85], [0.5, 0.5, 0.5]),
])
def test_tc_rejects(temps, vref):
    with pytest.raises(MeasureError):
        box_tc(temps, vref)


# working state

def test_working_state_accepts_window_edges():
    check_working_state([1.08, 1.2, 1.32], [0.4, 0.5, 0.6], "vdd")


@pytest.mark.parametrize("vref, shown", [
    ([0.5, 0.5, 0.61], "0.61 V at vdd = 1.32"),
    ([0.39, 0.5, 0.5], "0.39 V at vdd = 1.08"),
])
def test_working_state_names_the_point(vref, shown):
    with pytest.raises(MeasureError, match=shown):
        check_working_state([1.08, 1.2, 1.32], vref, "vdd")


# supply rejection

@pytest.mark.parametrize("vref, psrr, span_uv", [
    ([0.5, 0.5001, 0.50024], 60.0, 240.0),
    ([0.50024, 0.5001, 0.5], 60.0, 240.0),
    ([0.5, 0.50024, 0.5001], 60.0, 240.0),
    ([0.5, 0.50006, 0.50012], 66.0206, 120.0),
])
def test_supply_rejection(vref, psrr, span_uv):
    figures = supply_rejection([1.08, 1.2, 1.32], vref)
    assert figures["psrr_db"] == pytest.approx(psrr, abs=1e-4)
    assert figures["vref_span_uv"] == approx(span_uv)


@pytest.mark.parametrize("vdd, vref", [
    ([1.08, 1.2, 1.32], [0.5, 0.5, 0.5]),
    ([1.2, 1.2, 1.2], [0.5, 0.501, 0.502]),
    ([1.2], [0.5]),
])
def test_supply_rejects(vdd, vref):
    with pytest.raises(MeasureError):
        supply_rejection(vdd, vref)


# wake

TIMES = grid(100e-6, 0.1e-6)
PD_FALL = [(0, 1.2), (10e-6, 1.2), (10.2e-6, 0.0)]
READY_RISE = [(0, 0.0), (40e-6, 0.0), (40.2e-6, 1.2)]


def us(corners):
    return [(time * 1e-6, value) for time, value in corners]


def wake_with_reason(vref, ready=READY_RISE, pd=PD_FALL):
    return wake_timing(TIMES, pwl(TIMES, vref), pwl(TIMES, ready), pwl(TIMES, pd))


def wake(vref, ready=READY_RISE, pd=PD_FALL):
    figures, reason = wake_with_reason(vref, ready, pd)
    assert reason is None
    return figures


def test_wake_ramp():
    figures = wake(us([(10.1, 0.0), (30.1, 0.5)]))
    assert figures["settle_us"] == approx(19.96)
    assert figures["ready_us"] == approx(30.0)
    assert figures["ready_margin_us"] == approx(10.04)


@pytest.mark.parametrize("last_peak", [0.5012, 0.4988])
def test_wake_ringing_last_excursion_decides(last_peak):
    vref = us([(10.1, 0.0), (20, 0.503), (25, 0.4985), (30, last_peak), (35, 0.5)])
    figures = wake(vref)
    assert figures["settle_us"] == approx(30.0 + 5.0 / 6.0 - 10.1)


def test_wake_times_the_falling_edge_of_pd():
    pd = us([(0, 0.0), (5, 0.0), (5.2, 1.2), (10, 1.2), (10.2, 0.0)])
    figures = wake(us([(10.1, 0.0), (30.1, 0.5)]), pd=pd)
    assert figures["settle_us"] == approx(19.96)
    assert figures["ready_us"] == approx(30.0)


def test_wake_ready_glitch_is_ignored():
    ready = us([(0, 0.0), (15, 0.0), (15.2, 1.2), (16, 1.2), (16.2, 0.0), (40, 0.0), (40.2, 1.2)])
    assert wake(us([(10.1, 0.0), (30.1, 0.5)]), ready=ready)["ready_us"] == approx(30.0)


@pytest.mark.parametrize("vref, ready, pd", [
    (us([(10.1, 0.0), (30.1, 0.5)]), us([(0, 0.0), (5, 0.0), (5.2, 1.2)]), PD_FALL),
    (us([(10.1, 0.0), (30.1, 0.5)]), READY_RISE, us([(0, 0.0), (10, 0.0), (10.2, 1.2)])),
    (us([(10.1, 0.0), (30.1, 0.5)]), READY_RISE, us([(0, 0.003), (10, 0.003), (10.2, 0.0)])),
])
def test_wake_rejects(vref, ready, pd):
    with pytest.raises(MeasureError):
        wake(vref, ready, pd)


@pytest.mark.parametrize("vref, ready, lost, kept, words", [
    (us([(10.1, 0.0), (30.1, 0.5)]), [(0, 0.0)], "ready_us", "settle_us", "READY never rises"),
    (us([(10.1, 0.0), (30.1, 0.5), (96, 0.5), (97, 0.502), (98, 0.5)]), READY_RISE, "settle_us", "ready_us", "not settled"),
    ([(0, 0.5)], READY_RISE, "settle_us", "ready_us", "never leaves"),
])
def test_wake_unanswered_figure_is_nan(vref, ready, lost, kept, words):
    figures, reason = wake_with_reason(vref, ready)
    assert math.isnan(figures[lost]) and math.isnan(figures["ready_margin_us"])
    assert math.isfinite(figures[kept])
    assert words in reason


def test_wake_needs_points_in_the_tail():
    times = [0, 10e-6, 10.2e-6, 30e-6, 99e-6, 100e-6]
    with pytest.raises(MeasureError, match="last 5%"):
        wake_timing(times, [0, 0, 0, 0.5, 0.5, 0.5], [0, 0, 0, 0, 1.2, 1.2], [1.2, 1.2, 0, 0, 0, 0])


# startup

VDD_RAMP = us([(0, 0.0), (10, 1.2)])


def startup_with_reason(vref, ready, vdd=VDD_RAMP):
    return startup_timing(TIMES, pwl(TIMES, vref), pwl(TIMES, ready), pwl(TIMES, vdd))


def startup(vref, ready, vdd=VDD_RAMP):
    figures, reason = startup_with_reason(vref, ready, vdd)
    assert reason is None
    return figures


def test_startup_absolute_times():
    figures = startup(us([(5, 0.0), (25, 0.5)]), us([(30, 0.0), (30.2, 1.2)]))
    assert figures["settle_us"] == approx(24.96)
    assert figures["ready_us"] == approx(30.1)
    assert figures["ready_margin_us"] == approx(5.14)


def test_startup_negative_margin():
    figures = startup(us([(5, 0.0), (25, 0.5)]), us([(20, 0.0), (20.2, 1.2)]))
    assert figures["ready_margin_us"] == approx(20.1 - 24.96)


def test_startup_rejects_a_supply_that_never_comes_up():
    with pytest.raises(MeasureError):
        startup(us([(5, 0.0), (25, 0.5)]), us([(30, 0.0), (30.2, 1.2)]), us([(0, 0.0), (10, 0.3)]))


@pytest.mark.parametrize("vref, ready, lost, kept", [
    (us([(5, 0.0), (25, 0.5)]), [(0, 0.0)], "ready_us", "settle_us"),
    (us([(5, 0.0), (99, 0.5)]), us([(30, 0.0), (30.2, 1.2)]), "settle_us", "ready_us"),
])
def test_startup_unanswered_figure_is_nan(vref, ready, lost, kept):
    figures, reason = startup_with_reason(vref, ready)
    assert math.isnan(figures[lost]) and math.isnan(figures["ready_margin_us"])
    assert math.isfinite(figures[kept])
    assert reason


# PD toggled during start-up, then again with READY high

TOGGLE_PD = us([(0, 1.2), (10, 1.2), (10.2, 0.0), (20, 0.0), (20.2, 1.2), (21, 1.2), (21.2, 0.0),
                (80, 0.0), (80.2, 1.2), (81, 1.2), (81.2, 0.0)])
TOGGLE_VREF = us([(10.1, 0.0), (12, 0.3), (20.1, 0.3), (20.3, 0.0), (21.1, 0.0), (41.1, 0.5),
                  (80.1, 0.5), (80.3, 0.0)])
TOGGLE_READY = us([(0, 0.0), (60, 0.0), (60.2, 1.2), (80.14, 1.2), (80.16, 0.0)])


def toggle(vref=TOGGLE_VREF, ready=TOGGLE_READY, pd=TOGGLE_PD):
    return toggle_timing(TIMES, pwl(TIMES, vref), pwl(TIMES, ready), pwl(TIMES, pd))


def test_toggle_times_the_last_fall_before_ready():
    figures, reason = toggle()
    assert reason is None
    assert figures["settle_us"] == approx(41.06 - 21.1)
    assert figures["ready_us"] == approx(60.1 - 21.1)
    assert figures["ready_margin_us"] == approx(60.1 - 41.06)
    assert figures["ready_fall_ns"] == pytest.approx(50.0, abs=1e-3)


def test_toggle_ready_before_settling_is_negative():
    ready = us([(0, 0.0), (30, 0.0), (30.2, 1.2), (80.14, 1.2), (80.16, 0.0)])
    figures, _ = toggle(ready=ready)
    assert figures["ready_margin_us"] == approx(30.1 - 41.06)


def test_toggle_ready_that_stays_high_has_no_fall():
    ready = us([(0, 0.0), (60, 0.0), (60.2, 1.2)])
    figures, reason = toggle(ready=ready)
    assert math.isnan(figures["ready_fall_ns"])
    assert figures["ready_us"] == approx(60.1 - 21.1)
    assert "does not fall" in reason


def test_toggle_ready_that_never_rises_leaves_every_figure_open():
    figures, reason = toggle(ready=[(0, 0.0)])
    assert all(math.isnan(value) for value in figures.values())
    assert "never rises" in reason


@pytest.mark.parametrize("pd", [
    us([(0, 1.2), (80, 1.2), (80.2, 0.0)]),
    us([(0, 1.2), (10, 1.2), (10.2, 0.0)]),
])
def test_toggle_rejects_a_pd_without_both_edges(pd):
    with pytest.raises(MeasureError):
        toggle(pd=pd)


def test_toggle_rejects_columns_of_unequal_length():
    with pytest.raises(MeasureError):
        toggle_timing(TIMES, pwl(TIMES, TOGGLE_VREF)[:-1], pwl(TIMES, TOGGLE_READY), pwl(TIMES, TOGGLE_PD))


# GOOD against VREF on a slow supply ramp

RAMP_TIMES = grid(1e-3, 1e-6)
RAMP_VDD = [(0, 0.0), (1e-3, 1.2)]
RAMP_VREF = [(0, 0.0), (0.5e-3, 0.0), (0.75e-3, 0.5), (1e-3, 0.5)]


def ramp(good, vref=RAMP_VREF, threshold=0.6):
    times = RAMP_TIMES
    return good_error(times, pwl(times, vref), pwl(times, good), pwl(times, RAMP_VDD), threshold)


def test_good_error_late_good_sees_a_settled_vref():
    good = [(0, 0.0), (0.85e-3, 0.0), (0.851e-3, 1.2)]
    figures, reason = ramp(good)
    assert reason is None
    assert figures["good_vref_error_mv"] == approx(0.0)
    assert figures["good_vdd_v"] == pytest.approx(1.0212, abs=1e-4)


@pytest.mark.parametrize("vref, error_mv", [
    ([(0, 0.0), (0.5e-3, 0.0), (0.75e-3, 0.5), (1e-3, 0.5)], 298.0),
    ([(0, 0.9), (0.5e-3, 0.9), (0.75e-3, 0.5), (1e-3, 0.5)], 238.4),
])
def test_good_error_glitch_in_dropout_either_side(vref, error_mv):
    good = [(0, 0.0), (0.6e-3, 0.0), (0.601e-3, 1.2), (0.65e-3, 1.2), (0.651e-3, 0.0),
            (0.85e-3, 0.0), (0.851e-3, 1.2)]
    figures, _ = ramp(good, vref)
    assert figures["good_vref_error_mv"] == pytest.approx(error_mv, abs=1e-6)
    assert figures["good_vdd_v"] == pytest.approx(0.7212, abs=1e-4)


def test_good_error_good_low_at_the_end_is_unanswered():
    figures, reason = ramp([(0, 0.0)])
    assert math.isnan(figures["good_vref_error_mv"])
    assert "low at the end" in reason


@pytest.mark.parametrize("threshold", [0.0, 0.7])
def test_good_error_rejects_a_threshold_the_ramp_cannot_judge(threshold):
    with pytest.raises(MeasureError):
        ramp([(0, 1.2)], threshold=threshold)


def test_good_error_rejects_columns_of_unequal_length():
    times = RAMP_TIMES
    with pytest.raises(MeasureError):
        good_error(times, pwl(times, RAMP_VREF)[:-1], pwl(times, [(0, 1.2)]), pwl(times, RAMP_VDD), 0.6)


# supply up, down and up again

REPOWER_VDD = us([(0, 0.0), (1, 1.2), (16, 1.2), (17, 0.0), (37, 0.0), (38, 1.2)])
REPOWER_VREF = us([(2, 0.0), (5, 0.5), (16, 0.5), (17, 0.0), (40, 0.0), (45, 0.5)])
REPOWER_READY = us([(0, 0.0), (12, 0.0), (12.2, 1.2), (16, 1.2), (16.2, 0.0), (50, 0.0), (50.2, 1.2)])


def repower(vdd=REPOWER_VDD, vref=REPOWER_VREF, ready=REPOWER_READY):
    return repower_timing(TIMES, pwl(TIMES, vref), pwl(TIMES, ready), pwl(TIMES, vdd))


def test_repower_times_the_last_rise():
    figures, reason = repower()
    assert reason is None
    assert figures["settle_us"] == approx(45 - 0.01 - 37.5)
    assert figures["ready_us"] == approx(50.1 - 37.5)
    assert figures["ready_margin_us"] == approx(50.1 - 44.99)


def test_repower_early_ready_is_negative():
    ready = us([(0, 0.0), (12, 0.0), (12.2, 1.2), (16, 1.2), (16.2, 0.0), (40, 0.0), (40.2, 1.2)])
    figures, _ = repower(ready=ready)
    assert figures["ready_margin_us"] == approx(40.1 - 44.99)


def test_repower_ready_that_never_returns_is_unanswered():
    ready = us([(0, 0.0), (12, 0.0), (12.2, 1.2), (16, 1.2), (16.2, 0.0)])
    figures, reason = repower(ready=ready)
    assert math.isnan(figures["ready_us"]) and math.isfinite(figures["settle_us"])
    assert "never rises" in reason


@pytest.mark.parametrize("vdd", [
    us([(0, 0.0), (1, 1.2)]),
    us([(0, 0.0), (1, 1.2), (16, 1.2), (17, 0.6), (37, 0.6), (38, 1.2)]),
])
def test_repower_rejects_a_supply_without_a_full_cycle(vdd):
    with pytest.raises(MeasureError):
        repower(vdd=vdd)


# time above a level

def test_time_above_interpolates_both_margins():
    times = [0.0, 1.0, 2.0, 3.0]
    assert time_above(times, [-1.0, 1.0, 1.0, -1.0]) == approx(2.0)
    assert time_above(times, [-1.0, 1.0, 1.0, -1.0], [-3.0, 1.0, 1.0, 1.0]) == approx(1.75)
    assert time_above(times, [-1.0, -1.0, -1.0, -1.0]) == 0.0


# GOOD on a supply fall to zero

FALL_TIMES = grid(1.2e-3, 1e-6)
FALL_VDD = us([(0, 0.0), (50, 1.2), (150, 1.2), (1150, 0.0)])
FALL_VREF = us([(0, 0.0), (40, 0.5), (400, 0.5), (1150, 0.0)])
FALL_GOOD = us([(0, 0.0), (50, 1.2), (150, 1.2), (300, 1.02), (301, 0.0)])


def fall(good, vref=FALL_VREF, vdd=FALL_VDD):
    times = FALL_TIMES
    return good_fall_error(times, pwl(times, vref), pwl(times, good), pwl(times, vdd))


def test_fall_good_low_before_dropout():
    figures = fall(FALL_GOOD)
    assert figures["good_vref_error_mv"] == approx(0.0)
    assert figures["good_fall_vdd_v"] == approx(1.02)


def test_fall_good_high_over_a_bad_vref():
    good = FALL_GOOD + us([(599, 0.0), (600, 0.66), (650, 0.6), (651, 0.0)])
    figures = fall(good)
    assert figures["good_vref_error_mv"] == approx(500 / 3)
    assert figures["good_fall_vdd_v"] == approx(0.6)


def test_fall_error_is_against_vref_before_the_fall():
    vref = us([(0, 0.0), (40, 0.5), (150, 0.5), (250, 0.5008), (400, 0.5), (1150, 0.0)])
    assert fall(FALL_GOOD, vref)["good_vref_error_mv"] == pytest.approx(0.8, abs=1e-9)


def test_fall_ignores_good_below_the_logic_supply():
    good = FALL_GOOD + us([(1010, 0.0), (1011, 0.6 * 0.1668), (1150, 0.0)])
    assert fall(good)["good_vref_error_mv"] == approx(0.0)


def test_fall_rejects_a_dead_good():
    with pytest.raises(MeasureError, match="low before the fall"):
        fall([(0, 0.0)])


@pytest.mark.parametrize("vdd", [
    us([(0, 0.0), (50, 1.2)]),
    us([(0, 0.0), (50, 1.2), (150, 1.2), (1150, 0.6)]),
    [(0, 1.2), (150e-6, 1.2), (1.15e-3, 0.0)],
])
def test_fall_rejects_a_supply_without_a_rise_and_a_fall(vdd):
    with pytest.raises(MeasureError):
        fall(FALL_GOOD, vdd=vdd)


# GOOD on supply plateaus below the range

LOW_TIMES = grid(76e-6, 0.1e-6)
LOW_VDD = us([(0, 0.0), (5, 0.4), (13, 0.4), (14, 0.5), (22, 0.5), (23, 0.6), (31, 0.6), (32, 0.7), (40, 0.7),
              (41, 0.8), (49, 0.8), (50, 0.85), (58, 0.85), (59, 0.9), (67, 0.9), (68, 0.95), (76, 0.95)])


def low(good, vdd=LOW_VDD):
    times = LOW_TIMES
    return good_at_low_supply(times, pwl(times, good), pwl(times, vdd))


def test_low_supply_good_low_throughout():
    good = [(time, 0.1 * value) for time, value in LOW_VDD]
    figures = low(good)
    assert figures["good_high_ns"] == 0.0
    assert figures["good_peak_ratio"] == approx(0.1)


def test_low_supply_glitch_on_a_plateau():
    figures = low(us([(52, 0.0), (52.1, 0.85), (52.3, 0.85), (52.4, 0.0)]))
    assert figures["good_high_ns"] == pytest.approx(300.0, abs=1e-6)
    assert figures["good_peak_ratio"] == approx(1.0)


def test_low_supply_counts_from_the_logic_supply():
    figures = low(us([(0, 0.0), (3, 0.24), (3.1, 0.0)]))
    assert figures["good_high_ns"] == pytest.approx(500 + 100 * 0.12 / 0.244, abs=1e-6)


def test_low_supply_ignores_leakage_below_the_logic_supply():
    assert low(us([(0, 0.0), (2, 0.16), (2.1, 0.0)]))["good_high_ns"] == 0.0


@pytest.mark.parametrize("vdd", [LOW_VDD[:-1] + us([(76, 1.0)]), us([(0, 0.0), (76, 0.15)])])
def test_low_supply_rejects_a_supply_outside_the_plateaus(vdd):
    with pytest.raises(MeasureError):
        low([(0, 0.0)], vdd)


# READY through a supply sag with the clock running

SAG_TIMES = grid(149e-6, 0.1e-6)
SAG_VDD = us([(0, 0.0), (50, 1.08), (75, 1.08), (77, 0.75), (117, 0.75), (119, 1.08)])
SAG_VREF = us([(0, 0.0), (40, 0.5), (75, 0.5), (77, 0.3), (117, 0.3), (119, 0.45), (125, 0.5)])
SAG_READY = us([(0, 0.0), (60, 0.0), (60.1, 1.08), (75.5, 1.08), (75.6, 0.0), (130, 0.0), (130.1, 1.08)])
SAG_BACK = 117 + 2 * 0.2 / 0.33


def sag(ready=SAG_READY, vdd=SAG_VDD):
    times = SAG_TIMES
    return sag_timing(times, pwl(times, SAG_VREF), pwl(times, ready), pwl(times, vdd))


def test_sag_ready_low_until_vref_settles():
    figures, reason = sag()
    assert reason is None
    assert figures["ready_high_in_sag_ns"] == 0.0
    assert figures["settle_us"] == approx(124.88 - SAG_BACK)
    assert figures["ready_us"] == approx(130.05 - SAG_BACK)
    assert figures["ready_margin_us"] == approx(130.05 - 124.88)


def test_sag_ready_that_stays_high():
    figures, reason = sag(ready=us([(0, 0.0), (60, 0.0), (60.1, 1.08)]))
    assert reason is None
    assert figures["ready_high_in_sag_ns"] == approx((SAG_BACK - (75 + 2 * 0.13 / 0.33)) * 1e3)
    assert figures["ready_margin_us"] == approx(SAG_BACK - 124.88)


def test_sag_ready_that_never_returns_is_unanswered():
    figures, reason = sag(ready=us([(0, 0.0), (60, 0.0), (60.1, 1.08), (75.5, 1.08), (75.6, 0.0)]))
    assert math.isnan(figures["ready_margin_us"]) and figures["ready_high_in_sag_ns"] == 0.0
    assert "never rises" in reason


@pytest.mark.parametrize("ready, vdd", [
    (us([(0, 0.0), (130, 0.0), (130.1, 1.08)]), SAG_VDD),
    (SAG_READY, us([(0, 0.0), (50, 1.08)])),
    (SAG_READY, us([(0, 0.0), (50, 1.08), (75, 1.08), (77, 0.75)])),
])
def test_sag_rejects_a_sag_that_tests_nothing(ready, vdd):
    with pytest.raises(MeasureError):
        sag(ready, vdd)


# GOOD through a slow dip to 0.9 V and back

DIP_TIMES = grid(2.35e-3, 1e-6)
DIP_VDD = us([(0, 0.0), (50, 1.08), (150, 1.08), (1150, 0.9), (1250, 0.9), (2250, 1.08), (2350, 1.08)])


def dip(fall=1.02, rise=1.04, vdd=DIP_VDD):
    """GOOD rises at 1.0 V on the first ramp, falls at fall on the way down and rises at rise on the way back."""
    times = DIP_TIMES
    supply = pwl(times, vdd)
    bottom = supply.index(min(supply[round(150e-6 / 1e-6):]))
    good, vref = [], []
    state = False
    for index, (time, value) in enumerate(zip(times, supply)):
        if index > bottom:
            state = state or value >= rise
        elif time >= 150e-6:
            state = state and value >= fall
        else:
            state = value >= 1.0
        good.append(value if state else 0.0)
        vref.append(0.45 if value < 1.0 else 0.5003 if index > bottom else 0.5)
    return good_through_dip(times, vref, good, supply)


def test_dip_thresholds_and_error():
    figures = dip()
    assert figures["good_fall_vdd_v"] == pytest.approx(1.02, abs=3e-4)
    assert figures["good_rise_vdd_v"] == pytest.approx(1.04, abs=3e-4)
    assert figures["good_vref_error_mv"] == pytest.approx(0.3, abs=1e-6)


def test_dip_thresholds_in_the_other_order():
    figures = dip(fall=1.04, rise=1.02)
    assert figures["good_fall_vdd_v"] == pytest.approx(1.04, abs=3e-4)
    assert figures["good_rise_vdd_v"] == pytest.approx(1.02, abs=3e-4)


def test_dip_good_that_never_falls():
    figures = dip(fall=0.85)
    assert figures["good_fall_vdd_v"] == pytest.approx(0.9)
    assert figures["good_vref_error_mv"] == pytest.approx(50.0, abs=1e-6)


def test_dip_good_that_never_returns_is_unanswered():
    with pytest.raises(Unanswered):
        dip(rise=1.2)


@pytest.mark.parametrize("vdd", [
    us([(0, 0.0), (50, 1.08), (150, 1.08), (1150, 0.96), (1250, 0.96), (2250, 1.08), (2350, 1.08)]),
    us([(0, 0.0), (50, 1.08), (150, 1.08), (1150, 0.9), (2350, 0.9)]),
])
def test_dip_rejects_a_dip_that_tests_nothing(vdd):
    with pytest.raises(MeasureError):
        dip(vdd=vdd)


def test_dip_rejects_good_low_before_the_dip():
    with pytest.raises(MeasureError):
        dip(fall=1.1)
