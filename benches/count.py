import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import benchlib, measure

SEED = 1
PHOTON_WIDTH_NS = 0.1
PHOTON_NS = 30.0


def main():
    run = benchlib.Run()
    single = benchlib.single_photon(run, photon_ns=PHOTON_NS)
    dead_time = single["rearm"] - PHOTON_NS

    photons = measure.photon_train(SEED, count=40, spacing=(5.0, 80.0), start=50.0)
    times, counted = measure.schedule(photons, dead_time, guard=2.0)
    stop = times[-1] + dead_time + 20.0

    body = f"""{benchlib.photon_source(times, PHOTON_WIDTH_NS)}
.control
save v(out) {benchlib.ARMED_PROBES}
tran {benchlib.tran_step()} {stop:.1f}n
{chr(10).join(benchlib.armed_lines("train"))}
wrdata train.txt v(out) v(sense)
.endc
"""
    deck = run.deck("train", body)
    benchlib.check_armed(run.simulate(deck, ["train.txt"]), "train", run.vdd)
    data = measure.read_wrdata(run.dir / "train.txt", 4)
    edges = measure.crossings(data[:, 0] * 1e9, data[:, 1], run.vdd / 2, "rising")
    (run.dir / "photons.txt").write_text("".join(f"{time:.4f} {int(flag)}\n" for time, flag in zip(times, counted)))
    errors, mismatches = measure.count_errors(times, counted, edges, latency=(0.0, 3.0))

    for line in mismatches:
        print(f"# {line}")
    print(f"dead_time_ns = {dead_time:.4f}")
    print(f"photons_counted = {sum(counted)}")
    print(f"output_pulses = {len(edges)}")
    print(f"count_errors = {errors}")


if __name__ == "__main__":
    benchlib.run_main(main)
