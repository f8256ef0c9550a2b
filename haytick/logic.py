"""Logic bench and reset test in Icarus, printing their figures.

Run as `python3 -m haytick.logic` from the project root.
"""

import re
import subprocess
import sys
from pathlib import Path

BUILD = Path("build/logic")
LOGIC = "rtl/haytick_logic.sv"
BENCH_SOURCES = ["rtl/haytick_logic_tb.sv", LOGIC, "rtl/haytick_model.sv"]
RESET_SOURCES = ["rtl/haytick_reset_tb.sv", LOGIC]
BENCH_ARGS = ["+csense_pf=2"]

BENCH_FIGURES = ("checks", "failures")
RESET_FIGURES = ("unknown_outputs",)
BENCH_END = "logic bench finished"
RESET_END = "reset test finished"


class LogicError(Exception):
    pass


def figures(text, names, end):
    """Integer figures of a finished simulation log; each name exactly once."""
    if end not in text.splitlines():
        raise LogicError(f"the simulation stopped before '{end}'")
    found = {}
    for name in names:
        values = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
        if len(values) != 1:
            raise LogicError(f"the log has {len(values)} lines '{name} = N', not one")
        if not re.fullmatch(r"\d+", values[0]):
            raise LogicError(f"'{name} = {values[0]}' is not a count")
        found[name] = int(values[0])
    return found


def simulate(name, sources, arguments=()):
    """Compile with iverilog -g2012 and run in vvp; returns the log."""
    BUILD.mkdir(parents=True, exist_ok=True)
    image = BUILD / f"{name}.vvp"
    image.unlink(missing_ok=True)
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), *sources],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise LogicError(f"iverilog failed on {name}:\n{build.stdout}{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True)
    (BUILD / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise LogicError(f"vvp failed on {name} (exit {run.returncode}):\n{run.stdout}{run.stderr}")
    return run.stdout


def misses(text):
    return [line for line in text.splitlines() if line.startswith("FAIL ")]


def bench_figures(text):
    """Figures of the logic bench, which must agree with its pass and FAIL lines."""
    found = figures(text, BENCH_FIGURES, BENCH_END)
    passes = [line for line in text.splitlines() if line.startswith("pass ")]
    if found["failures"] != len(misses(text)) or found["checks"] != len(passes) + len(misses(text)):
        raise LogicError(f"{found['checks']} checks and {found['failures']} failures, but the log has "
                         f"{len(passes)} pass and {len(misses(text))} FAIL lines")
    return found


def main():
    try:
        bench_log = simulate("logic_tb", BENCH_SOURCES, BENCH_ARGS)
        bench = bench_figures(bench_log)
        reset_log = simulate("reset_tb", RESET_SOURCES)
        reset = figures(reset_log, RESET_FIGURES, RESET_END)
    except (LogicError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for line in misses(bench_log):
        print(line)
    print(f"failures = {bench['failures']}")
    print(f"checks = {bench['checks']}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
