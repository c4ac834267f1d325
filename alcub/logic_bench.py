"""Logic bench of alcub_cal: the self-checking testbench and the reset test, in Icarus."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
# alcub_cal.sv has no timescale of its own and takes the one of the file before it
BENCH_SOURCES = ["alcub_cal_model.sv", "alcub_cal_tb.sv", "alcub_cal.sv"]
RESET_SOURCES = ["alcub_cal_model.sv", "alcub_cal_reset_tb.sv", "alcub_cal.sv"]
RESET_RUNS = [
    ("reset_before_first_edge", ["+edge", "+release_us=20"]),
    ("reset_across_two_edges", ["+edge", "+release_us=675"]),
    ("reset_low_from_time_zero", ["+release_us=675"]),
    ("background_after_search", ["+edge", "+release_us=675", "+bg_req"]),
    ("load_from_time_zero", ["+release_us=675", "+load=45", "+bg_req"]),
]
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class LogicBenchError(Exception):
    pass


def figures(text):
    """Every "name = value" line of a log, refusing a name given twice."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name in found:
            raise LogicBenchError(f"{name} printed twice")
        found[name] = value
    return found


def count(found, name):
    if name not in found:
        raise LogicBenchError(f"no {name} line")
    value = found[name]
    if not re.fullmatch(r"\d+", value):
        raise LogicBenchError(f"{name} = {value} is not a count")
    return int(value)


def parse_bench_log(text):
    """Failures, checks and the listed misses of the self-checking testbench."""
    found = figures(text)
    failures = count(found, "failures")
    checks = count(found, "checks")
    count(found, "cases")
    misses = [line.strip() for line in text.splitlines() if line.startswith("miss:")]
    if checks == 0:
        raise LogicBenchError("the testbench ran no check")
    if failures > checks:
        raise LogicBenchError(f"{failures} failures in {checks} checks")
    if len(misses) != failures:
        raise LogicBenchError(f"{failures} failures but {len(misses)} miss lines")
    return {"failures": failures, "checks": checks, "misses": misses}


def parse_reset_log(text):
    """Unknown output bits of one reset run, with the lines that name them."""
    errors = [line.strip() for line in text.splitlines() if line.startswith("error:")]
    if errors:
        raise LogicBenchError(errors[0])
    unknown = count(figures(text), "unknown_outputs")
    named = [line.strip() for line in text.splitlines() if line.startswith("unknown:")]
    if len(named) != unknown:
        raise LogicBenchError(f"{unknown} unknown outputs but {len(named)} lines name one")
    return {"unknown_outputs": unknown, "unknown": named}


def run(command, log):
    try:
        result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    except OSError as error:
        raise LogicBenchError(f"cannot run {command[0]}: {error.strerror}")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicBenchError(f"{' '.join(command[:2])} exited with {result.returncode}, see {log}")
    return result.stdout


def compile_bench(work, top, sources):
    image = work / f"{top}.vvp"
    run(["iverilog", "-g2012", "-o", str(image), "-s", top] + [str(RTL / name) for name in sources],
        work / f"{top}.compile.log")
    return image


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    work.mkdir(parents=True, exist_ok=True)
    try:
        image = compile_bench(work, "alcub_cal_tb", BENCH_SOURCES)
        bench = parse_bench_log(run(["vvp", "-n", str(image)], work / "bench.log"))

        image = compile_bench(work, "alcub_cal_reset_tb", RESET_SOURCES)
        unknown = 0
        named = []
        for name, arguments in RESET_RUNS:
            reset = parse_reset_log(run(["vvp", "-n", str(image)] + arguments, work / f"{name}.log"))
            unknown += reset["unknown_outputs"]
            named += [f"{name}: {line}" for line in reset["unknown"]]
    except LogicBenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    for line in bench["misses"] + named:
        print(line)
    print(f"checks = {bench['checks']}")
    print(f"failures = {bench['failures']}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
