import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import benchlib, measure

FIRST_NS = 100.0
LATENCY_NS = 3.0


def pulses(run, name, photons, stop, extra=""):
    """OUT rising edges and recharge ends for a photon list, in ns."""
    body = f"""{benchlib.photon_source(photons)}
{extra}
.control
save v(out) v(xpix.xcore.xsense.rchb)
tran 50p {stop:.1f}n
wrdata {name}.txt v(out) v(xpix.xcore.xsense.rchb)
.endc
"""
    deck = run.deck(name, body)
    run.simulate(deck, [f"{name}.txt"])
    data = measure.read_wrdata(run.dir / f"{name}.txt", 4)
    t = data[:, 0] * 1e9
    edges = measure.crossings(t, data[:, 1], run.vdd / 2, "rising")
    rearms = measure.crossings(t, data[:, 3], run.vdd / 2, "rising")
    armed = data[-1, 1] < 0.1 * run.vdd and data[-1, 3] > 0.9 * run.vdd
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


def main():
    run = benchlib.Run()
    single = benchlib.single_photon(run)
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

    for line in failures:
        print(f"# {line}")
    print(f"window_ns = {rearm - single['release']:.4f}")
    print(f"reset_pulse_ns = {rearm - recharge:.4f}")
    print(f"hazard_errors = {len(failures)}")


if __name__ == "__main__":
    try:
        main()
    except (benchlib.BenchError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
