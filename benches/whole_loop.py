import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.search_target import target_ticks
from benches import benchlib, measure

ROOT = benchlib.ROOT
SEARCH_VDD = 1.8
SEARCH_TEMP = 27.0
CLOCK_NS = 20.0
RESET_CYCLES = 4
PHOTON_CYCLES = 5
RECORD_CYCLES = 5
RECORD_NS = RECORD_CYCLES * CLOCK_NS
QUIET_AFTER_DONE_NS = 60.0
# 16 loop cycles a count keeps the search within CI, at a tick of about 6% of the period
DEFAULT_PRESCALE_BITS = 4

# bound of the run when the photon never comes: align, settle and measure of the
# first trial, settle and measure of five more, at a loop period of 60 ns
LONGEST_PERIOD_NS = 60.0
RISES = 13

# time-out of the search run, 50 minutes at 16 loop cycles a count
SECONDS_A_CYCLE = 3000 / 16

PROBES = ["v(out)", "v(inj)", "v(t4)", "v(t3)", "v(t2)", "v(t1)", "v(t0)", "v(photon)"]

LINE = re.compile(r"loop: (\w+)(.*)")
FORMATS = {
    "start": re.compile(r" at (\d+\.\d+) ns target (\d+)"),
    "trial": re.compile(r" (\d+) code (\d+) ticks (\d+) at (\d+\.\d+) ns"),
    "done": re.compile(r" code (\d+) fault ([01]) inj ([01]) at (\d+\.\d+) ns"),
    "photon": re.compile(r" at (\d+\.\d+) ns"),
}


@dataclass
class Trial:
    code: int
    ticks: int
    time_ns: float


@dataclass
class Log:
    start_ns: float
    target: int
    trials: list
    code: int
    fault: int
    inj: int
    done_ns: float
    photon_ns: float


def read_log(text, trials=0):
    """Start, trials, end of search and photon from the logic's log lines.

    trials = 0 reads a whole search; trials = N reads a record that ended after N
    trials, with no end of search and no photon.
    """
    found = {"start": [], "trial": [], "done": [], "photon": []}
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line:
            continue
        head = LINE.fullmatch(line)
        if not head or head.group(1) not in FORMATS:
            raise ValueError(f"log line {number}: cannot read {line!r}")
        fields = FORMATS[head.group(1)].fullmatch(head.group(2))
        if not fields:
            raise ValueError(f"log line {number}: cannot read {line!r}")
        found[head.group(1)].append(fields.groups())

    ends = 0 if trials else 1
    for kind, count in (("start", 1), ("done", ends), ("photon", ends)):
        if len(found[kind]) != count:
            raise ValueError(f"log: {len(found[kind])} {kind} lines, expected {count}")
    indices = [int(fields[0]) for fields in found["trial"]]
    if indices != list(range(len(indices))):
        raise ValueError(f"log: trials {indices} are not numbered from 0 in order")
    if len(indices) not in ((trials,) if trials else (5, 6)):
        raise ValueError(f"log: {len(indices)} trials, expected {trials or '5 or 6'}")

    trials = [Trial(int(code), int(ticks), float(time)) for _, code, ticks, time in found["trial"]]
    for trial in trials:
        if not 0 <= trial.code < 32:
            raise ValueError(f"log: trial code {trial.code} outside 0 to 31")
    start_ns, target = found["start"][0]
    if not ends:
        return Log(float(start_ns), int(target), trials, None, None, None, None, None)
    code, fault, inj, done_ns = found["done"][0]
    if not 0 <= int(code) < 32:
        raise ValueError(f"log: final code {code} outside 0 to 31")
    return Log(float(start_ns), int(target), trials, int(code), int(fault), int(inj),
               float(done_ns), float(found["photon"][0][0]))


def bit_trials(ticks, target):
    """Codes of the bit trials that the counts lead to, one for each count up to five, and the kept code."""
    kept = 0
    codes = []
    for bit, count in enumerate(ticks[:5]):
        codes.append(kept | 16 >> bit)
        if count >= target:
            kept = codes[-1]
    return codes, kept


def select_code(ticks, target):
    """Codes to measure and the code selected, from the counts of the trials in order.

    The bits are set MSB first, a bit kept while its count is at or above the target.
    The nearer of the kept code and the one above it is selected, the lower on a tie.
    The code above was measured by the trial of the kept code's lowest cleared bit.
    With no bit kept, a sixth trial measures code 0 (code 1 has its count from the
    bit 0 trial). Code 31 has no code above.
    """
    if len(ticks) < 5:
        raise ValueError(f"{len(ticks)} trial counts, expected at least 5")
    codes, kept = bit_trials(ticks, target)
    counts = dict(zip(codes, ticks))
    if kept == 31:
        return codes, kept
    if not kept:
        if len(ticks) < 6:
            raise ValueError("no count of the sixth trial")
        codes.append(0)
        counts[0] = ticks[5]
    low, high = counts[kept], counts[kept + 1]
    return codes, kept + 1 if abs(high - target) < abs(low - target) else kept


def check_search(log, target):
    """Failed checks of the logged search, with a line for each."""
    codes, selected = select_code([trial.ticks for trial in log.trials], target)
    failures = []
    if log.target != target:
        failures.append(f"logic target {log.target}, bench target {target}")
    if len(log.trials) != len(codes):
        failures.append(f"{len(log.trials)} trials, the rule needs {len(codes)}")
    for number, (trial, code) in enumerate(zip(log.trials, codes), start=1):
        if trial.code != code:
            failures.append(f"trial {number} measured code {trial.code}, the rule gives {code}")
    if log.code != selected:
        failures.append(f"logic kept code {log.code}, its counts select {selected}")
    if log.fault:
        failures.append("fault raised")
    if log.inj:
        failures.append("inj still high at done")
    if log.done_ns <= log.trials[-1].time_ns - 1e-3:
        failures.append("done before the last trial")
    return selected, failures


def check_trials(log, target):
    """Failed checks of a record that ended after its first trials."""
    codes, _ = bit_trials([trial.ticks for trial in log.trials], target)
    failures = []
    if log.target != target:
        failures.append(f"logic target {log.target}, bench target {target}")
    for number, (trial, code) in enumerate(zip(log.trials, codes), start=1):
        if trial.code != code:
            failures.append(f"trial {number} measured code {trial.code}, the rule gives {code}")
    return failures


def counted_period(log, data, cycles, vdd):
    """Mean OUT period over the loop cycles that the last trial counted, in ns and in clock ticks.

    A prescaler edge reaches the logic two to three clock periods after the loop edge
    that makes it, so the window ends on the last OUT edge two clock periods before the
    trial's clock edge, which may be one loop cycle off the logic's own window.
    """
    t = data[:, 0] * 1e9
    edges = measure.crossings(t, data[:, 1], vdd / 2, "rising")
    edges = edges[edges < log.trials[-1].time_ns - 2 * CLOCK_NS]
    if edges.size < cycles + 1:
        raise benchlib.BenchError(f"{edges.size} OUT edges before the trial's end, expected {cycles + 1}")
    period = (edges[-1] - edges[-1 - cycles]) / cycles
    return period, cycles * period / CLOCK_NS


def check_pixel(log, data, vdd):
    """Failed checks of the pixel's pins: INJ released at done, the code held, one photon counted."""
    t = data[:, 0] * 1e9
    out, inj = data[:, 1], data[:, 3]
    pins = [data[:, 5 + 2 * index] for index in range(5)]
    half = vdd / 2
    failures = []

    if t[-1] < log.photon_ns + RECORD_NS - 1.0:
        raise benchlib.BenchError(f"run ended at {t[-1]:.1f} ns, before {RECORD_NS:.0f} ns past the photon")

    rises = measure.crossings(t, inj, half, "rising")
    falls = measure.crossings(t, inj, half, "falling")
    if len(rises) != 1 or len(falls) != 1:
        failures.append(f"INJ rose {len(rises)} and fell {len(falls)} times, expected once each")
    elif not log.done_ns - 0.01 <= falls[0] <= log.done_ns + 2.0:
        failures.append(f"INJ fell at {falls[0]:.3f} ns, done at {log.done_ns:.3f} ns")
    if rises.size and not rises[0] >= log.start_ns:
        failures.append(f"INJ rose at {rises[0]:.3f} ns, before start")

    for bit, pin in zip(range(4, -1, -1), pins):
        level = pin[-1]
        want = log.code >> bit & 1
        if (want and level < 0.9 * vdd) or (not want and level > 0.1 * vdd):
            failures.append(f"TRIM{bit} at {level:.3f} V at the end, code {log.code}")

    edges = measure.crossings(t, out, half, "rising")
    quiet = edges[(edges > log.done_ns + QUIET_AFTER_DONE_NS) & (edges < log.photon_ns)]
    counted = edges[edges > log.photon_ns]
    if quiet.size:
        failures.append(f"{quiet.size} OUT pulses between the end of the search and the photon")
    if counted.size != 1:
        failures.append(f"{counted.size} OUT pulses after the photon, expected 1")
    return failures


def prescale_bits():
    return benchlib.whole_setting("prescale_bits", 1, 8, DEFAULT_PRESCALE_BITS)


def trials_to_run():
    return benchlib.whole_setting("trials", 0, 5, 0)


def compile_logic(run, bits, target, trials=0):
    tool = shutil.which("iverilog")
    if tool is None:
        raise benchlib.BenchError("iverilog not found on PATH")
    image = run.dir / "whole_loop.vvp"
    top = "snipad_trim_cosim"
    command = [tool, "-g2012", "-s", top, "-o", str(image),
               f"-P{top}.PRESCALE_BITS={bits}", f"-P{top}.TARGET={target}",
               f"-P{top}.RESET_CYCLES={RESET_CYCLES}", f"-P{top}.PHOTON_CYCLES={PHOTON_CYCLES}",
               f"-P{top}.RECORD_CYCLES={RECORD_CYCLES}", f"-P{top}.TRIALS={trials}",
               str(ROOT / "tb" / "snipad_trim_cosim.sv"), str(ROOT / "rtl" / "snipad_trim.sv")]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not image.is_file():
        raise benchlib.BenchError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return image


def deck_text(run, title, circuit, control):
    return f"""snipad {title}
.include {run.header}
.temp {SEARCH_TEMP}
.param vdd={SEARCH_VDD}
.include {run.netlist}
.include {ROOT}/design/snipad.spice
.include {ROOT}/benches/spad.spice
.include {ROOT}/benches/whole_loop_fixture.spice

vdd vdd 0 {{vdd}}
xpix vdd 0 sense out t4 t3 t2 t1 t0 inj snipad
xfix vdd sense out t4 t3 t2 t1 t0 inj c4 c3 c2 c1 c0 ci photon clockbuf outbuf finish loop_fixture
{circuit}
.control
{control}
{benchlib.RUSAGE}
.endc
.end
"""


def settle(run):
    """Operating point of the armed pixel at code 0 with no injection, the state the logic starts from.

    d_cosim stalls ngspice's transient operating point, so the point is found in a
    run with the logic's drive held by sources, and the search run starts from it.
    """
    circuit = """vc4 c4 0 {vdd}
vc3 c3 0 {vdd}
vc2 c2 0 {vdd}
vc1 c1 0 {vdd}
vc0 c0 0 {vdd}
vci ci 0 {vdd}
vph photon 0 0
vfinish finish 0 0

* the hold-off loop also has a static solution with every node at mid level, so
* the point comes from ngspice's transient settling from rest
.options noopiter gminsteps=0 srcsteps=0"""
    control = "op\nset filetype=ascii\nwrite settle.raw"
    deck = run.dir / "settle.sp"
    deck.write_text(deck_text(run, "whole loop operating point", circuit, control))
    run.simulate(deck, ["settle.raw"])
    return benchlib.read_operating_point(run.dir / "settle.raw")


def write_deck(run, image, bound_ns, start):
    probes = " ".join(PROBES)
    initial = "\n".join(f".ic v({name})={value:.6g}" for name, value in start.items())
    # ngspice folds the deck to lower case, sim_args too, so the image is named from
    # the run folder, where ngspice runs, and never by a path that may hold capitals
    if image.parent != run.dir or image.name != image.name.lower():
        raise benchlib.BenchError(f"{image}: the logic image must lie in the run folder under a lower-case name")
    circuit = f"""xlogic clockbuf outbuf c4 c3 c2 c1 c0 ci photon finish loop_logic
.model trimlogic d_cosim simulation="ivlng" sim_args=["{image.name}"] delay=10p

* the settled point, taken up with uic
{initial}

* Icarus can not step back, and at the configuration's reltol of 3e-4 ngspice stepped
* back across a logic event at tt and ss_cold, so the run keeps the tighter tolerance
.options reltol=1e-4"""
    # xtrtol keeps ngspice's usual trtol, which XSPICE devices would lower to 1. The
    # run ends on the logic's finish, and not before 100 ns, since the nodes that uic
    # leaves at zero kick the kit cells at the start. wrdata's default of 9 digits
    # prints two time points a few femtoseconds apart at the same time after 10 us, so
    # the record keeps 12.
    control = f"""save {probes} v(xfix.finished)
set xtrtol=7
set numdgt=12
stop when v(xfix.finished) > {SEARCH_VDD / 2} when time > 100n
tran {benchlib.tran_step()} {bound_ns:.0f}n uic
wrdata whole_loop.txt {probes}"""
    deck = run.dir / "whole_loop.sp"
    deck.write_text(deck_text(run, "whole loop", circuit, control))
    return deck


def simulate(run, deck, outputs, timeout):
    """benchlib's run of a deck, with a time-out that grows with the search."""
    log = deck.with_suffix(".log")
    for name in outputs:
        (run.dir / name).unlink(missing_ok=True)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=run.dir,
                                stdout=handle, stderr=subprocess.STDOUT, timeout=timeout)
    if result.returncode != 0:
        raise benchlib.BenchError(f"ngspice exited {result.returncode} on {deck.name}, see {log}")
    errors = [line for line in log.read_text(errors="replace").splitlines() if re.match(r"\s*(Error|error)\b", line)]
    if errors:
        raise benchlib.BenchError(f"{deck.name}: {errors[0].strip()}")
    for name in outputs:
        if not (run.dir / name).is_file():
            raise benchlib.BenchError(f"{deck.name} wrote no {name}, see {log}")


def main():
    run = benchlib.Run()
    bits = prescale_bits()
    trials = trials_to_run()
    target = target_ticks(2 ** bits)
    if not 1 <= target <= 1023:
        raise ValueError(f"target {target} ticks outside 1 to 1023")

    image = compile_logic(run, bits, target, trials)
    start_ns = (RESET_CYCLES + 8) * CLOCK_NS
    rises = 2 * trials + 2 if trials else RISES
    bound_ns = start_ns + rises * 2 ** bits * LONGEST_PERIOD_NS + (PHOTON_CYCLES + RECORD_CYCLES + 1) * CLOCK_NS
    start = settle(run)
    deck = write_deck(run, image, bound_ns, start)
    simulate(run, deck, ["whole_loop.txt", "trials.log"], timeout=SECONDS_A_CYCLE * 2 ** bits)

    log = read_log((run.dir / "trials.log").read_text(), trials)
    data = measure.read_wrdata(run.dir / "whole_loop.txt", 2 * len(PROBES))
    if trials:
        failures = check_trials(log, target)
        period, period_ticks = counted_period(log, data, 2 ** bits, SEARCH_VDD)
    else:
        selected, failures = check_search(log, target)
        failures += check_pixel(log, data, SEARCH_VDD)

    for line in failures:
        print(f"# {line}")
    print(f"prescale_bits = {bits}")
    print(f"target_ticks = {target}")
    for number, trial in enumerate(log.trials, start=1):
        print(f"trial_{number}_code = {trial.code}")
        print(f"trial_{number}_ticks = {trial.ticks}")
    if trials:
        print(f"counted_period_ns = {period:.4f}")
        print(f"counted_period_ticks = {period_ticks:.3f}")
    else:
        print(f"selected_code = {selected}")
        print(f"trim_code = {log.code}")
        print(f"search_us = {(log.done_ns - log.start_ns) / 1000:.4f}")
    print(f"loop_errors = {len(failures)}")


if __name__ == "__main__":
    benchlib.run_main(main, subprocess.TimeoutExpired)
