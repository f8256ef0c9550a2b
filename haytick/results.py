"""Markdown table of the last sign-off run, per row and corner, for the README.

Run as `python3 -m haytick.results` after `make corners`. It reads the rows from the
configuration and the figures from build/signoff/haytick/ (report.json, spec/values.csv).
"""

import csv
import json
import sys
import tomllib
from pathlib import Path

CONFIG = Path("signoff/haytick.toml")
RUN = Path("build/signoff/haytick")
COLUMNS = ["typ", "slow", "fast"]


def rows(config):
    settings = tomllib.loads(config.read_text())
    specs = []
    for path in [settings.get("include")] if settings.get("include") else []:
        specs += tomllib.loads(Path(path).read_text()).get("spec", [])
    return specs + settings.get("spec", [])


def limit(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    text = ", ".join(parts) + (f" {spec['unit']}" if spec.get("unit") else "")
    return text + (" (stretch)" if spec.get("stretch") else "")


def within(spec, value):
    return spec.get("min", value) <= value <= spec.get("max", value)


def number(text):
    value = float(text)
    if value != 0 and abs(value) < 0.1:
        return f"{value:.3g}"
    return f"{value:.1f}" if abs(value) < 100 else f"{value:.0f}"


def table(config, run):
    report = json.loads((run / "report.json").read_text())
    status = {item["name"]: item["status"] for item in report["checks"]["spec"]["items"]}
    values = {}
    with open(run / "spec" / "values.csv") as handle:
        for record in csv.DictReader(handle):
            values.setdefault(record["row"], []).append(record)

    out = ["| Row | Figure | Limit | typ | slow | fast | other | Status |", "|---|---|---|---|---|---|---|---|"]
    for spec in rows(config):
        name = spec["name"]
        cells = {column: "" for column in COLUMNS}
        other = []
        netlists = set()
        for record in values.get(name, []):
            netlists.add(record["netlist"])
            if record["where"] in cells:
                cells[record["where"]] = number(record["value"])
            else:
                other.append(f"{record['where']}: {number(record['value'])}")
        state = status.get(name)
        if not values.get(name):
            state = "no figure, a run failed" if state == "error" else "not built"
        elif state is None:
            state = "stretch, " + ("met" if all(within(spec, float(record["value"])) for record in values[name]) else "missed")
        source = "/".join(sorted(netlists))
        out.append(f"| {name} | {spec['figure']} | {limit(spec)} | {cells['typ']} | {cells['slow']} | {cells['fast']} "
                   f"| {'; '.join(other)} | {state}{' (' + source + ')' if source else ''} |")
    return "\n".join(out)


def main(argv):
    try:
        print(table(CONFIG, RUN))
    except FileNotFoundError as error:
        print(f"error: {error.filename} is missing; run make corners first", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
