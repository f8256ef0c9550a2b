import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from haytick import bench, measure, rawfile, sweep

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "spice" / "haytick.spice"
STDCELL = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
RTL = [ROOT / "rtl" / "haytick_logic.sv", ROOT / "rtl" / "haytick_model.sv", ROOT / "rtl" / "haytick_model_sweep_tb.sv"]

RAMP_CAPS_PF = [1.0, 1.5, 2.0, 3.0, 4.0, 5.0, 7.0, 10.0]
RAMP_JOBS = 2
SWEEP_FROM_PF = 1.0
SWEEP_TO_PF = 10.0
RESOLUTION_FF = 0.01
FREEZE_CYCLES = 2  # trip synchroniser, then rst_sw closes

RUN_AT = 10e-9
CLOCK_SETTLE = 100e-9  # the period holds within 0.05% from the second ring period at slow
CLOCK_STOP = 400e-9  # seven ring periods after settling with the drawn ring at slow (124 MHz clock)
RING_PERIODS_MIN = 5
SLOPE_SPAN = 1e-9
EDGE = 100e-12
GEAR = ".option method=gear reltol=1e-4"
# With the extracted rarray and bias, the clock deck's operating point fails at slow
# (timestep too small at csense) unless every node has a shunt. 1 Tohm draws 1 pA, about
# a millionth of the R_d current at the tap.
SHUNT = ".option rshunt=1e12"


# A stop when breakpoint also prints "tran simulation interrupted", so that line alone
# is no failure.
FAILURE_SIGNS = ("timestep too small", "interrupted due to error", "aborted", "singular matrix", "fatal")


class ModelError(Exception):
    pass


# DECKS

def wire_estimates(nets):
    """Top-level wire capacitors of the converter on the given nets, so the block decks load alike."""
    lines = []
    for line in TOP.read_text().splitlines():
        match = re.match(r"^(Cw_\w+)\s+(\S+)\s+vss\s+(\S+)", line)
        if match and match.group(2) in nets:
            lines.append(f"{match.group(1)} {match.group(2)} 0 {match.group(3)}")
    if not lines:
        raise ModelError(f"{TOP} has no wire estimates for {sorted(nets)}")
    return lines


def core(ring):
    """The converter's analog core with the logic outputs driven through kit buffers."""
    lines = [
        "* ANALOG CORE",
        "Xres vdda 0 rd_top csense x v23 div_bot rarray",
        "Xdelay vdda 0 chg_n rst_sw rd_top csense delay_gen",
        "Xcomp vdda 0 run csense v23 vbn trip comparator",
        "Xbias vdda 0 bias_en v23 x div_bot vbp vbn bias",
    ]
    nets = {"csense", "run", "trip", "chg_n", "rst_sw", "vbp", "vbn"}
    if ring:
        lines += [
            "Xvco vdda 0 ring_en vbp vbn ph1 ph2 ph3 ph4 ph5 vco",
            "Xout vdda 0 run ph1 ph2 ph3 ph4 ph5 clk ring_en outbuf",
            "Xin_clk clk_b clk vdda 0 sg13g2_buf_2",
        ]
        nets.add("clk")
    else:
        lines.append("Vring ring_en 0 0  ; no ring, so its enable stays low")
    lines += [
        "Xbias_en bias_en run ring_en vdda 0 sg13g2_or2_1",
        "Xin_trip trip_b trip vdda 0 sg13g2_buf_1",
        "Xbuf_run run run_src vdda 0 sg13g2_buf_2",
        "Xbuf_chg chg_n chg_src vdda 0 sg13g2_buf_2",
        "Xbuf_rst rst_sw rst_src vdda 0 sg13g2_buf_2",
        "",
        "* WIRE ESTIMATES",
        *wire_estimates(nets),
    ]
    return lines


def deck(title, header, netlist, body, control, options=(SHUNT, GEAR)):
    return "\n".join([
        title,
        f".include {header}",
        f".include {netlist}",
        f".include {STDCELL}",
        "",
        *body,
        "",
        *options,
        "",
        ".control",
        "set num_threads=1",
        *control,
        ".endc",
        ".end",
        "",
    ])


def clock_deck(header, netlist):
    body = [
        "* SUPPLY AND RUN",
        "* The reset switch holds csense down, as in the reset phase.",
        "Vdda vdda 0 {vdd}",
        f"Vrun run_src 0 {run_wave(True)}",
        f"Vchg chg_src 0 {run_wave(False)}",
        "Vrst rst_src 0 {vdd}",
        "Csensor csense 0 2p",
        "",
        *core(ring=True),
    ]
    control = [
        f"tran 50p {CLOCK_STOP:g}",
        "write clock.raw v(vdda) v(run) v(clk_b)",
    ]
    # The ring runs with the converter deck's own tolerances. Gear at reltol 1e-4 takes
    # three times as long and moves f_clk by 0.1% at slow.
    return deck("Haytick model fit, clock of the running ring", header, netlist, body, control, options=(SHUNT,))


def run_wave(rising):
    low, high = ("0", "{vdd}") if rising else ("{vdd}", "0")
    return f"pwl(0 {low} {RUN_AT:g} {low} {RUN_AT + EDGE:g} {high})"


def ramp_deck(header, netlist, cap, stem, supply, charge_at, release=None, stop=None):
    """Charge of csense from the reset phase, with the comparator watching it.

    The charge switch is on from run, and the charge begins when the reset switch opens
    at charge_at.
    Without release, the run stops once the trip has risen. With release, the reset switch
    closes again at that time, and the run ends at stop.
    """
    if release is None:
        reset_wave = f"pwl(0 {{vdd}} {charge_at:.6g} {{vdd}} {charge_at + EDGE:.6g} 0)"
        # twice the charge time of R_d at slow (300 kohm), in case the trip never comes
        limit = charge_at + 6e5 * (cap + 0.5e-12)
        control = [f"stop when v(trip_b) > {0.9 * supply:.4g}", f"tran 0.1n {limit:.4g} 0 1n"]
    else:
        reset_wave = (f"pwl(0 {{vdd}} {charge_at:.6g} {{vdd}} {charge_at + EDGE:.6g} 0 "
                      f"{release:.6g} 0 {release + EDGE:.6g} {{vdd}})")
        control = [f"tran 0.1n {stop:.6g} 0 1n"]
    body = [
        "* SUPPLY AND SWITCHES",
        "Vdda vdda 0 {vdd}",
        f"Vrun run_src 0 {run_wave(True)}",
        f"Vchg chg_src 0 {run_wave(False)}",
        f"Vrst rst_src 0 {reset_wave}",
        f"Csensor csense 0 {cap:.6g}",
        "",
        *core(ring=False),
    ]
    control.append(f"write {stem}.raw v(vdda) v(csense) v(v23) v(rst_sw) v(trip_b)")
    return deck(f"Haytick model fit, sensor ramp at {cap * 1e12:g} pF", header, netlist, body, control)


def run_spice(folder, stem, text):
    path = folder / f"{stem}.sp"
    path.write_text(text)
    log_path = folder / f"{stem}.log"
    with open(log_path, "w") as log:
        finished = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    check_log(log_path, finished.returncode)
    return rawfile.read(folder / f"{stem}.raw")


def check_log(path, returncode):
    text = path.read_text(errors="replace")
    if returncode != 0:
        raise ModelError(f"ngspice exited with {returncode}, see {path}")
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or any(sign in lowered for sign in FAILURE_SIGNS):
            raise ModelError(f"ngspice reported '{line.strip()}' in {path}")


# MEASUREMENTS

def supply_of(waves):
    return float(bench.vector(waves, "vdda")[-1])


def clock(waves):
    """Clock rate, first edge and edge spacings of the running ring.

    Edges are numbered from the first one after run, and spacing k is the interval that
    ends on edges k, k + 5, k + 10 and so on, over the settled mean period.
    """
    time = waves["time"]
    half = supply_of(waves) / 2
    started = measure.first_crossing(time, bench.vector(waves, "run"), half, "rise")
    edges = measure.crossings(time, bench.vector(waves, "clk_b"), half, "rise")
    edges = edges[edges > started]
    if edges.size < 2:
        raise ModelError("the clock gave fewer than two edges")
    first = int(np.argmax(edges > started + CLOCK_SETTLE))
    if edges[first] <= started + CLOCK_SETTLE:
        raise ModelError("the clock has no edge after the settling time")
    first += (-first) % 5
    periods = (edges.size - 1 - first) // 5
    if periods < RING_PERIODS_MIN:
        raise ModelError(f"only {max(periods, 0)} settled ring periods, at least {RING_PERIODS_MIN} needed")
    intervals = np.diff(edges[first:first + 5 * periods + 1])
    period = float(np.mean(intervals))
    spacings = [float(np.mean(intervals[k::5])) / period for k in range(5)]
    return {
        "fclk_hz": 1.0 / period,
        "t_first_s": float(edges[0] - started),
        "spacings": spacings,
        "ring_periods": periods,
    }


def ramp(waves):
    """Charge time to the tap, tap fraction, slope there and comparator delay of one ramp."""
    time = waves["time"]
    supply = supply_of(waves)
    half = supply / 2
    sense = bench.vector(waves, "csense")
    tap = bench.vector(waves, "v23")
    trip = bench.vector(waves, "trip_b")

    charge = measure.first_crossing(time, bench.vector(waves, "rst_sw"), half, "fall")
    if measure.value_at(time, trip, charge) > half:
        raise ModelError("the trip is already high when the charge begins")
    cross = measure.first_crossing(time, sense - tap, 0.0, "rise", after=charge)
    tripped = measure.first_crossing(time, trip, half, "rise", after=charge)
    slope = (measure.value_at(time, sense, cross + SLOPE_SPAN)
             - measure.value_at(time, sense, cross - SLOPE_SPAN)) / (2 * SLOPE_SPAN)
    if slope <= 0:
        raise ModelError("the sensor ramp does not rise at the tap")
    return {
        "charge_s": cross - charge,
        "u": 1.0 - measure.value_at(time, tap, cross) / supply,
        "slope_v_s": slope,
        "delay_s": tripped - cross,
        "start_v": measure.value_at(time, sense, charge),
        "trip_s": tripped,
        "supply_v": supply,
    }


def charge_scale(u, start):
    """ln((1 - start) / u), the charge time to the tap over tau, from start as a fraction of VDD."""
    if not 0 < u < 1:
        raise ModelError(f"tap fraction u = {u:g} lies outside (0, 1)")
    if not 0 <= start < 1 - u:
        raise ModelError(f"start level {start:g} of VDD is not below the tap")
    return math.log((1.0 - start) / u)


def charge_fit(cap_low, time_low, cap_high, time_high, u, start=0.0):
    """R_d and C_p from the charge times to the tap at two capacitances."""
    if not cap_high > cap_low:
        raise ModelError("the second capacitance must be the larger")
    scale = charge_scale(u, start)
    low = time_low / scale
    high = time_high / scale
    resistance = (high - low) / (cap_high - cap_low)
    if resistance <= 0:
        raise ModelError("the charge time does not grow with the capacitance")
    return resistance, low / resistance - cap_low


def residue(waves, moment):
    return measure.value_at(waves["time"], bench.vector(waves, "csense"), moment)


def reset_cycles(text):
    """Clock cycles of the reset phase, from RESET_LAST of the logic's RTL."""
    match = re.search(r"RESET_LAST\s*=\s*\d+'d(\d+)\s*;", text)
    if not match:
        raise ModelError("the logic RTL gives no RESET_LAST")
    return int(match.group(1)) + 1


# INL

def inl(transitions):
    """Largest distance of the transitions from the line through the first and the last, in LSB.

    transitions maps each code to the capacitance at which the output steps up to it.
    """
    codes = sorted(transitions)
    if len(codes) < 3:
        raise ModelError(f"{len(codes)} transitions are too few for an INL")
    if codes != list(range(codes[0], codes[-1] + 1)):
        raise ModelError("the transitions skip a code")
    caps = np.array([transitions[code] for code in codes])
    if np.any(np.diff(caps) < 0):
        raise ModelError("the transitions fall with the code")
    steps = np.arange(len(codes))
    lsb = (caps[-1] - caps[0]) / steps[-1]
    line = caps[0] + steps * lsb
    widths = np.diff(caps) / lsb
    return {
        "inl_lsb": float(np.max(np.abs(caps - line)) / lsb),
        "dnl_lsb": float(np.max(np.abs(widths - 1))),
        "lsb_ff": lsb * 1e15,
    }


# PARAMETERS

def parameters(supply, clock_fit, ramps, resistance, parasitic, u, residue_v):
    values = {
        "vdd_v": supply,
        "u": u,
        "rd_ohm": resistance,
        "cp_f": parasitic,
        "fclk_hz": clock_fit["fclk_hz"],
        "t_first_s": clock_fit["t_first_s"],
    }
    for index, spacing in enumerate(clock_fit["spacings"], 1):
        values[f"spacing{index}"] = spacing
    for index, result in enumerate(ramps, 1):
        values[f"slope{index}"] = result["model_slope_v_s"]
    for index, result in enumerate(ramps, 1):
        values[f"delay{index}"] = result["model_delay_s"]
    values["residue_v"] = residue_v
    return values


def delay_table(caps, ramps, resistance, parasitic, u, start=0.0):
    """Slope of the fitted ramp at the threshold, and delay from its crossing to the trip.

    Both are taken on the model's own ramp, so the model puts its trip on the simulated one
    at every ramp, whatever the two-point charge fit leaves between 1 and 10 pF. The local
    slope measured at the crossing is up to 11% under the fitted ramp's at 1 pF, and a
    table indexed by it would move the model off the simulated trips.
    """
    scale = charge_scale(u, start)
    for cap, result in zip(caps, ramps):
        crossing = resistance * (cap + parasitic) * scale
        result["model_delay_s"] = result["delay_s"] + result["charge_s"] - crossing
        result["model_slope_v_s"] = u * result["supply_v"] / (resistance * (cap + parasitic))
    return ramps


def write_parameters(path, values):
    path.write_text("".join(f"{name} {value:.10g}\n" for name, value in values.items()))


# MODEL SWEEP

def sweep_output(text):
    """Figures and transitions from the sweep testbench's lines; any other line fails."""
    figures = {}
    transitions = {}
    lines = text.splitlines()
    if not lines or lines[-1].strip() != "sweep done":
        raise ModelError("the sweep output does not end with 'sweep done'")
    for line in lines[:-1]:
        fields = line.split()
        try:
            if len(fields) == 4 and fields[:2] == ["sweep", "transition"]:
                code = int(fields[2])
                if code in transitions:
                    raise ModelError(f"transition {code} is given twice")
                transitions[code] = float(fields[3]) * 1e-12
            elif len(fields) == 3 and fields[0] == "sweep":
                figures[fields[1]] = float(fields[2])
            else:
                raise ModelError(f"unparsed sweep line: {line!r}")
        except ValueError as error:
            raise ModelError(f"unparsed sweep line: {line!r}") from error
    for name in ("code_from", "code_to", "tconv_to_ns", "code_2p", "tconv_2p_ns", "conversions"):
        if name not in figures:
            raise ModelError(f"the sweep output has no {name}")
    expected = list(range(int(figures["code_from"]) + 1, int(figures["code_to"]) + 1))
    if sorted(transitions) != expected:
        raise ModelError(f"the sweep gave {len(transitions)} transitions, not the {len(expected)} from "
                         f"code {int(figures['code_from'])} to {int(figures['code_to'])}")
    return figures, transitions


def run_sweep(folder, params_path):
    for source in RTL:
        if not source.is_file():
            raise ModelError(f"{source} is missing")
    program = folder / "model_sweep.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(program), *map(str, RTL)],
                              capture_output=True, text=True)
    if compiled.returncode != 0 or compiled.stderr.strip():
        raise ModelError(f"iverilog failed: {compiled.stderr.strip()}")
    command = ["vvp", "-n", str(program), "+csense_pf=1", f"+params={params_path}",
               f"+from_pf={SWEEP_FROM_PF:g}", f"+to_pf={SWEEP_TO_PF:g}", f"+resolution_ff={RESOLUTION_FF:g}"]
    finished = subprocess.run(command, capture_output=True, text=True)
    (folder / "model_sweep.log").write_text(finished.stdout + finished.stderr)
    if finished.returncode != 0 or finished.stderr.strip():
        raise ModelError(f"the model sweep failed ({finished.returncode}): {finished.stderr.strip()[:300]}")
    return sweep_output(finished.stdout)


# TRANSISTOR CONVERTER

CONVERT_STEM = "model_convert"


def start_convert(folder, header, netlist):
    path = folder / f"{CONVERT_STEM}.sp"
    path.write_text(sweep.deck_for(CONVERT_STEM, ".param csense=2p", header, netlist, folder))
    log = open(folder / f"{CONVERT_STEM}.log", "w")
    process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    log.close()
    return process


def finish_convert(process, folder):
    returncode = process.wait()
    check_log(folder / f"{CONVERT_STEM}.log", returncode)
    return bench.read_conversion(folder, CONVERT_STEM)


# FIT AND SWEEP

def fit(folder, header, netlist, supply):
    clock_fit = clock(run_spice(folder, "clock", clock_deck(header, netlist)))

    # Each charge begins where the reset phase of a conversion would end, so the bias,
    # the comparator and the R_d line have had the same time to settle.
    period = 1.0 / clock_fit["fclk_hz"]
    reset_phase = clock_fit["t_first_s"] + reset_cycles(RTL[0].read_text()) * period
    charge_at = RUN_AT + reset_phase
    caps = [value * 1e-12 for value in RAMP_CAPS_PF]

    def run_ramp(cap):
        stem = f"ramp_{cap * 1e12:g}p".replace(".", "p")
        return ramp(run_spice(folder, stem, ramp_deck(header, netlist, cap, stem, supply, charge_at)))

    # Two ramps at a time, beside the converter, end the fit about when the converter ends.
    with ThreadPoolExecutor(max_workers=RAMP_JOBS) as pool:
        ramps = list(pool.map(run_ramp, caps))

    release = ramps[-1]["trip_s"] + FREEZE_CYCLES * period
    moment = release + reset_phase
    waves = run_spice(folder, "residue",
                      ramp_deck(header, netlist, caps[-1], "residue", supply, charge_at, release, moment + 1e-9))
    residue_v = residue(waves, moment)

    # The model starts every charge from the residue, so the fit does too.
    u = float(np.mean([result["u"] for result in ramps]))
    start = residue_v / supply
    resistance, parasitic = charge_fit(caps[0], ramps[0]["charge_s"], caps[-1], ramps[-1]["charge_s"], u, start)
    delay_table(caps, ramps, resistance, parasitic, u, start)

    values = parameters(supply, clock_fit, ramps, resistance, parasitic, u, residue_v)
    return values, ramps


def figures_of(values, ramps, sweep_figures, transitions, transistor):
    out = inl(transitions)
    model_code = sweep_figures["code_2p"]
    spice_code = transistor["code"]
    if spice_code <= 0:
        raise ModelError("the transistor converter gave no code at 2 pF")
    out.update({
        "code_2p_error_pct": 100.0 * abs(model_code - spice_code) / spice_code,
        "code_2p_model": model_code,
        "code_2p_transistors": spice_code,
        "code_frac_2p_transistors": transistor["code_frac"],
        "tconv_2p_transistors_ns": transistor["tconv_ns"],
        "tconv_10p_ns": sweep_figures["tconv_to_ns"],
        "tconv_2p_model_ns": sweep_figures["tconv_2p_ns"],
        "code_1p_model": sweep_figures["code_from"],
        "code_10p_model": sweep_figures["code_to"],
        "transitions": len(transitions),
        "resolution_ff": RESOLUTION_FF,
        "model_conversions": sweep_figures["conversions"],
        "rd_kohm": values["rd_ohm"] * 1e-3,
        "cp_pf": values["cp_f"] * 1e12,
        "tap_u": values["u"],
        "fclk_mhz": values["fclk_hz"] * 1e-6,
        "t_first_ns": values["t_first_s"] * 1e9,
        "spacing_min": min(values[f"spacing{k}"] for k in range(1, 6)),
        "spacing_max": max(values[f"spacing{k}"] for k in range(1, 6)),
        "delay_1p_ns": ramps[0]["model_delay_s"] * 1e9,
        "delay_2p_ns": ramps[RAMP_CAPS_PF.index(2.0)]["model_delay_s"] * 1e9,
        "delay_10p_ns": ramps[-1]["model_delay_s"] * 1e9,
        "slope_1p_mv_ns": ramps[0]["model_slope_v_s"] * 1e-6,
        "slope_10p_mv_ns": ramps[-1]["model_slope_v_s"] * 1e-6,
        "local_slope_error_pct": 100.0 * max(abs(r["slope_v_s"] / r["model_slope_v_s"] - 1) for r in ramps),
        "start_2p_mv": ramps[RAMP_CAPS_PF.index(2.0)]["start_v"] * 1e3,
        "residue_mv": values["residue_v"] * 1e3,
    })
    return out


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m haytick.model", file=sys.stderr)
        return 2
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        supply = float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        print(f"error: {error.args[0]} is not set; run this through signoff", file=sys.stderr)
        return 2

    # The transistor converter runs beside the block decks, one ngspice each.
    converter = None
    try:
        converter = start_convert(folder, header, netlist)
        values, ramps = fit(folder, header, netlist, supply)
        params_path = folder / "model.params"
        write_parameters(params_path, values)
        sweep_figures, transitions = run_sweep(folder, params_path)
        transistor = finish_convert(converter, folder)
        out = figures_of(values, ramps, sweep_figures, transitions, transistor)
    except (ModelError, bench.BenchError, measure.MeasureError, rawfile.RawFileError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    finally:
        if converter is not None and converter.poll() is None:
            converter.kill()
            converter.wait()

    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
