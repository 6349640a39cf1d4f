import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import benchlib, measure

STEP = benchlib.tran_step()

FIRST_NS = 30.0
LATENCY_NS = 3.0
ARMED_SENSE = 0.9
ARMED_OUT = 0.1
PROBE_GAP_NS = 5.0
FREE_RUN_NS = 110.0
NEVER_NS = 1e9

PULSE_PROBES = "v(out) v(xpix.xcore.rchb)"
INJECTION_PROBES = "v(sense) v(out) v(inj) v(xpix.xcore.rchb) v(xpix.xcore.q)"


def photon_points(times_ns):
    return benchlib.photon_source(times_ns).split("pwl(", 1)[1].rstrip(")")


def injection_points(stop_ns):
    """The fixture's injection source held from 2 ns to stop_ns, or never held."""
    level = 1 if stop_ns is None else 0
    stop = (NEVER_NS if stop_ns is None else stop_ns) * 1e-9
    # the times as the deck's parameter expansion prints them, so that each case
    # keeps the breakpoints it had in a deck of its own, to the last bit
    return f"0 1 2n 1 2.1n {level} {stop:.15e} {level} {stop + 1e-10:.15e} 1"


class CaseSession(benchlib.Session):
    """Every transient case of this bench in one loaded circuit.

    The deck carries the photon source and a bench sink on SENSE, and each case sets
    the photon, injection and sink waveforms before its run.
    """

    def __init__(self, run, name="cases"):
        body = (f"vph photon 0 0\nisink sense 0 0\n.save {INJECTION_PROBES} v(xpix.xcore.ramp)\n"
                "* ngspice's rusage is printed at the end of the session")
        super().__init__(run, name, run.deck(name, body, inject=1))

    def transient(self, name, probes, stop, photons=(), inject_stop_ns=None, sink="0 0"):
        output = self.run.dir / f"{name}.txt"
        output.unlink(missing_ok=True)
        text = self.command("\n".join([
            f"alter @vph[pwl] = [ {photon_points(photons)} ]",
            f"alter @v.xfix.vinjection[pwl] = [ {injection_points(inject_stop_ns)} ]",
            f"alter @isink[pwl] = [ {sink} ]",
            f"tran {STEP} {stop:.1f}n",
            *benchlib.armed_lines(name),
            f"wrdata {output.name} {probes}",
            "destroy all"]))
        benchlib.check_armed(text, name, self.run.vdd)
        if not output.is_file():
            raise benchlib.BenchError(f"ngspice session wrote no {output.name}, see {self.log.name}")
        return measure.read_wrdata(output, 2 * len(probes.split()))


def pulses(session, name, photons, stop, sink="0 0"):
    """OUT rising edges and recharge ends for a photon list, in ns."""
    data = session.transient(name, PULSE_PROBES, stop, photons, sink=sink)
    t = data[:, 0] * 1e9
    vdd = session.run.vdd
    edges = measure.crossings(t, data[:, 1], vdd / 2, "rising")
    rearms = measure.crossings(t, data[:, 3], vdd / 2, "rising")
    armed = data[-1, 1] < ARMED_OUT * vdd and data[-1, 3] > 0.9 * vdd
    return edges, rearms, armed


def detected(edges, photon):
    return sum(1 for edge in edges if photon <= edge <= photon + LATENCY_NS)


def late_photon(session, name, photons, sink="0 0"):
    """Photons that end in a hazard, then one 10 ns after the last re-arm that must count."""
    _, rearms, _ = pulses(session, f"{name}_pass1", photons, photons[-1] + 80.0, sink)
    if not len(rearms):
        return [f"{name}: the pixel never re-arms"]
    probe = rearms[-1] + 10.0
    edges, _, armed = pulses(session, f"{name}_pass2", photons + [probe], probe + 60.0, sink)
    failures = []
    if detected(edges, probe) != 1:
        failures.append(f"{name}: photon 10 ns after the last re-arm at {probe:.2f} ns gave {detected(edges, probe)} pulses")
    if not armed:
        failures.append(f"{name}: the pixel is not armed at the end")
    return failures


def injected(session, name, photons, stop, inject_stop_ns):
    """Time, SENSE, OUT, INJ, RCHB and the quench gate of a run with injection from 2 ns to inject_stop_ns."""
    data = session.transient(name, INJECTION_PROBES, stop, photons, inject_stop_ns)
    return data[:, 0] * 1e9, data[:, 1], data[:, 3], data[:, 5], data[:, 7], data[:, 9]


def loop_phases(session):
    """Release times at the phases of the second free-run cycle, and the free-run period."""
    vdd = session.run.vdd
    t, sense, out, _, recharge_b, quench = injected(session, "free", [], FREE_RUN_NS, 1e6)
    half = vdd / 2
    rearms = measure.crossings(t, recharge_b, half, "rising")
    if len(rearms) < 3:
        raise benchlib.BenchError(f"free run: {len(rearms)} re-arms in {FREE_RUN_NS} ns, the loop does not free-run")
    rearm = rearms[0]

    def first_after(edges, start, label):
        later = edges[edges > start]
        if not len(later):
            raise benchlib.BenchError(f"free run: no {label} after {start:.2f} ns")
        return later[0]

    pulled = first_after(measure.crossings(t, sense, 0.7 * vdd, "falling"), rearm, "pull-down")
    detect = first_after(measure.crossings(t, out, half, "rising"), rearm, "detection")
    release = first_after(measure.crossings(t, quench, half, "falling"), detect, "quench release")
    recharge = first_after(measure.crossings(t, recharge_b, half, "falling"), release, "recharge")
    next_rearm = first_after(rearms, recharge, "re-arm")
    phases = {
        "at re-arm": next_rearm,
        "0.1 ns after re-arm": next_rearm + 0.1,
        "0.3 ns after re-arm": next_rearm + 0.3,
        "mid pull-down": pulled,
        "just before detection": detect - 0.1,
        "mid hold-off": (detect + release) / 2,
        "mid recharge": (recharge + next_rearm) / 2,
    }
    return phases, measure.period(rearms, skip=0)


def release_case(session, label, target, dead_time):
    """INJ released at target; the pixel must be armed within a bound and count one photon."""
    name = "release_" + label.replace(" ", "_").replace(".", "p").replace("-", "_")
    vdd = session.run.vdd
    bound = dead_time + 5.0
    # the fixture's inverter puts the INJ edge about 0.1 ns after the stop time
    stop = target - 0.1
    photon = target + bound + PROBE_GAP_NS
    t, sense, out, inj, _, _ = injected(session, name, [photon], photon + dead_time + 20.0, stop)
    failures = []
    falls = measure.crossings(t, inj, vdd / 2, "falling")
    if len(falls) != 1:
        return [f"{label}: INJ falls {len(falls)} times"], float("nan")
    released = falls[0]
    armed = (sense > ARMED_SENSE * vdd) & (out < ARMED_OUT * vdd)
    before = t < photon
    armed_at = measure.held_from(t[before], armed[before], released) if armed[before][-1] else float("inf")
    if armed_at - released > bound:
        failures.append(f"{label}: not armed within {bound:.1f} ns of the release at {released:.2f} ns")
    edges = measure.crossings(t, out, vdd / 2, "rising")
    extra = [edge for edge in edges if edge > released and edge < photon]
    if len(extra) > 1:
        failures.append(f"{label}: {len(extra)} pulses after the release, at most one expected")
    if detected(edges, photon) != 1 or any(edge > photon + LATENCY_NS for edge in edges):
        failures.append(f"{label}: photon at {photon:.2f} ns gave {detected(edges, photon)} pulses")
    if not (sense[-1] > ARMED_SENSE * vdd and out[-1] < ARMED_OUT * vdd):
        failures.append(f"{label}: the pixel is not armed at the end")
    return failures, armed_at - released


def hazard_cases(session, single):
    rearm = single["rearm"]
    recharge = single["recharge"]
    failures = []

    # a photon in mid hold-off finds the diode clamped
    middle = FIRST_NS + (rearm - FIRST_NS) / 2
    edges, _, armed = pulses(session, "holdoff", [FIRST_NS, middle], rearm + 40.0)
    if len(edges) != 1 or not armed:
        failures.append(f"mid hold-off: {len(edges)} pulses, armed {armed}")

    # photons 2.05 ns either side of re-arm
    edges, _, armed = pulses(session, "before", [FIRST_NS, rearm - 2.05], rearm + 40.0)
    if len(edges) != 1 or not armed:
        failures.append(f"2.05 ns before re-arm: {len(edges)} pulses, armed {armed}")
    after = rearm + 2.05
    edges, _, armed = pulses(session, "after", [FIRST_NS, after], rearm + 60.0)
    if len(edges) != 2 or detected(edges, after) != 1 or not armed:
        failures.append(f"2.05 ns after re-arm: {len(edges)} pulses, armed {armed}")

    # a photon 0.2 ns into the recharge
    failures += late_photon(session, "recharge", [FIRST_NS, recharge + 0.2])

    # a recharge that fails: a bench sink holds the node down through the recharge pulse,
    # so det is still high when the pulse ends and the hold-off must start again
    sink = (f"0 0 {recharge - 0.3:.3f}n 0 {recharge - 0.2:.3f}n 3m "
            f"{rearm + 0.5:.3f}n 3m {rearm + 0.6:.3f}n 0")
    failures += late_photon(session, "stuck", [FIRST_NS], sink)

    # injection released at each phase of the free-running loop
    phases, period = loop_phases(session)
    worst = 0.0
    for label, target in phases.items():
        found, delay = release_case(session, label, target, single["dead_time"])
        failures += found
        if np.isfinite(delay):
            worst = max(worst, delay)
    return failures, period, worst


def main():
    run = benchlib.Run()
    single = benchlib.single_photon(run, photon_ns=FIRST_NS)

    # the cases share one ngspice process, so the kit models and the netlist load once
    session = CaseSession(run)
    try:
        failures, period, worst = hazard_cases(session, single)
    finally:
        session.close()

    for line in failures:
        print(f"# {line}")
    print(f"free_run_period_ns = {period:.4f}")
    print(f"release_armed_ns = {worst:.4f}")
    print(f"window_ns = {single['rearm'] - single['release']:.4f}")
    print(f"reset_pulse_ns = {single['rearm'] - single['recharge']:.4f}")
    print(f"hazard_errors = {len(failures)}")


if __name__ == "__main__":
    benchlib.run_main(main)
