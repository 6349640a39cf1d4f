import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import benchlib, measure

STEP = benchlib.tran_step()

FIRST_NS = 30.0
LATENCY_NS = 3.0
ARMED_SENSE = 0.9
ARMED_OUT = 0.1
PROBE_GAP_NS = 5.0
FREE_RUN_NS = 110.0


def pulses(run, name, photons, stop, extra=""):
    """OUT rising edges and recharge ends for a photon list, in ns."""
    body = f"""{benchlib.photon_source(photons)}
{extra}
.control
save v(out) v(xpix.xcore.xsense_rchb)
tran {STEP} {stop:.1f}n
wrdata {name}.txt v(out) v(xpix.xcore.xsense_rchb)
.endc
"""
    deck = run.deck(name, body)
    run.simulate(deck, [f"{name}.txt"])
    data = measure.read_wrdata(run.dir / f"{name}.txt", 4)
    t = data[:, 0] * 1e9
    edges = measure.crossings(t, data[:, 1], run.vdd / 2, "rising")
    rearms = measure.crossings(t, data[:, 3], run.vdd / 2, "rising")
    armed = data[-1, 1] < ARMED_OUT * run.vdd and data[-1, 3] > 0.9 * run.vdd
    return edges, rearms, armed


def detected(edges, photon):
    return sum(1 for edge in edges if photon <= edge <= photon + LATENCY_NS)


def late_photon(run, name, photons, extra=""):
    """Photons that end in a hazard, then one 10 ns after the last re-arm that must count."""
    _, rearms, _ = pulses(run, f"{name}_pass1", photons, photons[-1] + 80.0, extra)
    if not len(rearms):
        return [f"{name}: the pixel never re-arms"]
    probe = rearms[-1] + 10.0
    edges, _, armed = pulses(run, f"{name}_pass2", photons + [probe], probe + 60.0, extra)
    failures = []
    if detected(edges, probe) != 1:
        failures.append(f"{name}: photon 10 ns after the last re-arm at {probe:.2f} ns gave {detected(edges, probe)} pulses")
    if not armed:
        failures.append(f"{name}: the pixel is not armed at the end")
    return failures


def injected(run, name, photons, stop, inject_stop_ns):
    """Time, SENSE, OUT, INJ, RCHB and the quench gate of a run with injection from 2 ns to inject_stop_ns."""
    probes = "v(sense) v(out) v(inj) v(xpix.xcore.xsense_rchb) v(xpix.xcore.xsense_q)"
    body = f"""{benchlib.photon_source(photons) if photons else "vph photon 0 0"}
.control
save {probes}
tran {STEP} {stop:.1f}n
wrdata {name}.txt {probes}
.endc
"""
    deck = run.deck(name, body, inject=1, inject_stop_ns=inject_stop_ns)
    run.simulate(deck, [f"{name}.txt"])
    data = measure.read_wrdata(run.dir / f"{name}.txt", 10)
    return data[:, 0] * 1e9, data[:, 1], data[:, 3], data[:, 5], data[:, 7], data[:, 9]


def loop_phases(run):
    """Release times at the phases of the second free-run cycle, and the free-run period."""
    t, sense, out, _, recharge_b, quench = injected(run, "free", [], FREE_RUN_NS, 1e6)
    half = run.vdd / 2
    rearms = measure.crossings(t, recharge_b, half, "rising")
    if len(rearms) < 3:
        raise benchlib.BenchError(f"free run: {len(rearms)} re-arms in {FREE_RUN_NS} ns, the loop does not free-run")
    rearm = rearms[0]

    def first_after(edges, start, label):
        later = edges[edges > start]
        if not len(later):
            raise benchlib.BenchError(f"free run: no {label} after {start:.2f} ns")
        return later[0]

    pulled = first_after(measure.crossings(t, sense, 0.7 * run.vdd, "falling"), rearm, "pull-down")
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


def release_case(run, label, target, dead_time):
    """INJ released at target; the pixel must be armed within a bound and count one photon."""
    name = "release_" + label.replace(" ", "_").replace(".", "p").replace("-", "_")
    bound = dead_time + 5.0
    # the fixture's inverter puts the INJ edge about 0.1 ns after the stop time
    stop = target - 0.1
    photon = target + bound + PROBE_GAP_NS
    t, sense, out, inj, _, _ = injected(run, name, [photon], photon + dead_time + 20.0, stop)
    failures = []
    falls = measure.crossings(t, inj, run.vdd / 2, "falling")
    if len(falls) != 1:
        return [f"{label}: INJ falls {len(falls)} times"], float("nan")
    released = falls[0]
    armed = (sense > ARMED_SENSE * run.vdd) & (out < ARMED_OUT * run.vdd)
    before = t < photon
    armed_at = measure.held_from(t[before], armed[before], released) if armed[before][-1] else float("inf")
    if armed_at - released > bound:
        failures.append(f"{label}: not armed within {bound:.1f} ns of the release at {released:.2f} ns")
    edges = measure.crossings(t, out, run.vdd / 2, "rising")
    extra = [edge for edge in edges if edge > released and edge < photon]
    if len(extra) > 1:
        failures.append(f"{label}: {len(extra)} pulses after the release, at most one expected")
    if detected(edges, photon) != 1 or any(edge > photon + LATENCY_NS for edge in edges):
        failures.append(f"{label}: photon at {photon:.2f} ns gave {detected(edges, photon)} pulses")
    if not (sense[-1] > ARMED_SENSE * run.vdd and out[-1] < ARMED_OUT * run.vdd):
        failures.append(f"{label}: the pixel is not armed at the end")
    return failures, armed_at - released


def main():
    run = benchlib.Run()
    single = benchlib.single_photon(run, photon_ns=FIRST_NS)
    rearm = single["rearm"]
    recharge = single["recharge"]
    failures = []

    # a photon in mid hold-off finds the diode clamped
    middle = FIRST_NS + (rearm - FIRST_NS) / 2
    edges, _, armed = pulses(run, "holdoff", [FIRST_NS, middle], rearm + 40.0)
    if len(edges) != 1 or not armed:
        failures.append(f"mid hold-off: {len(edges)} pulses, armed {armed}")

    # photons 2.05 ns either side of re-arm
    edges, _, armed = pulses(run, "before", [FIRST_NS, rearm - 2.05], rearm + 40.0)
    if len(edges) != 1 or not armed:
        failures.append(f"2.05 ns before re-arm: {len(edges)} pulses, armed {armed}")
    after = rearm + 2.05
    edges, _, armed = pulses(run, "after", [FIRST_NS, after], rearm + 60.0)
    if len(edges) != 2 or detected(edges, after) != 1 or not armed:
        failures.append(f"2.05 ns after re-arm: {len(edges)} pulses, armed {armed}")

    # a photon 0.2 ns into the recharge
    failures += late_photon(run, "recharge", [FIRST_NS, recharge + 0.2])

    # a recharge that fails: a bench sink holds the node down through the recharge pulse,
    # so det is still high when the pulse ends and the hold-off must start again
    sink = (f"isink sense 0 pwl(0 0 {recharge - 0.3:.3f}n 0 {recharge - 0.2:.3f}n 3m "
            f"{rearm + 0.5:.3f}n 3m {rearm + 0.6:.3f}n 0)")
    failures += late_photon(run, "stuck", [FIRST_NS], extra=sink)

    # injection released at each phase of the free-running loop
    phases, period = loop_phases(run)
    worst = 0.0
    for label, target in phases.items():
        found, delay = release_case(run, label, target, single["dead_time"])
        failures += found
        if np.isfinite(delay):
            worst = max(worst, delay)

    for line in failures:
        print(f"# {line}")
    print(f"free_run_period_ns = {period:.4f}")
    print(f"release_armed_ns = {worst:.4f}")
    print(f"window_ns = {rearm - single['release']:.4f}")
    print(f"reset_pulse_ns = {rearm - recharge:.4f}")
    print(f"hazard_errors = {len(failures)}")


if __name__ == "__main__":
    try:
        main()
    except (benchlib.BenchError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
