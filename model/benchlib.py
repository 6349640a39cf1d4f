import os
import re
import subprocess
from pathlib import Path

import numpy as np

from model import measure

ROOT = Path(__file__).resolve().parent.parent
UNTRIMMED_CODE = 11
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""


class BenchError(RuntimeError):
    pass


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

    def deck(self, name, body, vdd=None, temp=None, code=UNTRIMMED_CODE, inject=0):
        vdd = self.vdd if vdd is None else vdd
        temp = self.temp if temp is None else temp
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
xfix vdd sense out t4 t3 t2 t1 t0 inj photon fixture
{body}
.end
"""
        path = self.dir / f"{name}.sp"
        path.write_text(text)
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


def photon_source(times_ns, width=0.1):
    points = ["0 0"]
    for t in times_ns:
        points += [f"{t:.4f}n 0", f"{t + 0.05:.4f}n 1", f"{t + 0.05 + width:.4f}n 1", f"{t + 0.1 + width:.4f}n 0"]
    return "vph photon 0 pwl(" + " ".join(points) + ")"


def single_photon(run, vdd=None, temp=None, code=UNTRIMMED_CODE, name="single"):
    """Onset, detection and re-arm of one photon at 100 ns on the armed pixel, in ns."""
    vdd_value = run.vdd if vdd is None else vdd
    body = f"""{photon_source([100.0])}
.control
save v(sense) v(out) i(v.xfix.vdiode) v(xpix.xcore.phase) v(xpix.xcore.xsense.q) v(xpix.xcore.xsense.rchb)
tran 20p 180n 60n
wrdata {name}.txt v(sense) v(out) i(v.xfix.vdiode) v(xpix.xcore.phase) v(xpix.xcore.xsense.q) v(xpix.xcore.xsense.rchb)
.endc
"""
    deck = run.deck(name, body, vdd=vdd, temp=temp, code=code)
    run.simulate(deck, [f"{name}.txt"])
    data = measure.read_wrdata(run.dir / f"{name}.txt", 12)
    t = data[:, 0] * 1e9
    sense, out, diode = data[:, 1], data[:, 3], data[:, 5]
    phase, quench, recharge_b = data[:, 7], data[:, 9], data[:, 11]
    # the operating point can leave the phase latch set, which clears itself within
    # a few ns, so only edges after the photon count
    half = vdd_value / 2
    after = t > 100.0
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


def free_run_periods(run, codes, vdd=None, temp=None, name="sweep", stop_ns=200.0):
    """Free-run period in ns at each code with injection on, one ngspice run."""
    vdd_value = run.vdd if vdd is None else vdd
    lines = ["vph photon 0 0", ".control", "save v(out)"]
    for code in codes:
        lines += [f"alterparam code={code}", "reset", f"tran 50p {stop_ns}n",
                  f"wrdata {name}_{code}.txt v(out)", "destroy all"]
    lines.append(".endc")
    deck = run.deck(name, "\n".join(lines), vdd=vdd, temp=temp, code=codes[0], inject=1)
    run.simulate(deck, [f"{name}_{code}.txt" for code in codes])
    periods = []
    for code in codes:
        data = measure.read_wrdata(run.dir / f"{name}_{code}.txt", 2)
        edges = measure.crossings(data[:, 0] * 1e9, data[:, 1], vdd_value / 2, "rising")
        if len(edges) < 4:
            raise BenchError(f"code {code}: {len(edges)} output edges in {stop_ns} ns, the loop does not free-run")
        periods.append(measure.period(edges, skip=2))
    return periods


def dead_times(run, codes, vdd=None, temp=None, name="dead", photon_ns=20.0, stop_ns=75.0):
    """Single-photon dead time, avalanche onset to the end of the recharge, at each code."""
    vdd_value = run.vdd if vdd is None else vdd
    lines = [photon_source([photon_ns]), ".control", "save i(v.xfix.vdiode) v(xpix.xcore.xsense.rchb)"]
    for code in codes:
        lines += [f"alterparam code={code}", "reset", f"tran 20p {stop_ns}n",
                  f"wrdata {name}_{code}.txt i(v.xfix.vdiode) v(xpix.xcore.xsense.rchb)", "destroy all"]
    lines.append(".endc")
    deck = run.deck(name, "\n".join(lines), vdd=vdd, temp=temp, code=codes[0])
    run.simulate(deck, [f"{name}_{code}.txt" for code in codes])
    values = []
    for code in codes:
        data = measure.read_wrdata(run.dir / f"{name}_{code}.txt", 4)
        after = data[:, 0] * 1e9 > photon_ns
        t = data[after, 0] * 1e9
        onset = measure.crossings(t, data[after, 1], 10e-6, "rising")
        rearm = measure.crossings(t, data[after, 3], vdd_value / 2, "rising")
        if not len(onset) or len(rearm) != 1:
            raise BenchError(f"code {code}: {len(onset)} onsets and {len(rearm)} re-arms in {stop_ns} ns")
        values.append(rearm[0] - onset[0])
    return values
