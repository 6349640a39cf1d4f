import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import benchlib


def main():
    run = benchlib.Run()
    code = benchlib.UNTRIMMED_CODE
    loop = benchlib.LoopSession(run)
    try:
        free = loop.free_run(code, 125.0)
    finally:
        loop.close()
    single = benchlib.single_photon(run, code=code, name="single")
    print(f"free_run_ns = {free['period']:.4f}")
    print(f"dead_time_ns = {single['dead_time']:.4f}")
    print(f"free_run_offset_ns = {free['period'] - single['dead_time']:.4f}")


if __name__ == "__main__":
    benchlib.run_main(main)
