"""Figures of merit from the Embergap bench waveforms."""

import math
from itertools import pairwise


class Unanswered(Exception):
    """The record is sound but holds no answer for one figure, such as a READY that never rises."""


class MeasureError(Exception):
    """The data holds no trustworthy answer."""


# working state
VREF_LOW = 0.4
VREF_HIGH = 0.6

# temperature sweep
NOMINAL_TEMP = 27.0
TEMP_RANGE = (-40.0, 85.0)
TEMP_SLACK = 1e-3

# settling
SETTLE_BAND = 1e-3
TAIL_FRACTION = 0.05
TAIL_POINTS = 3

# PD, READY and VDD sit near the 1.2 V core supply when high. A lower high level means
# the bench probes the wrong net, and half of it could be crossed by noise alone.
LOGIC_HIGH_MIN = 0.5


# equations

def box_tc_ppm(v_min, v_max, v_nominal, t_min, t_max):
    return (v_max - v_min) / (v_nominal * (t_max - t_min)) * 1e6


def psrr_db(vdd_span, vref_span):
    return 20 * math.log10(vdd_span / vref_span)


# helpers

def require_points(values, minimum, what):
    if len(values) < minimum:
        raise MeasureError(f"{what} has {len(values)} points, needs at least {minimum}")


def require_same_length(**columns):
    lengths = {name: len(values) for name, values in columns.items()}
    if len(set(lengths.values())) > 1:
        raise MeasureError(f"columns differ in length: {lengths}")


def interpolate(x, y, at):
    """y at x = at, linear between the neighbouring points of ascending x."""
    for (x0, y0), (x1, y1) in pairwise(zip(x, y)):
        if x0 <= at <= x1:
            if x1 == x0:
                return y0
            return y0 + (y1 - y0) * (at - x0) / (x1 - x0)
    raise MeasureError(f"{at:g} lies outside {x[0]:g} to {x[-1]:g}")


def crossing_time(times, values, index, level):
    """Time at which the segment from index to index + 1 passes level."""
    t0, t1 = times[index], times[index + 1]
    v0, v1 = values[index], values[index + 1]
    if v1 == v0:
        return t0
    return t0 + (t1 - t0) * (level - v0) / (v1 - v0)


def check_time_axis(times):
    require_points(times, 2, "the record")
    for index, (t0, t1) in enumerate(pairwise(times), 1):
        if t1 < t0:
            raise MeasureError(f"time runs backwards at point {index} ({t0:g} s to {t1:g} s)")
    if times[-1] == times[0]:
        raise MeasureError("the record spans no time")


def check_working_state(scale, vref, scale_name):
    """Every VREF point must lie in the working window, or the bench measured a dead core."""
    outside = [index for index, value in enumerate(vref) if not VREF_LOW <= value <= VREF_HIGH]
    if outside:
        first = outside[0]
        raise MeasureError(
            f"VREF = {vref[first]:.6g} V at {scale_name} = {scale[first]:g} is outside "
            f"{VREF_LOW} to {VREF_HIGH} V ({len(outside)} of {len(vref)} points)")


# temperature coefficient

def box_tc(temps, vref, nominal=NOMINAL_TEMP, span=TEMP_RANGE):
    require_same_length(temp=temps, vref=vref)
    require_points(temps, 3, "the temperature sweep")
    points = sorted(zip(temps, vref))
    temps = [temp for temp, _ in points]
    vref = [value for _, value in points]
    for t0, t1 in pairwise(temps):
        if t0 == t1:
            raise MeasureError(f"temperature {t0:g} C appears twice")

    t_min, t_max = temps[0], temps[-1]
    if t_min > span[0] + TEMP_SLACK or t_max < span[1] - TEMP_SLACK:
        raise MeasureError(f"the sweep covers {t_min:g} to {t_max:g} C, not {span[0]:g} to {span[1]:g} C")

    v_min, v_max = min(vref), max(vref)
    if v_max == v_min:
        raise MeasureError("VREF does not move with temperature, so the bench is not probing the reference")
    v_nominal = interpolate(temps, vref, nominal)

    return {
        "tc_ppm": box_tc_ppm(v_min, v_max, v_nominal, t_min, t_max),
        "vref_min_v": v_min,
        "vref_max_v": v_max,
    }


# supply rejection

def supply_rejection(vdd, vref):
    require_same_length(vdd=vdd, vref=vref)
    require_points(vdd, 2, "the supply sweep")

    vdd_span = max(vdd) - min(vdd)
    vref_span = max(vref) - min(vref)
    if vdd_span <= 0:
        raise MeasureError("VDD does not move")
    if vref_span == 0:
        raise MeasureError("VREF does not move with VDD, so the rejection is infinite")

    return {
        "psrr_db": psrr_db(vdd_span, vref_span),
        "vref_span_uv": vref_span * 1e6,
    }


# settling and READY

def crossings(times, values, level, rising):
    """Every time the signal passes level in one direction."""
    found = []
    for index, (v0, v1) in enumerate(pairwise(values)):
        if (v0 < level <= v1) if rising else (v0 > level >= v1):
            found.append(crossing_time(times, values, index, level))
    return found


def falling_edge(times, values, level):
    """First time the signal falls through level."""
    falls = crossings(times, values, level, rising=False)
    return falls[0] if falls else None


def settling_instant(times, vref, start, band=SETTLE_BAND, final=None):
    """Time after start from which VREF stays within band of its final value: the one given
    (from an operating point), or else the record's last value."""
    if final is None:
        final = vref[-1]
    outside = [index for index, (time, value) in enumerate(zip(times, vref))
               if time >= start and abs(value - final) > band]
    if not outside:
        raise Unanswered(f"VREF never leaves the {band * 1e3:g} mV band after the event, so there is no settling to time")

    # Demand several points in the tail, because the last point sits in the band by definition.
    tail_start = times[-1] - TAIL_FRACTION * (times[-1] - times[0])
    tail = [time for time in times if time >= tail_start]
    if len(tail) < TAIL_POINTS:
        raise MeasureError(f"the last {TAIL_FRACTION:.0%} of the record has {len(tail)} points, needs {TAIL_POINTS}")
    last = outside[-1]
    if times[last] >= tail_start:
        raise Unanswered(
            f"VREF is {(vref[last] - final) * 1e3:+.3g} mV off its final value at {times[last]:g} s, "
            f"in the last {TAIL_FRACTION:.0%} of the record, so it has not settled")

    edge = final + band if vref[last] > final else final - band
    return crossing_time(times, vref, last, edge)


def ready_instant(times, ready, level):
    """Time READY last rises through level, after which it stays high."""
    if ready[-1] <= level:
        raise Unanswered(f"READY never rises through {level:.3g} V to stay")
    low = [index for index, value in enumerate(ready) if value <= level]
    if not low:
        raise MeasureError(f"READY is above {level:.3g} V for the whole record")
    return crossing_time(times, ready, low[-1], level)


def check_logic_high(value, name):
    if value < LOGIC_HIGH_MIN:
        raise MeasureError(f"{name} high level is {value:.3g} V, under {LOGIC_HIGH_MIN} V")


def wake_timing(times, vref, ready, pd, final=None):
    """Settling and READY after PD falls, in microseconds from the PD edge, against VREF's
    final value if given, or else the record's last value."""
    require_same_length(time=times, vref=vref, ready=ready, pd=pd)
    check_time_axis(times)

    pd_high = max(pd)
    check_logic_high(pd_high, "PD")
    level = pd_high / 2
    wake = falling_edge(times, pd, level)
    if wake is None:
        raise MeasureError("PD never falls")

    settle, settle_reason = answer(lambda: settling_instant(times, vref, wake, final=final) - wake)
    ready_delay, ready_reason = answer(lambda: ready_instant(times, ready, level) - wake)
    if ready_delay < 0:
        raise MeasureError(f"READY is already high at {ready_delay + wake:g} s, before PD falls at {wake:g} s")

    return timing_figures(settle, ready_delay, settle_reason or ready_reason)


def good_drops(times, good, ready, level):
    """How often GOOD falls between its first rise and READY's last rise. Each fall resets the
    sequencer's count and clamps VREF again, so a wake that does not restart has none."""
    require_same_length(time=times, good=good, ready=ready)
    rises = crossings(times, good, level, rising=True)
    if not rises:
        raise MeasureError("GOOD never rises")
    ready_at = ready_instant(times, ready, level)
    return sum(1 for fall in crossings(times, good, level, rising=False) if rises[0] < fall < ready_at)


def startup_timing(times, vref, ready, vdd):
    """Settling and READY after power-up, in microseconds from time zero."""
    require_same_length(time=times, vref=vref, ready=ready, vdd=vdd)
    check_time_axis(times)

    vdd_final = vdd[-1]
    check_logic_high(vdd_final, "VDD")

    settle, settle_reason = answer(lambda: settling_instant(times, vref, times[0]))
    ready_at, ready_reason = answer(lambda: ready_instant(times, ready, vdd_final / 2))

    return timing_figures(settle, ready_at, settle_reason or ready_reason)


def repower_timing(times, vref, ready, vdd):
    """Settling and READY after the supply's last rise, in microseconds from that rise."""
    require_same_length(time=times, vref=vref, ready=ready, vdd=vdd)
    check_time_axis(times)

    vdd_final = vdd[-1]
    check_logic_high(vdd_final, "VDD")
    rises = crossings(times, vdd, vdd_final / 2, rising=True)
    if len(rises) < 2:
        raise MeasureError(f"the supply rises {len(rises)} times, not twice")
    if min(vdd) > 0.1 * vdd_final:
        raise MeasureError(f"the supply falls only to {min(vdd):.3g} V between its rises")
    rise = rises[-1]
    keep = [index for index, time in enumerate(times) if time >= rise]
    after = (lambda column: [column[index] for index in keep])

    settle, settle_reason = answer(lambda: settling_instant(after(times), after(vref), rise) - rise)
    ready_delay, ready_reason = answer(lambda: ready_instant(after(times), after(ready), vdd_final / 2) - rise)
    return timing_figures(settle, ready_delay, settle_reason or ready_reason)


def answer(measurement):
    """(value, None), or (nan, reason) where the record holds no answer."""
    try:
        return measurement(), None
    except Unanswered as reason:
        return math.nan, str(reason)


def timing_figures(settle, ready, reason):
    """Times in microseconds. A figure without an answer is nan, and the reason comes along."""
    figures = {
        "settle_us": settle * 1e6,
        "ready_us": ready * 1e6,
        "ready_margin_us": (ready - settle) * 1e6,
    }
    return figures, reason


def toggle_timing(times, vref, ready, pd):
    """Wake-up after PD was pulsed high during start-up, and READY's fall when PD rises with READY high.

    Settling and READY are timed from the last PD fall before READY first rises, on the record up
    to the PD rise that follows; READY's fall is timed from that rise, in nanoseconds."""
    require_same_length(time=times, vref=vref, ready=ready, pd=pd)
    check_time_axis(times)

    pd_high = max(pd)
    check_logic_high(pd_high, "PD")
    level = pd_high / 2
    ready_rises = crossings(times, ready, level, rising=True)
    if not ready_rises:
        nan = math.nan
        figures = {"settle_us": nan, "ready_us": nan, "ready_margin_us": nan, "ready_fall_ns": nan}
        return figures, "READY never rises"

    falls = [time for time in crossings(times, pd, level, rising=False) if time < ready_rises[0]]
    if not falls:
        raise MeasureError("PD never falls before READY rises")
    rises = [time for time in crossings(times, pd, level, rising=True) if time > ready_rises[0]]
    if not rises:
        raise MeasureError("PD does not rise again once READY is high")
    wake, stop = falls[-1], rises[0]

    # the wake-up, on the record before PD rises again
    window = [index for index, time in enumerate(times) if time <= stop]
    cut = (lambda column: [column[index] for index in window])
    settle, settle_reason = answer(lambda: settling_instant(cut(times), cut(vref), wake) - wake)
    ready_delay, ready_reason = answer(lambda: ready_instant(cut(times), cut(ready), level) - wake)
    figures, reason = timing_figures(settle, ready_delay, settle_reason or ready_reason)

    # READY's fall once PD rises
    ready_falls = [time for time in crossings(times, ready, level, rising=False) if time > stop]
    if ready_falls:
        figures["ready_fall_ns"] = (ready_falls[0] - stop) * 1e9
    else:
        figures["ready_fall_ns"] = math.nan
        reason = reason or "READY does not fall after PD rises"
    return figures, reason


def good_error(times, vref, good, vdd, threshold):
    """Largest VREF error, against its last value, at any point where GOOD reads high.

    GOOD reads high above threshold, as the sequencer's input does."""
    require_same_length(time=times, vref=vref, good=good, vdd=vdd)
    check_time_axis(times)
    if threshold <= 0:
        raise MeasureError(f"GOOD threshold {threshold:g} V is not positive")
    if vdd[-1] < 2 * threshold:
        raise MeasureError(f"VDD ends at {vdd[-1]:.3g} V, under twice the GOOD threshold")
    if good[-1] <= threshold:
        return {"good_vref_error_mv": math.nan, "good_vdd_v": math.nan}, "GOOD is low at the end of the ramp"

    final = vref[-1]
    high = [index for index, value in enumerate(good) if value > threshold]
    worst = max(high, key=lambda index: abs(vref[index] - final))
    return {
        "good_vref_error_mv": abs(vref[worst] - final) * 1e3,
        "good_vdd_v": vdd[high[0]],
    }, None


# GOOD and READY at low supply

# The kit's logic cells run from the same supply, so an output reads high above half
# of the supply at that instant. Below 0.2 V no cell decides anything, and an output
# above half of such a supply is only leakage, so it is not counted.
LOGIC_SUPPLY_MIN = 0.2

# the bottom of the supply range, below which READY must be low
SUPPLY_RANGE_LOW = 0.95

# a held supply repeats its value to within this
SUPPLY_FLAT = 1e-6


def reads_high(value, vdd):
    return vdd > LOGIC_SUPPLY_MIN and value > vdd / 2


def time_above(times, *margins):
    """Total time during which every margin, linear between its points, is positive."""
    total = 0.0
    for index, (t0, t1) in enumerate(pairwise(times)):
        start, stop = 0.0, 1.0
        for margin in margins:
            m0, m1 = margin[index], margin[index + 1]
            if m0 <= 0 and m1 <= 0:
                stop = 0.0
            elif m0 <= 0 or m1 <= 0:
                cross = m0 / (m0 - m1)
                if m0 > 0:
                    stop = min(stop, cross)
                else:
                    start = max(start, cross)
        total += max(stop - start, 0.0) * (t1 - t0)
    return total


def high_margin(values, vdd):
    return [value - supply / 2 for value, supply in zip(values, vdd)]


def supply_margin(vdd):
    return [supply - LOGIC_SUPPLY_MIN for supply in vdd]


def good_fall_error(times, vref, good, vdd):
    """Largest VREF error, against its value just before the supply falls, wherever GOOD reads high on the fall."""
    require_same_length(time=times, vref=vref, good=good, vdd=vdd)
    check_time_axis(times)
    peak = max(vdd)
    check_logic_high(peak, "VDD")

    # the fall starts at the last point of the held supply
    start = max(index for index, value in enumerate(vdd) if value >= peak - SUPPLY_FLAT)
    if vdd[0] >= peak - SUPPLY_FLAT:
        raise MeasureError(f"the supply starts at {vdd[0]:.3g} V, its highest, so it never rises and settles first")
    if min(vdd[start:]) > 0.1 * peak:
        raise MeasureError(f"the supply falls only to {min(vdd[start:]):.3g} V from {peak:.3g} V")
    if not reads_high(good[start], vdd[start]):
        raise MeasureError(f"GOOD is {good[start]:.3g} V with the supply at {vdd[start]:.3g} V when the fall starts, "
                           "so it is low before the fall and the fall proves nothing")

    reference = vref[start]
    high = [index for index in range(start, len(times)) if reads_high(good[index], vdd[index])]
    worst = max(abs(vref[index] - reference) for index in high)
    return {
        "good_vref_error_mv": worst * 1e3,
        "good_fall_vdd_v": vdd[high[-1]],
    }


def good_at_low_supply(times, good, vdd):
    """Time GOOD reads high, and its largest fraction of the supply, on supply plateaus below the range."""
    require_same_length(time=times, good=good, vdd=vdd)
    check_time_axis(times)
    if max(vdd) <= LOGIC_SUPPLY_MIN:
        raise MeasureError(f"the supply stays at or below {LOGIC_SUPPLY_MIN} V, where no logic decides anything")
    if max(vdd) > SUPPLY_RANGE_LOW + SUPPLY_FLAT:
        raise MeasureError(f"the supply reaches {max(vdd):.4g} V, above {SUPPLY_RANGE_LOW} V, where GOOD may be high")

    powered = [index for index, supply in enumerate(vdd) if supply > LOGIC_SUPPLY_MIN]
    return {
        "good_high_ns": time_above(times, high_margin(good, vdd), supply_margin(vdd)) * 1e9,
        "good_peak_ratio": max(good[index] / vdd[index] for index in powered),
    }


def sag_timing(times, vref, ready, vdd):
    """READY while a supply sag stays below the range, and READY against VREF's settling once the supply is back.

    The sag is the supply's last fall through the range's bottom before its last rise through it."""
    require_same_length(time=times, vref=vref, ready=ready, vdd=vdd)
    check_time_axis(times)

    vdd_final = vdd[-1]
    check_logic_high(vdd_final, "VDD")
    if vdd_final < SUPPLY_RANGE_LOW:
        raise MeasureError(f"the supply ends at {vdd_final:.3g} V, below the range's {SUPPLY_RANGE_LOW} V")
    rises = crossings(times, vdd, SUPPLY_RANGE_LOW, rising=True)
    if len(rises) < 2:
        raise MeasureError(f"the supply rises through {SUPPLY_RANGE_LOW} V {len(rises)} times, not twice")
    back = rises[-1]
    falls = [time for time in crossings(times, vdd, SUPPLY_RANGE_LOW, rising=False) if time < back]

    # READY must be high before the sag, or the sag tests nothing
    before = [index for index, time in enumerate(times) if time < falls[-1] and vdd[index] >= vdd_final - SUPPLY_FLAT]
    if not before:
        raise MeasureError("the supply is never held at its final value before the sag")
    top = before[-1]
    if not reads_high(ready[top], vdd[top]):
        raise MeasureError(f"READY is low ({ready[top]:.3g} V) at {times[top]:g} s, when the supply starts to sag")

    below_range = [SUPPLY_RANGE_LOW - supply for supply in vdd]
    in_sag = time_above(times, high_margin(ready, vdd), supply_margin(vdd), below_range)

    # after the return, timed as startup_timing does
    keep = [index for index, time in enumerate(times) if time >= back]
    after = (lambda column: [column[index] for index in keep])
    level = vdd_final / 2
    settle, settle_reason = answer(lambda: settling_instant(after(times), after(vref), back) - back)
    # A READY that stays high through the return is timed from the return itself, so
    # that it reads as early against a VREF still settling.
    if min(after(ready)) > level:
        ready_delay, ready_reason = 0.0, None
    else:
        ready_delay, ready_reason = answer(lambda: ready_instant(after(times), after(ready), level) - back)
    figures, reason = timing_figures(settle, ready_delay, settle_reason or ready_reason)
    return {"ready_high_in_sag_ns": in_sag * 1e9, **figures}, reason


def good_through_dip(times, vref, good, vdd):
    """GOOD's supply thresholds through a slow dip below the range and back, and VREF's worst error while GOOD is high.

    The error is taken against VREF at the last point of the held supply before the dip, over the rest of the record."""
    require_same_length(time=times, vref=vref, good=good, vdd=vdd)
    check_time_axis(times)
    peak = max(vdd)
    check_logic_high(peak, "VDD")

    top = next(index for index, value in enumerate(vdd) if value >= peak - SUPPLY_FLAT)
    bottom = min(range(top, len(vdd)), key=lambda index: vdd[index])
    held = [index for index in range(top, bottom) if vdd[index] >= peak - SUPPLY_FLAT]
    if not held:
        raise MeasureError("the supply is never held at its highest before the dip")
    start = held[-1]
    if vdd[bottom] >= SUPPLY_RANGE_LOW:
        raise MeasureError(f"the supply dips only to {vdd[bottom]:.3g} V, not below {SUPPLY_RANGE_LOW} V")
    if vdd[-1] < peak - SUPPLY_FLAT:
        raise MeasureError(f"the supply ends at {vdd[-1]:.3g} V, not back at {peak:.3g} V")
    if not reads_high(good[start], vdd[start]):
        raise MeasureError(f"GOOD is {good[start]:.3g} V when the dip starts, so the dip proves nothing")

    high = [reads_high(good[index], vdd[index]) for index in range(len(times))]
    down = [index for index in range(start, bottom + 1) if high[index]]
    up = [index for index in range(bottom, len(times)) if not high[index]]
    if high[bottom] or not up:
        fall_vdd = vdd[bottom]
    else:
        fall_vdd = vdd[down[-1]]
    if not up:
        rise_vdd = vdd[bottom]
    elif up[-1] == len(times) - 1:
        raise Unanswered("GOOD is low at the end of the record, after the supply has come back")
    else:
        rise_vdd = vdd[up[-1] + 1]

    reference = vref[start]
    worst = max(abs(vref[index] - reference) for index in range(start, len(times)) if high[index])
    return {"good_fall_vdd_v": fall_vdd, "good_rise_vdd_v": rise_vdd, "good_vref_error_mv": worst * 1e3}
