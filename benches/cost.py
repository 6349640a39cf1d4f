import re
import sys
from pathlib import Path

FIELDS = {
    "seconds": r"^Total analysis time \(seconds\) = (\S+)",
    "timepoints": r"^Transient timepoints = (\S+)",
    "iterations": r"^Total iterations = (\S+)",
}


class CostError(RuntimeError):
    pass


def log_cost(text, name):
    """Analysis seconds, transient time points and iterations of every analysis in one ngspice log."""
    found = {key: re.findall(pattern, text, re.MULTILINE) for key, pattern in FIELDS.items()}
    counts = {len(values) for values in found.values()}
    if counts == {0}:
        raise CostError(f"{name}: no rusage lines")
    if len(counts) != 1:
        raise CostError(f"{name}: rusage lines do not pair up")
    try:
        return {"seconds": sum(float(value) for value in found["seconds"]),
                "timepoints": sum(int(value) for value in found["timepoints"]),
                "iterations": sum(int(value) for value in found["iterations"])}
    except ValueError as error:
        raise CostError(f"{name}: {error}") from None


def _measured(log):
    deck = log.with_suffix(".sp")
    return deck.is_file() and "rusage" in deck.read_text(errors="replace")


def bench_costs(spec):
    """{bench: runs, ngspice logs, analysis seconds, time points and iterations} under a signoff spec folder."""
    spec = Path(spec)
    if not spec.is_dir():
        raise CostError(f"{spec}: no such folder")
    costs = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [path for path in bench.iterdir() if path.is_dir()]
        logs = [log for run in runs for log in sorted(run.glob("*.log")) if _measured(log)]
        total = {"runs": len(runs), "logs": len(logs), "seconds": 0.0, "timepoints": 0, "iterations": 0}
        for log in logs:
            for key, value in log_cost(log.read_text(errors="replace"), log).items():
                total[key] += value
        costs[bench.name] = total
    if not costs:
        raise CostError(f"{spec}: no bench folders")
    return costs


def main(argv):
    if len(argv) != 2:
        print(f"usage: {argv[0]} SPEC_FOLDER", file=sys.stderr)
        return 2
    try:
        costs = bench_costs(argv[1])
    except (CostError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("| Bench | Runs | ngspice runs | Analysis CPU (min) | Time points | Iterations |")
    print("|---|---|---|---|---|---|")
    for bench, cost in costs.items():
        print(f"| {bench} | {cost['runs']} | {cost['logs']} | {cost['seconds'] / 60:.1f} | {cost['timepoints']} | {cost['iterations']} |")
    total = sum(cost["seconds"] for cost in costs.values()) / 60
    print(f"| all | | {sum(cost['logs'] for cost in costs.values())} | {total:.1f} | "
          f"{sum(cost['timepoints'] for cost in costs.values())} | {sum(cost['iterations'] for cost in costs.values())} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
