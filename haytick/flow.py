"""Stock OpenROAD flow on the logic, then OpenSTA on the routed design one corner at a time.

Run as `python3 -m haytick.flow` from the project root.
"""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

WORK = Path("build/flow")
DESIGN = "haytick_logic"
CORES = "2"

# Liberty of each corner and the scale on the extracted wires (slow with max RC,
# fast with min RC, about 11% from nominal)
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.11),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 0.89),
}
STA_FIGURES = ("period_ns", "derate_pct", "setup_slack_ns", "hold_slack_ns")
ROUTE_METRIC = "detailedroute__route__drc_errors"


class FlowError(Exception):
    pass


def platform():
    return Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2"


def stage_folder(kind):
    return WORK / kind / "ihp-sg13g2" / DESIGN / "base"


def run_logged(command, log, environment=None):
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        raise FlowError(f"{' '.join(command)} failed (exit {result.returncode}), see {log}")


def sta_figures(text):
    """Figures of one STA session; each exactly once and finite."""
    found = {}
    for name in STA_FIGURES:
        values = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
        if len(values) != 1:
            raise FlowError(f"the STA log has {len(values)} lines '{name} = X', not one")
        try:
            value = float(values[0])
        except ValueError:
            raise FlowError(f"'{name} = {values[0]}' is not a number") from None
        if not abs(value) < 1e6:
            raise FlowError(f"'{name} = {values[0]}' is not finite, so no path was timed")
        found[name] = value
    return found


def route_violations(metrics_text):
    """Violations left by the detailed router, from its metrics file."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"the route metrics are not JSON: {error}") from None
    value = metrics.get(ROUTE_METRIC)
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowError(f"the route metrics have no count {ROUTE_METRIC}")
    return value


def check_setup_clean(report):
    text = report.read_text()
    if text.strip():
        raise FlowError(f"check_setup is not clean ({report}):\n{text}")


def run_flow():
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)
    environment = dict(os.environ, NUM_CORES=CORES)
    run_logged(["make", "-f", "flow/Makefile", "route"], WORK / "flow.log", environment)


def time_corner(corner):
    liberty, scale = CORNERS[corner]
    reports = WORK / "sta" / corner
    reports.mkdir(parents=True, exist_ok=True)
    environment = dict(
        os.environ,
        HAYTICK_ODB=str(stage_folder("results") / "6_final.odb"),
        HAYTICK_LIBERTY=str(platform() / "lib" / liberty),
        HAYTICK_RC_SCALE=str(scale),
        HAYTICK_RCX_RULES=str(platform() / "rcx_patterns.rules"),
        HAYTICK_SDC="flow/constraint.sdc",
        HAYTICK_REPORTS=str(reports),
    )
    log = reports / "sta.log"
    run_logged(["openroad", "-no_init", "-no_splash", "-threads", CORES, "-exit", "flow/sta.tcl"],
               log, environment)
    check_setup_clean(reports / "check_setup.rpt")
    return sta_figures(log.read_text())


def main():
    try:
        run_flow()
        timing = {corner: time_corner(corner) for corner in CORNERS}
        violations = route_violations((stage_folder("logs") / "5_2_route.json").read_text())
    except (FlowError, OSError, KeyError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for name in ("period_ns", "derate_pct"):
        values = {timing[corner][name] for corner in CORNERS}
        if len(values) != 1:
            print(f"flow: {name} differs between the corners: {values}", file=sys.stderr)
            return 1

    print(f"period_ns = {timing['slow']['period_ns']:g}")
    print(f"derate_pct = {timing['slow']['derate_pct']:g}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {timing[corner]['setup_slack_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {timing[corner]['hold_slack_ns']:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
