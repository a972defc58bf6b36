import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from clock_path import measure_delays  # noqa: E402
from spice import BenchError, run_bench  # noqa: E402

CODES = 64
# Steps are 1 to 4 ps, so the edges are resolved at a 1 ps step limit rather than the lane's 2 ps.
MAX_STEP = 1e-12


def delay_figures(delays):
    """Smallest and largest step and the range, in ps, of a delay line measured at every code."""
    missing = [code for code in range(CODES) if code not in delays]
    if missing:
        raise BenchError(f"the delay line has no delay at codes {missing[:8]}")
    values = np.array([delays[code] for code in range(CODES)])
    steps = np.diff(values)
    return {"min_step_ps": steps.min() * 1e12, "max_step_ps": steps.max() * 1e12,
            "range_ps": (values[-1] - values[0]) * 1e12, "delay_code0_ps": values[0] * 1e12,
            "worst_step_code": int(np.argmax(steps)) + 1}


def run_delay(corner):
    return delay_figures(measure_delays(corner, list(range(CODES)), "delay", max_step=MAX_STEP, minutes=40))


if __name__ == "__main__":
    sys.exit(run_bench("delay", run_delay))
