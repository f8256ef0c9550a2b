"""Figures of the converter benches, read from the raw files that the decks write.

Run as `python3 -m haytick.bench BENCH [FOLDER]`, after the deck, in its run folder.
"""

import os
import sys
from pathlib import Path

import numpy as np

from haytick import measure, rawfile, units

CODE_BITS = [f"code{bit}" for bit in range(11, -1, -1)]
CLOCK = "xdut.clk_b"
CHARGE_START = "xdut.rst_sw"   # the reset switch opens as the charge phase begins
TRIP = "xdut.trip"


class BenchError(Exception):
    pass


def vector(waves, name):
    for key in (name, f"v({name})"):
        if key in waves:
            return waves[key]
    raise BenchError(f"the raw file has no vector {name}")


def conversion(waves):
    """Code, conversion time, mean vdda current and fractional code of one conversion."""
    time = waves["time"]
    supply = float(vector(waves, "vdda")[-1])
    half = supply / 2

    started = measure.first_crossing(time, vector(waves, "start"), half, "rise")
    finished = measure.first_crossing(time, vector(waves, "done"), half, "rise", after=started)
    code = measure.bus_value(time, [vector(waves, bit) for bit in CODE_BITS], finished, half)

    current = -vector(waves, "i(vdda)")
    average = measure.mean(time, current, started, finished)

    charge = measure.first_crossing(time, vector(waves, CHARGE_START), half, "fall", after=started)
    trip = measure.first_crossing(time, vector(waves, TRIP), half, "rise", after=charge)
    fraction = measure.fractional_cycles(time, vector(waves, CLOCK), half, charge, trip)

    return {
        "code": code,
        "tconv_ns": (finished - started) * 1e9,
        "iavg_ua": average * 1e6,
        "code_frac": fraction,
        "tcharge_ns": (charge - started) * 1e9,
    }


def cycle_means(time, value, edges):
    """Mean of value over each clock period, with the time at the end of that period."""
    means = np.array([measure.mean(time, value, first, second) for first, second in zip(edges[:-1], edges[1:])])
    return edges[1:], means


def settling(ends, means, tail, band):
    """Settled value (mean of the last tail periods) and the end of the last period outside band of it."""
    if means.size <= tail:
        raise BenchError("the run is too short to read a settled value")
    settled = float(np.mean(means[-tail:]))
    if settled == 0:
        raise BenchError("the settled value is zero")
    outside = np.nonzero(np.abs(means / settled - 1) > band)[0]
    if outside.size == 0:
        return settled, None
    last = outside[-1]
    if last >= means.size - tail:
        raise BenchError("the value has not settled by the end of the run")
    return settled, float(ends[last])


def startup(waves):
    """Settling of the VCO unit currents from idle, against the start of the charge phase.

    The VCO edges kick the bias lines, so the currents are averaged over each clock period
    before they are compared with the settled value.
    """
    time = waves["time"]
    half = float(vector(waves, "vdda")[-1]) / 2
    started = measure.first_crossing(time, vector(waves, "start"), half, "rise")
    charge = measure.first_crossing(time, vector(waves, CHARGE_START), half, "fall", after=started)

    edges = measure.crossings(time, vector(waves, CLOCK), half, "rise")
    edges = edges[edges > started]
    if edges.size < 40:
        raise BenchError("the clock gave fewer than 40 edges")
    periods = np.diff(edges)

    out = {}
    margins = []
    for name in ("n", "p"):
        current = np.abs(vector(waves, f"i(vsense_{name})"))
        ends, means = cycle_means(time, current, edges)
        settled, moment = settling(ends, means, 40, 0.01)
        if moment is None:
            moment = edges[1]
        out[f"settle_{name}_ns"] = (moment - started) * 1e9
        out[f"unit_{name}_ua"] = settled * 1e6
        out[f"overshoot_{name}_pct"] = 100.0 * (means.max() / settled - 1)
        margins.append(charge - moment)

    out["settle_margin_ns"] = min(margins) * 1e9
    out["charge_start_ns"] = (charge - started) * 1e9
    out["first_edge_ns"] = (edges[0] - started) * 1e9
    out["min_period_ns"] = float(periods.min()) * 1e9
    out["settled_period_ns"] = float(np.median(periods[-40:])) * 1e9
    return out


def pulse_widths(time, clock, level, start, stop):
    """Shortest clock period, high time and low time between start and stop."""
    rises = measure.crossings(time, clock, level, "rise")
    falls = measure.crossings(time, clock, level, "fall")
    rises = rises[(rises > start) & (rises < stop)]
    falls = falls[(falls > start) & (falls < stop)]
    if rises.size < 3 or falls.size < 3:
        raise BenchError("the clock gave fewer than three pulses")
    highs = [fall - rise for rise in rises for fall in falls[falls > rise][:1]]
    lows = [rise - fall for fall in falls for rise in rises[rises > fall][:1]]
    return {
        "min_period_ns": float(np.diff(rises).min()) * 1e9,
        "min_high_ns": float(min(highs)) * 1e9,
        "min_low_ns": float(min(lows)) * 1e9,
    }


def powerup(waves):
    """A conversion from a supply ramped up from 0 V, and any clock before its start."""
    time = waves["time"]
    half = float(vector(waves, "vdda")[-1]) / 2
    started = measure.first_crossing(time, vector(waves, "start"), half, "rise")
    finished = measure.first_crossing(time, vector(waves, "done"), half, "rise", after=started)
    clock = vector(waves, CLOCK)
    out = {
        "code": measure.bus_value(time, [vector(waves, bit) for bit in CODE_BITS], finished, half),
        "tconv_ns": (finished - started) * 1e9,
        "edges_before_start": measure.count_edges(time, clock, half, time[0], started),
    }
    out.update(pulse_widths(time, clock, half, started, finished))
    return out


def back_to_back(waves):
    """Two conversions, the second started about 20 ns after the first done."""
    time = waves["time"]
    half = float(vector(waves, "vdda")[-1]) / 2
    start = vector(waves, "start")
    done = vector(waves, "done")
    bits = [vector(waves, bit) for bit in CODE_BITS]
    first_start = measure.first_crossing(time, start, half, "rise")
    first_done = measure.first_crossing(time, done, half, "rise", after=first_start)
    second_start = measure.first_crossing(time, start, half, "rise", after=first_done)
    second_done = measure.first_crossing(time, done, half, "rise", after=second_start)
    out = {
        "code_first": measure.bus_value(time, bits, first_done, half),
        "code_second": measure.bus_value(time, bits, second_done, half),
        "tconv_first_ns": (first_done - first_start) * 1e9,
        "tconv_second_ns": (second_done - second_start) * 1e9,
        "gap_ns": (second_start - first_done) * 1e9,
    }
    out.update(pulse_widths(time, vector(waves, CLOCK), half, first_start, second_done))
    return out


def span_percent(codes, centre):
    if codes[centre] <= 0:
        raise BenchError("the centre code is not positive")
    values = list(codes.values())
    return 100.0 * (max(values) - min(values)) / codes[centre]


def step_figures(folder, prefix, steps, centre, unit):
    """Codes of one conversion per step, and their span over the code at the centre step."""
    results = {name: read_conversion(folder, f"{prefix}_{name}") for name in steps}
    codes = {name: result["code"] for name, result in results.items()}
    fractions = {name: result["code_frac"] for name, result in results.items()}
    out = {f"code_{name}{unit}": codes[name] for name in steps}
    out["code_change_pct"] = span_percent(codes, centre)
    out["frac_change_pct"] = span_percent(fractions, centre)
    return out


def read_conversion(folder, stem):
    return conversion(rawfile.read(Path(folder) / f"{stem}.raw"))


def figures(bench, folder):
    if bench == "convert":
        result = read_conversion(folder, "convert")
        suffix = "_2p"
        stepped = os.environ.get("SIGNOFF_CSENSE")
        if stepped is not None and abs(units.parse(stepped) - 2e-12) > 1e-16:
            suffix = ""
        return {
            f"code{suffix}": result["code"],
            "tconv_ns": result["tconv_ns"],
            "iavg_ua": result["iavg_ua"],
            f"code_frac{suffix}": result["code_frac"],
            "tcharge_start_ns": result["tcharge_ns"],
        }
    if bench == "sensitivity":
        low = read_conversion(folder, "sens_1p")
        high = read_conversion(folder, "sens_2p")
        return {
            "code_1p": low["code"],
            "code_2p": high["code"],
            "codes_per_pf": high["code"] - low["code"],
            "frac_codes_per_pf": high["code_frac"] - low["code_frac"],
        }
    if bench == "supply":
        return step_figures(folder, "supply", ["1p08", "1p20", "1p32"], "1p20", "")
    if bench == "temperature":
        return step_figures(folder, "temp", ["m20", "27", "85"], "27", "c")
    if bench == "startup":
        return startup(rawfile.read(Path(folder) / "startup.raw"))
    if bench == "powerup":
        return powerup(rawfile.read(Path(folder) / "powerup.raw"))
    if bench == "back_to_back":
        return back_to_back(rawfile.read(Path(folder) / "back_to_back.raw"))
    raise BenchError(f"unknown bench {bench!r}")


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: python3 -m haytick.bench BENCH [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        values = figures(argv[1], folder)
    except (BenchError, measure.MeasureError, rawfile.RawFileError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
