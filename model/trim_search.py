#!/usr/bin/env python3
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "tb" / "trim_search_tb.sv", ROOT / "rtl" / "snipad_trim.sv"]
TOP = "trim_search_tb"
CODES = 32


class SearchError(RuntimeError):
    pass


def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise SearchError(f"{name} not found on PATH")
    return path


def write_table(periods_ns, path):
    periods = [float(p) for p in periods_ns]
    if len(periods) != CODES:
        raise ValueError(f"expected {CODES} periods, got {len(periods)}")
    Path(path).write_text("".join(f"{p:.6f}\n" for p in periods))


def run_table(table, target_ticks, workdir):
    """Search the period table in file table and return the code found."""
    target = int(target_ticks)
    if not 1 <= target <= 1023:
        raise ValueError(f"target {target_ticks} outside 1 to 1023 ticks")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    image = workdir / "trim_search.vvp"

    # compile
    compile_cmd = [_tool("iverilog"), "-g2012", f"-P{TOP}.TARGET={target}",
                   "-s", TOP, "-o", str(image)] + [str(s) for s in SOURCES]
    result = subprocess.run(compile_cmd, capture_output=True, text=True)
    if result.returncode != 0:
        raise SearchError(f"iverilog failed:\n{result.stdout}{result.stderr}")

    # simulate
    run_cmd = [_tool("vvp"), "-n", str(image), f"+periods={Path(table).resolve()}"]
    result = subprocess.run(run_cmd, capture_output=True, text=True, cwd=workdir)
    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise SearchError(f"simulation exited with {result.returncode}:\n{output}")

    # parse
    codes = re.findall(r"^trim_code = (\d+)$", result.stdout, re.MULTILINE)
    faults = re.findall(r"^search_fault = ([01])$", result.stdout, re.MULTILINE)
    if len(codes) != 1 or len(faults) != 1:
        raise SearchError(f"cannot parse simulation output:\n{output}")
    if faults[0] == "1":
        raise SearchError(f"search ended on a watchdog fault at code {codes[0]}")
    return int(codes[0])


def run_search(periods_ns, target_ticks, workdir):
    """Write periods_ns (32 values in ns, code 0 first) and search it."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    table = workdir / "periods.txt"
    write_table(periods_ns, table)
    return run_table(table, target_ticks, workdir)


def main(argv):
    if len(argv) != 3:
        print(f"usage: {argv[0]} TABLE TARGET", file=sys.stderr)
        return 2
    try:
        with tempfile.TemporaryDirectory() as workdir:
            code = run_table(argv[1], argv[2], workdir)
    except (SearchError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"trim_code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
