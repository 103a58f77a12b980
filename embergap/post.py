"""Post script for the Embergap benches: python3 -m embergap.post KIND FILE."""

import math
import os
import sys
from pathlib import Path

from embergap import measure
from embergap.measure import MeasureError
from embergap.noise import noise_report
from embergap.wrdata import read_wrdata


def post_tc(table):
    temps = table.column("temp", "temp-sweep")
    vref = table.column("vref")
    measure.check_working_state(temps, vref, "temp")
    return measure.box_tc(temps, vref)


def post_supply(table):
    vdd = table.column("vdd")
    vref = table.column("vref")
    measure.check_working_state(vdd, vref, "vdd")
    return measure.supply_rejection(vdd, vref)


def post_wake(table):
    return measure.wake_timing(table.column("time"), table.column("vref"), table.column("ready"), table.column("pd"))


def post_startup(table):
    return measure.startup_timing(table.column("time"), table.column("vref"), table.column("ready"), table.column("vdd"))


def post_repower(table):
    return measure.repower_timing(table.column("time"), table.column("vref"), table.column("ready"), table.column("vdd"))


def post_ramp(table):
    vdd = table.column("vdd")
    threshold = float(os.environ.get("SIGNOFF_VDD", "nan")) / 2
    if not math.isfinite(threshold):
        raise MeasureError("SIGNOFF_VDD is not set, so GOOD has no threshold")
    return measure.good_error(table.column("time"), table.column("vref"), table.column("good"), vdd, threshold)


def post_fall(table):
    return measure.good_fall_error(table.column("time"), table.column("vref"), table.column("good"), table.column("vdd"))


def post_lowsupply(table):
    return measure.good_at_low_supply(table.column("time"), table.column("good"), table.column("vdd"))


def post_dip(table):
    try:
        return measure.good_through_dip(table.column("time"), table.column("vref"), table.column("good"),
                                        table.column("vdd"))
    except measure.Unanswered as reason:
        return {"good_fall_vdd_v": math.nan, "good_rise_vdd_v": math.nan, "good_vref_error_mv": math.nan}, str(reason)


def post_sag(table):
    return measure.sag_timing(table.column("time"), table.column("vref"), table.column("ready"), table.column("vdd"))


def post_toggle(table):
    return measure.toggle_timing(table.column("time"), table.column("vref"), table.column("ready"), table.column("pd"))


KINDS = {
    "tc": post_tc,
    "supply": post_supply,
    "wake": post_wake,
    "startup": post_startup,
    "toggle": post_toggle,
    "ramp": post_ramp,
    "repower": post_repower,
    "fall": post_fall,
    "lowsupply": post_lowsupply,
    "sag": post_sag,
    "dip": post_dip,
}


def locate(name):
    """A relative FILE is taken from the run folder, because the deck writes there."""
    path = Path(name)
    run_folder = os.environ.get("SIGNOFF_DIR")
    if run_folder and not path.is_absolute():
        return Path(run_folder) / path
    return path


def main(arguments):
    noise_with_input = len(arguments) == 3 and arguments[0] == "noise"
    if not noise_with_input and (len(arguments) != 2 or arguments[0] not in (*KINDS, "noise")):
        print(f"usage: python3 -m embergap.post {{{','.join([*KINDS, 'noise'])}}} FILE, "
              "or noise FILE FILE_AT_VRAW", file=sys.stderr)
        return 2
    kind, name = arguments[:2]

    try:
        if kind == "noise":
            # The densities at VREF, and with a second file those at the filter's input, VRAW
            figures = noise_report(locate(name))
            if noise_with_input:
                figures.update({f"vraw_{figure}": value for figure, value in noise_report(locate(arguments[2])).items()})
        else:
            figures = KINDS[kind](read_wrdata(locate(name)))
        reason = None
        if isinstance(figures, tuple):
            figures, reason = figures
        for figure, value in figures.items():
            if math.isinf(value) or math.isnan(value) and not reason:
                raise MeasureError(f"{figure} came out as {value}")
    except MeasureError as error:
        message = " ".join(str(error).split())
        print(f"embergap.post {kind}: {message}", file=sys.stderr)
        return 1

    # A figure that the record cannot answer is printed as nan, so that its row stands
    # unmeasured while the deck's own figures are still judged.
    if reason:
        print(f"embergap.post {kind}: {' '.join(reason.split())}", file=sys.stderr)
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
