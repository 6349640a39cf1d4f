import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import benchlib, jitter, measure, model_bench  # noqa: E402
from model import count_rate, deadtime  # noqa: E402

FIRST_NS = 30.0
CHARGE_PHOTON_NS = 60.0
IDLE_START_NS = 10.0
TAIL_NS = 40.0
SETTLED_NS = 20.0
PHOTON_WIDTH_NS = 0.1
PHOTON_EDGE_NS = 0.05
MERGE_NS = 0.001

# an OUT edge belongs to a photon 0.2 to 3 ns ahead of it; a photon whose pulse is
# still high when the recharge starts can avalanche during the recharge, so the
# candidates start that far ahead of the last recharge start
EARLY_NS = 0.2
LATE_NS = 3.0
LEAD_NS = PHOTON_WIDTH_NS + 2 * PHOTON_EDGE_NS

# second photons around the recharge window of a first one
RESTART_POINTS = (("before the recharge", "recharge", -0.1), ("recharge start", "recharge", 0.1),
                  ("early recharge", "recharge", 0.3), ("mid recharge", "middle", 0.0),
                  ("late recharge", "rearm", -0.3), ("just before re-arm", "rearm", -0.1),
                  ("just after re-arm", "rearm", 0.1))
# the restart's delay is taken where the photon's own dead time ends well before it
DEEP_NS = 0.4
RESTART_SPREAD_NS = 0.1
IDLE_TOLERANCE = 0.02

TRAINS = ((10.0, 40, 11), (30.0, 40, 12), (100.0, 100, 13))
PROBES = "v(out) v(xpix.xcore.rchb) i(vdd)"
RECORD_FILE = "count_rate_records.txt"


def photon_points(times_ns, width=PHOTON_WIDTH_NS):
    """PWL points of the photon source, pulses shaped as benchlib.photon_source's.

    Photons closer than one pulse merge into one longer pulse, since the source's
    points must run forward in time.
    """
    times = np.asarray(times_ns, dtype=float)
    if times.ndim != 1 or not np.all(np.isfinite(times)) or np.any(times <= 0):
        raise ValueError("photon times must be finite and positive")
    if np.any(np.diff(times) < 0):
        raise ValueError("photon times are not in time order")
    pulses = []
    for time in times.tolist():
        fall = time + width + 2 * PHOTON_EDGE_NS
        if pulses and time <= pulses[-1][1] + MERGE_NS:
            pulses[-1][1] = fall
        else:
            pulses.append([time, fall])
    points = ["0 0"]
    for rise, fall in pulses:
        points += [f"{rise:.4f}n 0", f"{rise + PHOTON_EDGE_NS:.4f}n 1",
                   f"{fall - PHOTON_EDGE_NS:.4f}n 1", f"{fall:.4f}n 0"]
    return " ".join(points)


def read_record(path, vdd):
    """Time (ns), supply current drawn (uA) and the OUT and recharge edges of a wrdata file of PROBES."""
    data = measure.read_wrdata(path, 6)
    t = data[:, 0] * 1e9
    if not (np.array_equal(data[:, 0], data[:, 2]) and np.array_equal(data[:, 0], data[:, 4])):
        raise ValueError(f"{path}: the probes' time columns differ")
    half = vdd / 2
    return {
        "t": t,
        "current": -data[:, 5] * 1e6,
        "edges": measure.crossings(t, data[:, 1], half, "rising"),
        "recharges": measure.crossings(t, data[:, 3], half, "falling"),
        "rearms": measure.crossings(t, data[:, 3], half, "rising"),
    }


def supply_charge(t, current, idle, start, stop):
    """Charge drawn from VDD above the idle current between start and stop, in pC."""
    return (measure.mean(t, current, start, stop) - idle) * (stop - start) * 1e-3


def assign_edges(photons, edges, recharges, early=EARLY_NS, late=LATE_NS, lead=LEAD_NS):
    """Photons that gave an OUT edge, and the edges that no photon explains.

    Each edge goes to the earliest free photon between late and early ahead of it that
    came after the last recharge start before the edge, less lead. A photon that found
    the avalanche of an earlier one already running gets no edge.
    """
    photons = np.asarray(photons, dtype=float)
    edges = np.asarray(edges, dtype=float)
    recharges = np.asarray(recharges, dtype=float)
    if not early < late:
        raise ValueError(f"bad latency window {early} to {late} ns")
    for name, times in (("photons", photons), ("edges", edges), ("recharge starts", recharges)):
        if times.ndim != 1 or not np.all(np.isfinite(times)) or np.any(np.diff(times) < 0):
            raise ValueError(f"{name} must be finite times in order")
    counted = np.zeros(photons.size, dtype=bool)
    stray = []
    for edge in edges:
        before = recharges[recharges < edge]
        floor = before[-1] - lead if before.size else -math.inf
        candidates = np.flatnonzero((photons >= max(edge - late, floor)) & (photons <= edge - early) & ~counted)
        if candidates.size:
            counted[candidates[0]] = True
        else:
            stray.append(float(edge))
    return counted, stray


def nearest(times, photon):
    times = np.asarray(times, dtype=float)
    if not times.size:
        return math.nan
    return float(times[np.argmin(np.abs(times - photon))])


def disagreements(photons, model, pixel, counted, recharges, rearms):
    """One line for each photon whose OUT pulse the model and the transistors disagree on, with its cause."""
    lines = []
    for index in np.flatnonzero(model.counted != counted):
        photon = float(photons[index])
        model_rearm = nearest(model.rearms, photon)
        model_window = nearest(model.rearms - pixel.window, photon)
        rearm = nearest(rearms, photon)
        window = nearest(np.asarray(recharges) - LEAD_NS, photon)
        if min(model_rearm, rearm) <= photon < max(model_rearm, rearm):
            cause = f"between the model re-arm and the transistor re-arm, {rearm - model_rearm:+.3f} ns apart"
        elif min(model_window, window) <= photon < max(model_window, window):
            cause = f"between the window starts, transistors {window - model_window:+.3f} ns from the model"
        else:
            cause = "no boundary of either lies between them"
        lines.append(f"photon {index} at {photon:.3f} ns: model {model.outcomes[index]} with "
                     f"{int(model.counted[index])} pulse, transistors {int(counted[index])} pulse; "
                     f"re-arm model {model_rearm:.3f}, transistors {rearm:.3f} ns; {cause}")
    return lines


def rearm_error(model_rearms, rearms):
    """Largest distance from a model re-arm to the nearest transistor re-arm."""
    if not len(model_rearms) or not len(rearms):
        raise ValueError("no re-arms to compare")
    return max(abs(nearest(rearms, rearm) - rearm) for rearm in model_rearms)


def fit_restart(photons, new_rearms, recharge, rearm, deep=DEEP_NS, spread=RESTART_SPREAD_NS):
    """Restart delay, old re-arm to new re-arm, from the photons deep in the recharge window.

    Deep photons lie from the recharge start to deep before the old re-arm, where the
    photon's own dead time ends before the restarted one.
    """
    photons = np.asarray(photons, dtype=float)
    new_rearms = np.asarray(new_rearms, dtype=float)
    if photons.shape != new_rearms.shape or not np.all(np.isfinite(new_rearms)):
        raise ValueError("every restart point needs one re-arm")
    inside = (photons >= recharge) & (photons <= rearm - deep)
    if inside.sum() < 2:
        raise ValueError(f"{inside.sum()} restart points deep in the window, at least 2 needed")
    delays = new_rearms[inside] - rearm
    if delays.max() - delays.min() > spread:
        raise ValueError(f"restart delays spread {delays.max() - delays.min():.3f} ns, more than {spread} ns")
    restart = float(delays.mean())
    if not restart > 0:
        raise ValueError(f"restart delay {restart:.3f} ns is not positive")
    return restart


class TrainSession(benchlib.Session):
    """Every transient of this bench in one loaded circuit, the photon source set before each run."""

    def __init__(self, run, name="rate"):
        body = (f"vph photon 0 0\n.save {PROBES} {benchlib.ARMED_PROBES}\n"
                "* ngspice's rusage is printed at the end of the session")
        super().__init__(run, name, run.deck(name, body))

    def transient(self, name, photons, stop):
        """Record of one run, which ends at stop rounded up to 0.1 ns."""
        output = self.run.dir / f"{name}.txt"
        output.unlink(missing_ok=True)
        text = self.command("\n".join([
            f"alter @vph[pwl] = [ {photon_points(photons)} ]",
            f"tran {benchlib.tran_step()} {math.ceil(stop * 10 - 1e-6) / 10:.1f}n",
            *benchlib.armed_lines(name),
            f"wrdata {output.name} {PROBES}",
            "destroy all"]))
        benchlib.check_armed(text, name, self.run.vdd)
        if not output.is_file():
            raise benchlib.BenchError(f"ngspice session wrote no {output.name}, see {self.log.name}")
        return read_record(output, self.run.vdd)


def dead_time_ns(run, single):
    """Photon to re-arm at the untrimmed code, from the single photon of this run."""
    return single["rearm"] - FIRST_NS


def model_dead_time_ns(run, single):
    """Photon to re-arm at the untrimmed code from the dead-time model and this run's free runs."""
    loops = model_bench.free_runs(run, sorted(deadtime.COMPARATOR_CODES, reverse=True))
    blocks = deadtime.from_bit_runs(loops, detection=single["detect"] - single["onset"])
    return deadtime.dead_time(blocks, benchlib.UNTRIMMED_CODE) + single["onset"] - FIRST_NS


def charge_run(session, dead_time):
    """Idle current and the charge of one detection, from one photon on the armed pixel."""
    stop = CHARGE_PHOTON_NS + dead_time + TAIL_NS + SETTLED_NS
    record = session.transient("charge", [CHARGE_PHOTON_NS], stop)
    t, current = record["t"], record["current"]
    if len(record["edges"]) != 1 or len(record["rearms"]) != 1:
        raise benchlib.BenchError(f"charge run: {len(record['edges'])} OUT edges and "
                                  f"{len(record['rearms'])} re-arms, expected one each")
    start = CHARGE_PHOTON_NS - 2.0
    idle = measure.mean(t, current, IDLE_START_NS, start)
    end = record["rearms"][0] + TAIL_NS
    settled = measure.mean(t, current, end, t[-1])
    if abs(settled - idle) > IDLE_TOLERANCE * idle:
        raise benchlib.BenchError(f"charge run: {settled:.3f} uA after the re-arm against {idle:.3f} uA before the photon")
    return idle, supply_charge(t, current, idle, start, end), settled


def restart_run(session, single, dead_time):
    """Re-arm and OUT pulses after a second photon at each restart point."""
    anchors = {"recharge": single["recharge"], "rearm": single["rearm"],
               "middle": (single["recharge"] + single["rearm"]) / 2}
    points = []
    for index, (label, anchor, offset) in enumerate(RESTART_POINTS):
        photon = anchors[anchor] + offset
        record = session.transient(f"restart_{index}", [FIRST_NS, photon], single["rearm"] + dead_time + 20.0)
        edges = record["edges"][record["edges"] > photon]
        rearms = record["rearms"][record["rearms"] > single["rearm"] + 1.0]
        if len(rearms) != 1:
            raise benchlib.BenchError(f"restart point {label}: {len(rearms)} re-arms after the first, expected 1")
        points.append({"label": label, "photon": photon, "pulses": len(edges), "rearm": float(rearms[0]),
                       "edge": float(edges[0]) if len(edges) else math.nan})
    return points


def train_run(session, pixel, idle, charge, rate, count, seed):
    photons = count_rate.poisson_train(rate, count, seed, start=FIRST_NS)
    record = session.transient(f"train_{rate:g}", photons, photons[-1] + pixel.dead_time + 20.0)
    stop = record["t"][-1]
    counted, stray = assign_edges(photons, record["edges"], record["recharges"])
    model = count_rate.events(photons, pixel)
    lines = disagreements(photons, model, pixel, counted, record["recharges"], record["rearms"])
    lines += [f"stray OUT edge at {edge:.3f} ns" for edge in stray]
    duration = stop - IDLE_START_NS
    current = measure.mean(record["t"], record["current"], IDLE_START_NS, stop)
    return {
        "rate": rate, "photons": photons.size, "counted": int(counted.sum()),
        "model_counted": int(model.counted.sum()), "window": int(np.sum(model.outcomes == count_rate.WINDOW)),
        "edges": len(record["edges"]), "lines": lines, "rearm_error": rearm_error(model.rearms, record["rearms"]),
        "current": current,
        "law_current": float(count_rate.supply_current(counted.sum() / duration * 1e3, idle, charge)),
        "model_current": float(count_rate.supply_current(model.counted.sum() / duration * 1e3, idle, charge)),
    }


def main():
    run = benchlib.Run()
    single = benchlib.single_photon(run, photon_ns=FIRST_NS)
    dead_time = dead_time_ns(run, single)
    window = single["rearm"] - single["recharge"]
    holdoff_reset = single["rearm"] - single["detect"]

    session = TrainSession(run)
    try:
        idle, charge, settled = charge_run(session, dead_time)
        points = restart_run(session, single, dead_time)
        restart = fit_restart([point["photon"] for point in points], [point["rearm"] for point in points],
                              single["recharge"], single["rearm"])
        inside = [point for point in points if single["recharge"] <= point["photon"] < single["rearm"]]
        if not inside:
            raise benchlib.BenchError("no restart point lies inside the recharge window")
        if any(point["pulses"] != inside[0]["pulses"] for point in inside) or inside[0]["pulses"] > 1:
            raise benchlib.BenchError("photons in the recharge window give "
                                      f"{sorted({point['pulses'] for point in inside})} OUT pulses, the model takes one rule")
        pixel = count_rate.Pixel(dead_time, window, restart, window_counts=inside[0]["pulses"] == 1)
        trains = [train_run(session, pixel, idle, charge, *train) for train in TRAINS]
    finally:
        session.close()

    # the long records take the model's dead time and the hold-off jitter estimated from .noise
    model_dead_time = model_dead_time_ns(run, single)
    sigma = jitter.holdoff_jitter(run)["jitter"]
    long_pixel = count_rate.Pixel(model_dead_time, window, restart, pixel.window_counts, sigma)
    rows = count_rate.records(long_pixel)
    table = count_rate.record_table(rows, idle, charge)
    (run.dir / RECORD_FILE).write_text(table)

    print("# restart points: photon from the old re-arm, OUT pulses, new re-arm from the old; model outcome and re-arm")
    release = []
    for point in points:
        model = count_rate.events([FIRST_NS, point["photon"]], pixel)
        outcome = model.outcomes[1]
        law = f"{model.rearms[-1] - single['rearm']:.3f} ns" if outcome != count_rate.LOST else "none"
        print(f"# {point['label']}: {point['photon'] - single['rearm']:+.3f} ns, {point['pulses']}, "
              f"{point['rearm'] - single['rearm']:.3f} ns; {outcome}, {law}")
        if single["recharge"] <= point["photon"] <= single["rearm"] - DEEP_NS and point["pulses"]:
            release.append(point["edge"] - single["rearm"])
    law_error = max(abs(point["rearm"] - count_rate.restarted_rearm(pixel, point["photon"], single["rearm"]))
                    for point in inside)
    for train in trains:
        for line in train["lines"]:
            print(f"# train {train['rate']:g} Mcps: {line}")
    for line in table.splitlines():
        print(f"# {line}")

    print(f"dead_time_ns = {dead_time:.4f}")
    print(f"onset_dead_time_ns = {single['dead_time']:.4f}")
    print(f"window_ns = {window:.4f}")
    print(f"restart_ns = {restart:.4f}")
    if release:
        print(f"restart_release_ns = {float(np.mean(release)):.4f}")
    print(f"holdoff_reset_ns = {holdoff_reset:.4f}")
    print(f"restart_law_error_ns = {law_error:.4f}")
    print(f"window_pulses = {inside[0]['pulses']}")
    print(f"idle_current_ua = {idle:.4f}")
    print(f"idle_after_ua = {settled:.4f}")
    print(f"detection_charge_pc = {charge:.5f}")
    print(f"model_dead_time_ns = {model_dead_time:.4f}")
    print(f"jitter_ns = {sigma:.5f}")
    total = 0
    for train in trains:
        tag = f"train_{train['rate']:g}"
        print(f"{tag}_photons = {train['photons']}")
        print(f"{tag}_counted = {train['counted']}")
        print(f"{tag}_model_counted = {train['model_counted']}")
        print(f"{tag}_window = {train['window']}")
        print(f"{tag}_disagreements = {len(train['lines'])}")
        print(f"{tag}_rearm_error_ns = {train['rearm_error']:.4f}")
        print(f"{tag}_current_ua = {train['current']:.4f}")
        print(f"{tag}_law_current_ua = {train['law_current']:.4f}")
        print(f"{tag}_model_current_ua = {train['model_current']:.4f}")
        total += len(train["lines"])
    for row in rows:
        tag = f"record_{row.rate:g}"
        print(f"{tag}_loss_pct = {100 * row.loss:.3f}")
        print(f"{tag}_loss_error_pct = {100 * row.loss_error:.3f}")
        print(f"{tag}_law_loss_pct = {100 * row.law_loss:.3f}")
    print(f"count_disagreements = {total}")


if __name__ == "__main__":
    benchlib.run_main(main, jitter.NoiseError)
