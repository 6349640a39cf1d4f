import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "snipad_trim.sv"

# name, top module, source, figure that it prints
BENCHES = [
    ("logic", "snipad_trim_tb", ROOT / "tb" / "snipad_trim_tb.sv", "failures"),
    ("reset", "snipad_trim_reset_tb", ROOT / "tb" / "snipad_trim_reset_tb.sv", "reset_unknowns"),
]


class LogicBenchError(RuntimeError):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicBenchError(f"{name} not found on PATH")
    return path


def figure(text, name):
    """The one count printed as 'name = N' in text."""
    lines = re.findall(rf"^\s*{re.escape(name)}\s*=(.*)$", text, re.MULTILINE)
    if len(lines) != 1:
        raise LogicBenchError(f"expected one '{name} = N' line, found {len(lines)}")
    value = re.fullmatch(r"\s*(\d+)\s*", lines[0])
    if value is None:
        raise LogicBenchError(f"garbled '{name}' line: {name} ={lines[0]}")
    return int(value.group(1))


def simulate(name, top, source, workdir):
    image = workdir / f"{name}.vvp"
    log = workdir / f"{name}.log"

    # compile
    command = [tool("iverilog"), "-g2012", "-s", top, "-o", str(image), str(source), str(RTL)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise LogicBenchError(f"iverilog failed on {source.name}:\n{result.stdout}{result.stderr}")

    # simulate
    result = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True, cwd=workdir)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicBenchError(f"{top} exited with {result.returncode}, see {log}:\n{result.stderr[-2000:]}")
    return result.stdout


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    workdir.mkdir(parents=True, exist_ok=True)

    figures = {}
    for name, top, source, figure_name in BENCHES:
        output = simulate(name, top, source, workdir)
        figures[figure_name] = figure(output, figure_name)

        # failed cases to stderr, so that a run log shows them
        for line in output.splitlines():
            if "FAIL" in line or re.search(r"unknown bits [1-9]", line):
                print(line, file=sys.stderr)

    print(f"failures = {figures['failures']}")
    print(f"reset_unknowns = {figures['reset_unknowns']}")


if __name__ == "__main__":
    try:
        main()
    except (LogicBenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
