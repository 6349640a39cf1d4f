import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import benchlib, measure


def main():
    run = benchlib.Run()
    dead_times = benchlib.dead_times(run, list(range(32)))
    figures = measure.trim_figures(dead_times, benchlib.UNTRIMMED_CODE)
    for code, value in enumerate(dead_times):
        print(f"dead_time_{code}_ns = {value:.4f}")
    for name in ("step_max_pct", "step_min_pct", "span_pct"):
        print(f"{name} = {figures[name]:.4f}")


if __name__ == "__main__":
    benchlib.run_main(main)
