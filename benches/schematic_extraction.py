import csv
import math
import sys
from pathlib import Path

ROW = "untrimmed_dead_time"
CORNERS = ("tt", "ss_cold", "ff_hot")
COLUMNS = {"row", "where", "value", "netlist"}


class ComparisonError(RuntimeError):
    pass


def dead_times(path, netlist):
    """{corner: dead time in ns} of the untrimmed row in a values.csv of signoff sim.

    Every corner must be there, and every figure must come from the named netlist
    ("schematic" or "layout"), so two swapped folders fail.
    """
    path = Path(path)
    if not path.is_file():
        raise ComparisonError(f"{path}: no such file")
    found = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not COLUMNS <= set(reader.fieldnames):
            raise ComparisonError(f"{path}: not a table of signoff figures")
        for record in reader:
            if record["row"] != ROW:
                continue
            corner = record["where"]
            if record["netlist"] != netlist:
                raise ComparisonError(f"{path}: {corner} comes from the {record['netlist']} netlist, not the {netlist}")
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise ComparisonError(f"{path}: {corner} has no number ({record['value']!r})") from None
            if not math.isfinite(value) or value <= 0:
                raise ComparisonError(f"{path}: {corner} gives {value} ns")
            if corner in found:
                raise ComparisonError(f"{path}: {corner} is listed twice")
            found[corner] = value
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise ComparisonError(f"{path}: no {ROW} at {', '.join(missing)}")
    return found


def compare(schematic, extracted):
    """Rows of (corner, schematic ns, extracted ns, extracted over schematic), and the corner furthest from 1."""
    rows = [(corner, schematic[corner], extracted[corner], extracted[corner] / schematic[corner]) for corner in CORNERS]
    worst = max(rows, key=lambda row: abs(row[3] - 1.0))
    return rows, worst[0]


def main(argv):
    if len(argv) != 3:
        print(f"usage: {argv[0]} SCHEMATIC_VALUES_CSV EXTRACTED_VALUES_CSV", file=sys.stderr)
        return 2
    try:
        rows, worst = compare(dead_times(argv[1], "schematic"), dead_times(argv[2], "layout"))
    except (ComparisonError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("| Corner | Schematic (ns) | Extracted (ns) | Extracted / schematic |")
    print("|---|---|---|---|")
    for corner, schematic, extracted, ratio in rows:
        print(f"| {corner} | {schematic:.3f} | {extracted:.3f} | {ratio:.3f} |")
    ratio = next(row[3] for row in rows if row[0] == worst)
    print(f"largest difference: {100 * (ratio - 1):+.1f}% at {worst}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
