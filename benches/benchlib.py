import os
import re
import select
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from benches import measure

ROOT = Path(__file__).resolve().parent.parent


def untrimmed_code(path=ROOT / "benches" / "untrimmed.spice"):
    found = re.findall(r"^\.param\s+untrimmed_code\s*=\s*(\d+)\s*$", Path(path).read_text(), re.MULTILINE)
    if len(found) != 1 or int(found[0]) not in range(32):
        raise ValueError(f"{path}: expected one .param untrimmed_code between 0 and 31")
    return int(found[0])


UNTRIMMED_CODE = untrimmed_code()
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""


# ngspice's own count of its work, summed over a whole run by benches/cost.py
RUSAGE = "rusage time totiter traniter tranpoints"


# The hold-off loop also has a static solution with every node at mid level, which
# Newton and gmin stepping find from a cold start at some codes. A run therefore settles
# the armed pixel once by ngspice's transient from rest, and every later operating point
# of that run is Newton's from the settled node voltages, checked by check_armed.
SETTLE_OPTIONS = ".options noopiter gminsteps=0 srcsteps=0"
NEWTON_OPTIONS = ".options gminsteps=0 srcsteps=0"
ARMED_PROBES = "v(sense) v(xpix.xcore.ramp)"


class BenchError(RuntimeError):
    pass


def run_main(main, *errors):
    """Runs a command bench's main, and ends it with status 1 on any failure of its runs or inputs."""
    try:
        main()
    except (BenchError, ValueError, OSError, *errors) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


def whole_setting(name, low, high, default=None):
    """A whole-number parameter of the run, from SIGNOFF_NAME as --at NAME=N sets it."""
    key = f"SIGNOFF_{name.upper()}"
    text = os.environ.get(key, None if default is None else str(default))
    if text is None:
        raise ValueError(f"no {name} given (--at {name}=N)")
    try:
        value = int(float(text))
    except ValueError:
        raise ValueError(f"{key}={text!r} is not a number") from None
    if value != float(text) or not low <= value <= high:
        raise ValueError(f"{key}={text!r} is not a whole number from {low} to {high}")
    return value


def read_operating_point(path):
    """Node voltages of a one-point ASCII raw file; nodes inside a device model (with #) are left out."""
    lines = Path(path).read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        names_at = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise ValueError(f"{path}: not an ASCII raw file") from None
    variables = [line.split() for line in lines[names_at:names_at + count]]
    values = [line.split() for line in lines[values_at:values_at + count]]
    if len(variables) != count or len(values) != count or any(len(fields) != 3 for fields in variables):
        raise ValueError(f"{path}: expected {count} variables and one point")
    try:
        numbers = [float(fields[-1]) for fields in values]
    except ValueError:
        raise ValueError(f"{path}: unreadable value") from None
    if len(values[0]) != 2 or any(len(fields) != 1 for fields in values[1:]):
        raise ValueError(f"{path}: more than one point")
    voltages = {}
    for (_, name, kind), value in zip(variables, numbers):
        if kind == "voltage" and "#" not in name:
            if not re.fullmatch(r"v\([\w.]+\)", name):
                raise ValueError(f"{path}: unexpected node name {name}")
            voltages[name[2:-1]] = value
    if "sense" not in voltages or "out" not in voltages:
        raise ValueError(f"{path}: no pixel nodes")
    return voltages


def armed_lines(tag):
    """Control lines that print SENSE and the hold-off ramp at time zero of the last run."""
    return ["let start_sense = v(sense)[0]", "let start_ramp = v(xpix.xcore.ramp)[0]",
            f"echo start {tag} $&start_sense $&start_ramp"]


def check_armed(text, tag, vdd):
    """Fails unless the run printed by armed_lines started on the armed pixel: SENSE high, ramp low."""
    found = re.findall(rf"^start {re.escape(tag)} (\S+) (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{tag}: {len(found)} start lines, expected 1")
    try:
        sense, ramp = (float(value) for value in found[0])
    except ValueError:
        raise BenchError(f"{tag}: unreadable start line {' '.join(found[0])}") from None
    if not (sense > 0.9 * vdd and abs(ramp) < 0.05 * vdd):
        raise BenchError(f"{tag}: started with SENSE at {sense:.3f} V and the ramp at {ramp:.3f} V, not armed")


class Run:
    """One corner and sample as signoff hands it to a command bench."""

    def __init__(self):
        try:
            self.dir = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
        except KeyError as missing:
            raise BenchError(f"{missing} is not set; run this under signoff") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"{path}: no such file")
        (self.dir / ".spiceinit").write_text(SPICEINIT)
        self.nodesets = {}

    def settled(self, vdd=None, temp=None):
        """Nodeset file of the armed pixel at one supply and temperature, settled once a run."""
        key = (self.vdd if vdd is None else vdd, self.temp if temp is None else temp)
        if key not in self.nodesets:
            name = f"settled_{len(self.nodesets)}"
            body = f"vph photon 0 0\n.control\nop\nset filetype=ascii\nwrite {name}.raw\n.endc"
            self.simulate(self.deck(name, body, vdd=key[0], temp=key[1], settle=True), [f"{name}.raw"])
            voltages = read_operating_point(self.dir / f"{name}.raw")
            path = self.dir / f"{name}.spice"
            path.write_text("".join(f".nodeset v({node})={value:.9g}\n" for node, value in voltages.items()))
            self.nodesets[key] = path
        return self.nodesets[key]

    def deck(self, name, body, vdd=None, temp=None, code=UNTRIMMED_CODE, inject=0, inject_stop_ns=1e9, settle=False):
        vdd = self.vdd if vdd is None else vdd
        temp = self.temp if temp is None else temp
        if settle:
            start = SETTLE_OPTIONS
        else:
            start = f".include {self.settled(vdd, temp)}\n{NEWTON_OPTIONS}"
        text = f"""snipad {name}
.include {self.header}
.temp {temp}
.param vdd={vdd}
.param code={code} inject={inject}
.include {self.netlist}
.include {ROOT}/design/snipad.spice
.include {ROOT}/benches/spad.spice
.include {ROOT}/benches/fixture.spice

vdd vdd 0 {{vdd}}
xpix vdd 0 sense out t4 t3 t2 t1 t0 inj snipad
xfix vdd sense out t4 t3 t2 t1 t0 inj photon fixture inject_stop={inject_stop_ns}n

{start}
{body}
.end
"""
        path = self.dir / f"{name}.sp"
        path.write_text(text.replace(".endc", f"{RUSAGE}\n.endc"))
        return path

    def simulate(self, deck, outputs):
        log = deck.with_suffix(".log")
        for name in outputs:
            (self.dir / name).unlink(missing_ok=True)
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.dir,
                                    stdout=handle, stderr=subprocess.STDOUT, timeout=3000)
        text = log.read_text(errors="replace")
        if result.returncode != 0:
            raise BenchError(f"ngspice exited {result.returncode} on {deck.name}, see {log}")
        errors = [line for line in text.splitlines() if re.match(r"\s*(Error|error)\b", line)]
        if errors:
            raise BenchError(f"{deck.name}: {errors[0].strip()}")
        for name in outputs:
            if not (self.dir / name).is_file():
                raise BenchError(f"{deck.name} wrote no {name}, see {log}")
        return text


def code_lines(code):
    """ngspice commands that set the fixture's code bits, without loading the circuit again."""
    if not 0 <= code < 32:
        raise ValueError(f"code {code} is outside 0 to 31")
    return [f"alter @v.xfix.vb{bit}[dc] = {code >> bit & 1}" for bit in range(5)]


def photon_source(times_ns, width=0.1):
    points = ["0 0"]
    for t in times_ns:
        points += [f"{t:.4f}n 0", f"{t + 0.05:.4f}n 1", f"{t + 0.05 + width:.4f}n 1", f"{t + 0.1 + width:.4f}n 0"]
    return "vph photon 0 pwl(" + " ".join(points) + ")"


def tran_step():
    """Largest transient step; SIGNOFF_TSTEP (set by --at tstep=...) halves it for the step checks."""
    return os.environ.get("SIGNOFF_TSTEP", "200p")


def single_photon(run, vdd=None, temp=None, code=UNTRIMMED_CODE, name="single", photon_ns=10.0, record_ns=55.0):
    """Onset, detection and re-arm of one photon on the armed pixel, in ns.

    The run starts from the transient operating point, so the pixel is armed from the
    start, and it records record_ns past the photon, beyond the longest dead time.
    """
    vdd_value = run.vdd if vdd is None else vdd
    body = f"""{photon_source([photon_ns])}
.control
save v(sense) v(out) i(v.xfix.vdiode) v(xpix.xcore.phase) v(xpix.xcore.q) v(xpix.xcore.rchb) v(xpix.xcore.ramp)
tran {tran_step()} {photon_ns + record_ns}n
{chr(10).join(armed_lines(name))}
wrdata {name}.txt v(sense) v(out) i(v.xfix.vdiode) v(xpix.xcore.phase) v(xpix.xcore.q) v(xpix.xcore.rchb)
.endc
"""
    deck = run.deck(name, body, vdd=vdd, temp=temp, code=code)
    check_armed(run.simulate(deck, [f"{name}.txt"]), name, vdd_value)
    data = measure.read_wrdata(run.dir / f"{name}.txt", 12)
    t = data[:, 0] * 1e9
    sense, out, diode = data[:, 1], data[:, 3], data[:, 5]
    phase, quench, recharge_b = data[:, 7], data[:, 9], data[:, 11]
    # only edges after the photon count
    half = vdd_value / 2
    after = t > photon_ns
    t, sense, out, diode = t[after], sense[after], out[after], diode[after]
    phase, quench, recharge_b = phase[after], quench[after], recharge_b[after]
    onset = measure.crossings(t, diode, 10e-6, "rising")
    detect = measure.crossings(t, out, half, "rising")
    rearm = measure.crossings(t, recharge_b, half, "rising")
    release = measure.crossings(t, quench, half, "falling")
    recharge = measure.crossings(t, recharge_b, half, "falling")
    phase_up = measure.crossings(t, phase, half, "rising")
    phase_down = measure.crossings(t, phase, half, "falling")
    # the diode current also carries the recharge of its own capacitance, so only
    # its first rise is the avalanche onset
    if not len(onset):
        raise BenchError("single photon: no avalanche onset")
    onset = onset[:1]
    for label, edges in (("onset", onset), ("detection", detect), ("re-arm", rearm),
                         ("quench release", release), ("recharge", recharge)):
        if len(edges) != 1:
            raise BenchError(f"single photon: {len(edges)} {label} edges, expected 1")
    return {
        "onset": onset[0], "detect": detect[0], "rearm": rearm[0],
        "release": release[0], "recharge": recharge[0],
        "phase_up": phase_up[0] if len(phase_up) else float("nan"),
        "phase_down": phase_down[0] if len(phase_down) else float("nan"),
        "dead_time": rearm[0] - onset[0],
    }


FREE_RUN_PROBES = "v(out) v(xpix.xcore.ramp) v(xpix.xcore.vref)"


def free_run_result(path, code, vdd, skip=1):
    """Period, ramp slope and trip level of one free run written by wrdata of FREE_RUN_PROBES."""
    data = measure.read_wrdata(path, 6)
    t, out, ramp, reference = data[:, 0] * 1e9, data[:, 1], data[:, 3], data[:, 5]
    edges = measure.crossings(t, out, vdd / 2, "rising")
    if len(edges) < skip + 3:
        raise BenchError(f"code {code}: {len(edges)} output edges in its run, the loop does not free-run or runs slower than the code before it")
    first, last = edges[skip], edges[-1]
    window = (t >= first) & (t <= last)
    level = measure.mean(t, reference, first, last)
    low = measure.crossings(t[window], ramp[window], 0.3 * level, "rising")
    high = measure.crossings(t[window], ramp[window], 0.9 * level, "rising")
    if not low.size or low.size != high.size or any(b <= a for a, b in zip(low, high)):
        raise BenchError(f"code {code}: {len(low)} ramp starts and {len(high)} ramp ends do not pair")
    slope = 0.6 * level / float(np.mean(np.subtract(high, low)))
    return {"period": measure.period(edges, skip=skip), "slope": slope, "level": level}


class Session:
    """One ngspice process in pipe mode that keeps its circuit loaded between commands.

    Loading the kit's models and the extracted netlist costs about 5 s a process
    (3.4 s user and 1.9 s system on the trim deck), so a search that simulates one
    code at a time asks one loaded circuit for each code. Every command is followed by
    an echo of a marker, and its output is read up to that marker; a line that begins
    with "Error", an aborted analysis, or the end of the process fails the command.
    """

    MARKER = "@@snipad-session-done"

    def __init__(self, run, name, deck, timeout_s=3000):
        self.run = run
        self.timeout_s = timeout_s
        self.log = open(deck.with_suffix(".log"), "w")
        self.process = subprocess.Popen(["ngspice", "-p", deck.name], cwd=run.dir, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        self.buffer = ""
        self.hung = False
        self.ended = False
        try:
            self.command("echo loaded")
        except BenchError:
            self.close()
            raise

    def _line(self, deadline):
        while "\n" not in self.buffer:
            left = deadline - time.monotonic()
            if left <= 0:
                self.hung = True
                raise BenchError(f"ngspice session: no answer within {self.timeout_s} s")
            ready, _, _ = select.select([self.process.stdout], [], [], left)
            if ready:
                chunk = os.read(self.process.stdout.fileno(), 65536).decode(errors="replace")
                if not chunk:
                    self.ended = True
                    raise BenchError(f"ngspice session ended, see {self.log.name}")
                self.buffer += chunk
        line, self.buffer = self.buffer.split("\n", 1)
        return line

    def command(self, text):
        """Output of one or more command lines; fails on an ngspice error."""
        self.process.stdin.write(f"{text}\necho {self.MARKER}\n")
        self.process.stdin.flush()
        deadline = time.monotonic() + self.timeout_s
        lines = []
        while True:
            line = self._line(deadline)
            self.log.write(line + "\n")
            if line.strip() == self.MARKER:
                break
            lines.append(line)
        self.log.flush()
        for line in lines:
            if re.match(r"\s*(Error|error)\b", line) or "simulation(s) aborted" in line:
                raise BenchError(f"ngspice session: {line.strip()}, see {self.log.name}")
        return "\n".join(lines)

    def close(self):
        """Prints ngspice's own count of its work into the log, and ends the process.

        A session that gave no answer in time, or whose ngspice has ended, is killed without
        waiting for the count.
        """
        try:
            if self.process.poll() is None and not (self.hung or self.ended):
                self.command(RUSAGE)
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
                self.process.wait(timeout=60)
        finally:
            if self.process.poll() is None:
                self.process.kill()
                self.process.wait()
            self.log.close()


BASE_UNITS = 64
REFERENCE_UNITS = 71


def nominal_ratio(code, other):
    """Hold-off of code over that of other on the DAC's unit counts, (71 - k)/(64 + k)."""
    return ((REFERENCE_UNITS - code) * (BASE_UNITS + other)
            / ((BASE_UNITS + code) * (REFERENCE_UNITS - other)))


def stop_for(code, periods, first_stop_ns, cycles, margin):
    """Length of a free run that holds cycles whole periods after the first, sized from the nearest code already run."""
    if not periods:
        return first_stop_ns
    nearest = min(periods, key=lambda other: abs(other - code))
    return 5.0 + cycles * margin * periods[nearest] * nominal_ratio(code, nearest)


class LoopSession(Session):
    """Free runs of the pixel, one code at a time, at one supply and temperature, in one ngspice process."""

    def __init__(self, run, vdd=None, temp=None, name="loop", probes=FREE_RUN_PROBES):
        self.vdd = run.vdd if vdd is None else vdd
        self.name = name
        self.probes = probes
        # the deck has no control block; rusage is asked for when the session closes
        saved = " ".join(dict.fromkeys(f"{probes} {ARMED_PROBES}".split()))
        body = f"vph photon 0 0\n.save {saved}\n* ngspice's rusage is printed at the end of the session"
        deck = run.deck(name, body, vdd=vdd, temp=temp, inject=1)
        super().__init__(run, name, deck)

    def record(self, code, stop_ns):
        """The session's probes over a free run of stop_ns at one code, as read by measure.read_wrdata."""
        output = f"{self.name}_{code}.txt"
        (self.run.dir / output).unlink(missing_ok=True)
        text = self.command("\n".join([*code_lines(code), f"tran {tran_step()} {stop_ns:.4f}n",
                                       *armed_lines(f"code {code}"),
                                       f"wrdata {output} {self.probes}", "destroy all"]))
        check_armed(text, f"code {code}", self.vdd)
        if not (self.run.dir / output).is_file():
            raise BenchError(f"ngspice session wrote no {output}, see {self.log.name}")
        return self.run.dir / output

    def free_run(self, code, stop_ns, skip=1):
        """Period, ramp slope and trip level at one code, from a free run of stop_ns."""
        if self.probes != FREE_RUN_PROBES:
            raise BenchError("free_run reads FREE_RUN_PROBES, which this session does not record")
        return free_run_result(self.record(code, stop_ns), code, self.vdd, skip)


def dead_times(run, codes, vdd=None, temp=None, name="dead", photon_ns=5.0, first_stop_ns=65.0, margin_ns=4.0):
    """Single-photon dead time, avalanche onset to the end of the recharge, at each code.

    The codes run in one ngspice session, and each run stops margin_ns after the
    re-arm of the code before it, so codes must come in order of falling dead time.
    """
    vdd_value = run.vdd if vdd is None else vdd
    probes = "i(v.xfix.vdiode) v(xpix.xcore.rchb)"
    # the sweep's step figures need a tighter tolerance than the configuration's: at 3e-4
    # halving the step moved the largest step of mismatch sample 4 by a tenth of its margin
    lines = [photon_source([photon_ns]), ".options reltol=1e-4", ".control", f"save {probes} {ARMED_PROBES}",
             f"set stop = {first_stop_ns}e-9"]
    for code in codes:
        lines += [*code_lines(code), f"tran {tran_step()} $stop", *armed_lines(f"code {code}"),
                  f"wrdata {name}_{code}.txt {probes}",
                  f"meas tran rearm_{code} when v(xpix.xcore.rchb)={vdd_value / 2} rise=1 td={photon_ns}n",
                  f"let next = rearm_{code} + {margin_ns}e-9", 'set stop = "$&next"', "destroy all"]
    lines.append(".endc")
    deck = run.deck(name, "\n".join(lines), vdd=vdd, temp=temp, code=codes[0])
    text = run.simulate(deck, [f"{name}_{code}.txt" for code in codes])
    values = []
    for code in codes:
        check_armed(text, f"code {code}", vdd_value)
        data = measure.read_wrdata(run.dir / f"{name}_{code}.txt", 4)
        after = data[:, 0] * 1e9 > photon_ns
        t = data[after, 0] * 1e9
        if measure.crossings(data[~after, 0] * 1e9, data[~after, 3], vdd_value / 2, "falling").size:
            raise BenchError(f"code {code}: the recharge runs before the photon, the pixel did not start armed")
        onset = measure.crossings(t, data[after, 1], 10e-6, "rising")
        rearm = measure.crossings(t, data[after, 3], vdd_value / 2, "rising")
        if not len(onset) or len(rearm) != 1:
            raise BenchError(f"code {code}: {len(onset)} onsets and {len(rearm)} re-arms after the photon")
        values.append(rearm[0] - onset[0])
    return values
