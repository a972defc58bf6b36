import argparse
import sys
from pathlib import Path

TB = Path(__file__).resolve().parent
ROOT = TB.parent
sys.path.insert(0, str(TB))
from corner import WORD_CLOCK_MHZ, CornerRunError, earlier_run, summary, train_at_corner  # noqa: E402

SHOWN_STATES = ("calibrate", "clock", "deskew", "slew", "hysteresis", "recentre", "align", "ready")


def relative(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def steps(points, column, end):
    """Times and values of one code as a staircase up to end."""
    times = [point[0] for point in points] + [end]
    values = [point[column] for point in points]
    return times, values + values[-1:]


def draw(results, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np

    trace = results["trace"]
    points = trace["codes"]
    error_bin = trace["error_bin"]
    end = max(len(trace["errors"]) * error_bin, points[-1][0] + 1)
    to_us = 1.0 / WORD_CLOCK_MHZ

    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(7.0, 6.0), dpi=100,
                                gridspec_kw={"height_ratios": [2, 2, 1.2, 1.6]})
    for column, name, axis in ((1, "trim", axes[0]), (2, "delay", axes[1])):
        times, values = steps(points, column, end)
        axis.step(np.array(times) * to_us, values, where="post", color="tab:blue", linewidth=1)
        axis.set_ylabel(f"{name} code")
    for column, name, colour in ((4, "hysteresis", "tab:orange"), (3, "half", "tab:green")):
        times, values = steps(points, column, end)
        axes[2].step(np.array(times) * to_us, values, where="post", color=colour, linewidth=1, label=name)
    axes[2].set_ylabel("code")
    axes[2].set_yticks(range(4))
    axes[2].legend(loc="upper left", fontsize=7, ncol=2)
    errors = np.array(trace["errors"])
    axes[3].bar(np.arange(len(errors)) * error_bin * to_us, errors, width=error_bin * to_us, align="edge",
                color="tab:red")
    axes[3].set_ylabel(f"word errors\nper {error_bin} words")
    axes[3].set_xlabel("time from the start of calibration (µs, 750 MHz word clock)")

    for cycle, state in results["states"]:
        if state in SHOWN_STATES and cycle >= 0:
            for axis in axes:
                axis.axvline(cycle * to_us, color="grey", linewidth=0.5, linestyle=":")
            axes[0].text(cycle * to_us, 1.02, state, transform=axes[0].get_xaxis_transform(), rotation=45,
                         fontsize=6, ha="left", va="bottom")
    figure.suptitle(f"Training of lane {trace['lane']} by slice_logic on the model at {results['corner']} "
                    f"({relative(results['parameters'])})", fontsize=9)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="One lane's codes and errors as the logic trains it on the model.")
    parser.add_argument("--lane", type=int, default=0)
    parser.add_argument("--corner", default="slow")
    parser.add_argument("--parameters", default=str(ROOT / "model" / "parameters.toml"))
    parser.add_argument("--work-dir", default=str(ROOT / "build" / "trace"))
    parser.add_argument("--png", help="draw the trace to this file")
    parser.add_argument("--results", help="figures of an earlier corner run with a trace (a --json file of corner.py)")
    arguments = parser.parse_args()

    try:
        if arguments.results:
            results = earlier_run(arguments.results, trace=True)
        else:
            results = train_at_corner(arguments.parameters, arguments.corner, arguments.work_dir,
                                      trace_lane=arguments.lane)
    except (CornerRunError, OSError, ValueError) as error:
        print(f"trace: {error}", file=sys.stderr)
        return 1
    print(summary(results))
    if arguments.png:
        draw(results, arguments.png)
        print(f"trace drawn to {arguments.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
