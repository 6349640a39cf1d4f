import os
import re
import shutil
import subprocess
import zlib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "tb" / "trim_search_tb.sv", ROOT / "rtl" / "snipad_trim.sv"]
TOP = "trim_search_tb"
CODES = 32
CLOCK_NS = 20.0


class SearchError(RuntimeError):
    pass


@dataclass
class Outcome:
    """What one run of the search logic on a partial period table ended with."""

    needed: int | None = None
    code: int | None = None
    trials: list = field(default_factory=list)


def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise SearchError(f"{name} not found on PATH")
    return path


def write_table(periods, path):
    """periods maps a code to its period in ns; codes not simulated yet are written as 0."""
    for code, period in periods.items():
        if code not in range(CODES):
            raise ValueError(f"code {code} is outside 0 to {CODES - 1}")
        if not float(period) > 0:
            raise ValueError(f"code {code}: period {period} must be positive")
    Path(path).write_text("".join(f"{float(periods.get(code, 0.0)):.6f}\n" for code in range(CODES)))


def parse(text):
    """The outcome of one simulation of the search, from its printed lines."""
    needed = re.findall(r"^need_code = (\d+)$", text, re.MULTILINE)
    codes = re.findall(r"^trim_code = (\d+)$", text, re.MULTILINE)
    faults = re.findall(r"^search_fault = ([01])$", text, re.MULTILINE)
    trials = [tuple(int(value) for value in match)
              for match in re.findall(r"^trial (\d+) code (\d+) ticks (\d+)$", text, re.MULTILINE)]
    if [index for index, _, _ in trials] != list(range(len(trials))):
        raise SearchError(f"trials out of order:\n{text}")
    trials = [(code, ticks) for _, code, ticks in trials]
    if any(code not in range(CODES) for code, _ in trials):
        raise SearchError(f"trial code outside 0 to {CODES - 1}:\n{text}")
    if len(needed) == 1 and not codes and not faults:
        code = int(needed[0])
        if code not in range(CODES):
            raise SearchError(f"needed code {code} outside 0 to {CODES - 1}")
        return Outcome(needed=code, trials=trials)
    if needed or len(codes) != 1 or len(faults) != 1:
        raise SearchError(f"cannot parse simulation output:\n{text}")
    if faults[0] == "1":
        raise SearchError(f"search ended on a watchdog fault at code {codes[0]}")
    code = int(codes[0])
    if code not in range(CODES):
        raise SearchError(f"found code {code} outside 0 to {CODES - 1}")
    return Outcome(code=code, trials=trials)


def phase_seed(corner, sample):
    """Seed of the loop phases of one die's search, from its corner and mismatch sample.

    The search runs at 27 C and 1.8 V whatever supply and temperature the code is then
    judged at, so the seed leaves both out and every run of a die finds the same code.
    """
    if not corner:
        raise ValueError("no corner name for the loop phase seed")
    return zlib.crc32(f"loop phase {corner} {sample}".encode()) & 0x7FFFFFFF


def run_seed():
    """phase_seed of the corner and sample that signoff hands to this run."""
    return phase_seed(os.environ.get("SIGNOFF_CORNER"), os.environ.get("SIGNOFF_SEED", ""))


class Search:
    """snipad_trim in Icarus against a table that grows by the codes that it asks for."""

    def __init__(self, target_ticks, workdir, seed):
        self.target = int(target_ticks)
        if not 1 <= self.target <= 1023:
            raise ValueError(f"target {target_ticks} outside 1 to 1023 ticks")
        self.seed = int(seed)
        if not 0 <= self.seed < 2 ** 31:
            raise ValueError(f"loop phase seed {seed} outside 0 to 2**31 - 1")
        self.workdir = Path(workdir)
        self.workdir.mkdir(parents=True, exist_ok=True)
        self.image = self.workdir / "trim_search.vvp"
        command = [_tool("iverilog"), "-g2012", f"-P{TOP}.TARGET={self.target}",
                   "-s", TOP, "-o", str(self.image)] + [str(source) for source in SOURCES]
        result = subprocess.run(command, capture_output=True, text=True)
        if result.returncode != 0:
            raise SearchError(f"iverilog failed:\n{result.stdout}{result.stderr}")

    def run(self, periods):
        table = self.workdir / "periods.txt"
        write_table(periods, table)
        result = subprocess.run([_tool("vvp"), "-n", str(self.image), f"+seed={self.seed}",
                                 f"+periods={table.resolve()}"],
                                capture_output=True, text=True, cwd=self.workdir)
        output = result.stdout + result.stderr
        if result.returncode != 0:
            raise SearchError(f"simulation exited with {result.returncode}:\n{output}")
        return parse(result.stdout)


def search(periods_of, target_ticks, workdir, seed, limit=CODES):
    """Run the search, simulating each code it asks for with periods_of(code, periods).

    Returns the found code, the trials as (code, ticks) pairs and the periods used.
    """
    logic = Search(target_ticks, workdir, seed)
    periods = {}
    for _ in range(limit + 1):
        outcome = logic.run(periods)
        if outcome.needed is None:
            return outcome.code, outcome.trials, periods
        if outcome.needed in periods:
            raise SearchError(f"code {outcome.needed} asked for again")
        periods[outcome.needed] = periods_of(outcome.needed, dict(periods))
    raise SearchError(f"search asked for more than {limit} codes")


def bracket(code, periods, target_ticks, loop_cycles):
    """The found code's distance from the target period, in steps to its measured neighbour.

    The search weighs the code of the bit trials against the next code up, which an
    earlier trial counted, so the found code has a measured neighbour, preferably on the
    other side of the target. The distance is taken from the simulated periods, not the
    counts, since the counts round each period to a tick. Returns the neighbour code,
    the residual and the count's resolution in the same steps: half a step, because
    the nearer code is kept, plus one tick, by which a count can be off at either end.
    """
    if code not in periods:
        raise SearchError(f"found code {code} was not simulated")
    neighbours = [other for other in (code + 1, code - 1) if other in periods]
    if not neighbours:
        raise SearchError(f"found code {code} has no measured neighbour")
    target = target_ticks * CLOCK_NS / loop_cycles
    across = [other for other in neighbours if (periods[other] - target) * (periods[code] - target) <= 0]
    neighbour = (across or neighbours)[0]
    step = abs(periods[code] - periods[neighbour])
    if not step > 0:
        raise SearchError(f"codes {code} and {neighbour} have the same period")
    tick = CLOCK_NS / loop_cycles
    return neighbour, abs(periods[code] - target) / step, 0.5 + tick / step
