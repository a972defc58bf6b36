import sys
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from clock_path import measure_delays  # noqa: E402
from spice import BenchError, run_bench  # noqa: E402

CODES = 64
TABLE = "clock_path.csv"
TABLE_HEADER = "code,half,delay_ps"


def every_code(delays, table):
    missing = [code for code in range(CODES) if code not in delays]
    if missing:
        raise BenchError(f"the delay line has no delay with half {table} at codes {missing[:8]}")
    return np.array([delays[code] for code in range(CODES)])


def delay_figures(off, on):
    """Steps and range of the delay line over every code with half low, steps with half high, and half's own
    delay (half high less half low) at its smallest and largest over the codes, in ps."""
    values = every_code(off, "low")
    values_half = every_code(on, "high")
    steps = np.diff(values)
    steps_half = np.diff(values_half)
    half = values_half - values
    return {"min_step_ps": steps.min() * 1e12, "max_step_ps": steps.max() * 1e12,
            "range_ps": (values[-1] - values[0]) * 1e12, "delay_code0_ps": values[0] * 1e12,
            "worst_step_code": int(np.argmax(steps)) + 1,
            "min_step_half_ps": steps_half.min() * 1e12, "max_step_half_ps": steps_half.max() * 1e12,
            "half_ps": half.min() * 1e12, "half_max_ps": half.max() * 1e12}


def table_text(corner_name, off, on, date):
    """The clock path table as the bit-level model reads it: notes, then code, half and delay in ps."""
    every_code(off, "low")
    every_code(on, "high")
    lines = ["# Clock path delay from the spine input through tap 15 and rx_delay_line to the SAFF clock pin,"
             " ck and ckb averaged",
             "# From the schematic (transistors), made by"
             f" signoff sim signoff/pawpulselane.toml delay --corner {corner_name}",
             f"# Corner: {corner_name}",
             f"# Date: {date}",
             TABLE_HEADER]
    for half, delays in ((0, off), (1, on)):
        lines += [f"{code},{half},{delays[code] * 1e12:.3f}" for code in range(CODES)]
    return "\n".join(lines) + "\n"


def run_delay(corner):
    # the two tables run as two ngspice processes side by side
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(measure_delays, corner, list(range(CODES)), name, half=half,
                            minutes=40)
                for name, half in (("delay", False), ("delay_half", True))]
        off, on = [run.result() for run in runs]
    figures = delay_figures(off, on)
    date = datetime.now(timezone.utc).strftime("%Y-%m-%d")
    (corner["folder"] / TABLE).write_text(table_text(corner["name"], off, on, date))
    return figures


if __name__ == "__main__":
    sys.exit(run_bench("delay", run_delay))
