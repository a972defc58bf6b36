import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
HEADER = "code,half,delay_ps"
CODES = 64
CORNERS = ("typical", "slow", "fast")


class TableError(Exception):
    pass


def read_table(text):
    """Notes, corner and {(code, half): delay_ps} of a clock path table; anything missing or garbled fails."""
    lines = text.split("\n")
    notes = [line for line in lines if line.startswith("#")]
    if lines[:len(notes)] != notes:
        raise TableError("notes must come before the table")
    body = [line for line in lines[len(notes):] if line.strip()]
    if not body or body[0].strip() != HEADER:
        raise TableError(f"the table must start with the header {HEADER}")
    corners = [match.group(1) for note in notes for match in [re.match(r"#\s*Corner:\s*(\S+)", note)] if match]
    if len(corners) != 1 or corners[0] not in CORNERS:
        raise TableError(f"the notes must name one corner of {', '.join(CORNERS)}")
    for needed in ("Date:", "schematic", "signoff sim"):
        if not any(needed in note for note in notes):
            raise TableError(f"the notes say nothing of '{needed}'")
    delays = {}
    for line in body[1:]:
        fields = line.split(",")
        try:
            code, half, delay = int(fields[0]), int(fields[1]), float(fields[2])
        except (ValueError, IndexError):
            raise TableError(f"garbled row: {line!r}")
        if len(fields) != 3 or not 0 <= code < CODES or half not in (0, 1) or not math.isfinite(delay) or delay <= 0:
            raise TableError(f"bad row: {line!r}")
        if (code, half) in delays:
            raise TableError(f"row repeated: {line!r}")
        delays[code, half] = delay
    missing = [key for key in ((code, half) for half in (0, 1) for code in range(CODES)) if key not in delays]
    if missing:
        raise TableError(f"{len(missing)} of {2 * CODES} rows missing, first (code, half) = {missing[0]}")
    return notes, corners[0], delays


def recorded_text(source_text):
    notes, _, delays = read_table(source_text)
    rows = [f"{code},{half},{delays[code, half]:.3f}" for half in (0, 1) for code in range(CODES)]
    return "\n".join([*notes, "# Copied from the delay bench's run folder by benches/record_clock_path.py", HEADER, *rows]) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Copy a delay bench run's clock path table into runs/")
    parser.add_argument("table", type=Path, help="clock_path.csv in the delay bench's run folder")
    parser.add_argument("--out", type=Path, default=ROOT / "runs")
    args = parser.parse_args()
    try:
        text = recorded_text(args.table.read_text())
        _, corner, _ = read_table(text)
    except (OSError, TableError) as error:
        print(f"record_clock_path: {args.table}: {error}", file=sys.stderr)
        return 1
    args.out.mkdir(parents=True, exist_ok=True)
    target = args.out / f"clock_path_{corner}.csv"
    target.write_text(text)
    print(target)
    return 0


if __name__ == "__main__":
    sys.exit(main())
