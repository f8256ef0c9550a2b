"""Datasheet of the converter from the last sign-off runs, with its plots.

Run as `python3 -m haytick.datasheet` (make datasheet) after `make corners` and
`make schematic`. It writes doc/datasheet.md, doc/datasheet_code.png and
doc/datasheet_drift.png, and the results table between the markers of README.md.
"""

import csv
import json
import re
import sys
import tomllib
from pathlib import Path

from haytick import results

RUN = Path("build/signoff/haytick")
SCHEMATIC_RUNS = "build/signoff/haytick-schematic-*"
BLOCKS = ["rarray", "bias", "vco"]
PENDING = Path("signoff/pending")
DOC = Path("doc")
README = Path("README.md")
BEGIN = "<!-- results: written by make datasheet (haytick/datasheet.py) from the runs named above -->"
END = "<!-- end of results -->"
LINE = re.compile(r"^(\w+) = (\S+)$")


class DatasheetError(Exception):
    pass


# INPUTS
def read_values(run):
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; run the sign-off first")
    values = {}
    with open(path) as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path} has no row, where and value columns")
        for record in reader:
            try:
                values[record["row"], record["where"]] = float(record["value"])
            except (TypeError, ValueError) as error:
                raise DatasheetError(f"{path}: unreadable value {record.get('value')!r}") from error
    return values


def read_schematic(pattern):
    """Schematic figures of every make schematic run, the newest run's figure first."""
    runs = sorted(Path(".").glob(pattern), key=lambda run: (run / "spec" / "values.csv").stat().st_mtime
                  if (run / "spec" / "values.csv").is_file() else 0)
    if not runs:
        raise DatasheetError(f"no run matches {pattern}; run make schematic first")
    values = {}
    for run in runs:
        values.update(read_values(run))
    return values


def read_verdict(run):
    path = run / "report.json"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; run the sign-off first")
    return json.loads(path.read_text())["verdict"]


def pending_keys():
    keys = set()
    for line in PENDING.read_text().splitlines():
        if line.strip():
            keys.add(line.split()[0])
    return keys


def figures(path):
    """The 'name = number' lines of one bench log."""
    out = {}
    for line in path.read_text().splitlines():
        match = LINE.match(line.strip())
        if match:
            try:
                out[match[1]] = float(match[2])
            except ValueError:
                continue
    return out


def transitions(log):
    """Capacitance in pF of each code transition of the model sweep."""
    out = {}
    for line in log.read_text().splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[:2] == ["sweep", "transition"]:
            out[int(fields[2])] = float(fields[3])
    if not out:
        raise DatasheetError(f"{log} holds no transitions")
    return dict(sorted(out.items()))


# ROWS
def source(spec):
    bench = spec["figure"].split(".")[0]
    if bench == "model":
        return "model"
    if bench == "logic":
        return "RTL"
    if bench == "flow":
        return "routed logic"
    return "transistors"


def places(values, name):
    seen = []
    for row, where in values:
        if row == name and where not in seen:
            seen.append(where)
    order = {"typ": 0, "slow": 1, "fast": 2}
    return sorted(seen, key=lambda where: (order.get(where.split(",")[0].split()[0], 3), where))


def status(spec, value, pending):
    if value is None:
        return "no figure"
    met = results.within(spec, value)
    if spec.get("stretch"):
        return "stretch, met" if met else "stretch, missed"
    if met:
        return "met"
    return "missed, pending" if f"haytick:spec:{spec['name']}" in pending else "missed"


def cell(value):
    if value is None:
        return ""
    if value == int(value) or abs(value) >= 100:
        return f"{value:.0f}"
    return f"{value:.3g}"


def row_table(specs, extracted, schematic, pending):
    out = ["| Row | Limit | Where | Schematic | Core extracted | From | Status |", "|---|---|---|---|---|---|---|"]
    for spec in specs:
        name = spec["name"]
        wheres = places(extracted, name) or places(schematic, name) or ["(no run)"]
        for where in wheres:
            drawn = extracted.get((name, where))
            plain = schematic.get((name, where))
            out.append(f"| {name} | {results.limit(spec)} | {where} | {cell(plain)} | {cell(drawn)} "
                       f"| {source(spec)} | {status(spec, drawn, pending)} |")
    return out


# PLOTS
def code_plot(run, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for corner in ["typ", "slow", "fast"]:
        log = run / "spec" / "model" / corner / "model_sweep.log"
        if not log.is_file():
            raise DatasheetError(f"{log} is missing; the model bench did not run at {corner}")
        steps = transitions(log)
        caps = list(steps.values())
        codes = list(steps.keys())
        axes.step(caps, codes, where="post", label=corner)
    axes.set_xlabel("C_sense (pF)")
    axes.set_ylabel("code (LSB)")
    axes.set_title("Model code against sensor capacitance")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def drift_panel(axes, logs, steps, xs, limit, xlabel, title):
    """Code change of each corner's run against its middle step, with the limit band."""
    for log in logs:
        codes = figures(log)
        values = [codes.get(step) for step in steps]
        if None in values:
            continue
        axes.plot(xs, [100 * (code / values[1] - 1) for code in values], marker="o", label=log.parent.name)
    axes.axhspan(-limit, limit, color="green", alpha=0.08)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(f"code change from {xs[1]:g} (%)")
    axes.set_title(title)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=6, ncol=2)


def drift_plot(run, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    supply_logs = sorted((run / "spec" / "supply").glob("*/command.log"))
    if not supply_logs:
        raise DatasheetError(f"{run / 'spec' / 'supply'} holds no command logs")
    figure, (supply, temperature) = plt.subplots(1, 2, figsize=(8, 3.4), dpi=100)
    drift_panel(supply, supply_logs, ["code_1p08", "code_1p20", "code_1p32"], [1.08, 1.20, 1.32], 3,
                "VDD (V)", "Supply, 2 pF, extracted core")
    drift_panel(temperature, sorted((run / "spec" / "temperature").glob("*/command.log")),
                ["code_m20c", "code_27c", "code_85c"], [-20, 27, 85], 4, "temperature (C)",
                "Temperature, 2 pF, extracted core")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# DOCUMENT
def corner_table(config):
    settings = tomllib.loads(config.read_text())
    corners = tomllib.loads(Path(settings["include"]).read_text()).get("corner", []) + settings.get("corner", [])
    out = ["| Corner | MOS | VDD (V) | Temperature (C) | rhigh, cap_cmim |", "|---|---|---|---|---|"]
    for corner in corners:
        out.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} "
                   f"| {corner.get('res', 'typ')}, {corner.get('cap', 'typ')} |")
    return out


def block_table(blocks):
    out = ["| Cell | Row | typ | slow | fast | Verdict of `signoff run signoff/CELL.toml` |", "|---|---|---|---|---|---|"]
    for name, (verdict, values) in blocks.items():
        for row in sorted({row for row, _ in values}):
            figures = " | ".join(cell(values.get((row, corner))) for corner in ("typ", "slow", "fast"))
            out.append(f"| {name} | {row} | {figures} | SIGNOFF {verdict} |")
    return out


def results_section(specs, extracted, schematic, pending):
    return "\n".join(row_table(specs, extracted, schematic, pending))


def document(specs, extracted, schematic, pending, verdict, blocks):
    table = results_section(specs, extracted, schematic, pending)
    return f"""# Haytick datasheet

This file is generated by `make datasheet` (`haytick/datasheet.py`) from the last sign-off runs in `build/signoff/`. Edit the generator, not this file.

Haytick is a reference-free capacitance-to-digital converter for a 1 to 10 pF sensor on IHP SG13G2. An rhigh resistor charges the sensor to two thirds of VDD while a ring oscillator, whose stage current is one third of VDD over a matched rhigh resistor, clocks a 12-bit counter. VDD and the sheet resistance cancel to first order, and the code follows C_sense over a cap_cmim unit.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdda, vddd, vss | supply | analog and logic supplies at the same voltage, 1.08 to 1.32 V |
| csense | analog | sensor node, 1 to 10 pF to vss |
| start | input | a rising edge starts a conversion, asynchronous |
| rst_n | input | asynchronous reset to idle, active low |
| code[11:0] | output | result, valid while done is high and held until the next result |
| done | output | set when a code is latched, cleared by the next start |

## Operating conditions

The converter works from 1.08 to 1.32 V and from -20 to 85 C with a sensor of 1 to 10 pF. The rows are judged at these corners.

{chr(10).join(corner_table(Path("signoff/haytick.toml")))}

## Performance

Each figure names its run. "Core extracted" is `signoff run signoff/haytick.toml` (verdict SIGNOFF {verdict}), in which rarray, bias and vco are drawn and simulated from their extracted netlists. "Schematic" is `make schematic`, which runs the converter benches through `signoff sim signoff/haytick.toml ... --schematic --samples 0` with every block from its schematic and no wire estimates in the drawn cells. Where a bench was run again on its own, its newest figure is given. The comparator, delay generator and outbuf are schematics in both runs. The model rows come from the real-number model fitted at each corner on the extracted core, the logic rows from the RTL in Icarus, and the flow rows from the routed logic. A row marked pending stands in `signoff/pending` with its reason.

{table}

The drawn cells have their own sign-off, with DRC, LVS and extraction:

{chr(10).join(block_table(blocks))}

## Curves

![Model code against capacitance](datasheet_code.png)

![Code change over supply and temperature](datasheet_drift.png)

## Layout

| rarray | bias | vco |
|---|---|---|
| ![rarray](layout_rarray.png) | ![bias](layout_bias.png) | ![vco](layout_vco.png) |
"""


def replace_results(readme, table):
    text = readme.read_text()
    if BEGIN not in text or END not in text:
        raise DatasheetError(f"{readme} has no results markers")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    return f"{head}{BEGIN}\n{table}\n{END}{tail}"


def main(argv):
    try:
        specs = results.rows(results.CONFIG)
        extracted = read_values(RUN)
        schematic = read_schematic(SCHEMATIC_RUNS)
        verdict = read_verdict(RUN)
        blocks = {name: (read_verdict(Path("build/signoff") / name), read_values(Path("build/signoff") / name))
                  for name in BLOCKS}
        pending = pending_keys()
        code_plot(RUN, DOC / "datasheet_code.png")
        drift_plot(RUN, DOC / "datasheet_drift.png")
        (DOC / "datasheet.md").write_text(document(specs, extracted, schematic, pending, verdict, blocks))
        README.write_text(replace_results(README, results_section(specs, extracted, schematic, pending)))
    except (DatasheetError, OSError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("wrote doc/datasheet.md, doc/datasheet_code.png, doc/datasheet_drift.png and the README results")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
