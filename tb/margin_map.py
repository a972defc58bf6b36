import argparse
import sys
from pathlib import Path

TB = Path(__file__).resolve().parent
ROOT = TB.parent
sys.path.insert(0, str(TB))
from corner import CornerRunError, earlier_run, format_map, summary, train_at_corner  # noqa: E402


def relative(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def draw(results, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np

    grid = np.array(results["scan_map"], dtype=float)
    trim, delay = results["scan_trained"]
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.imshow(grid, origin="lower", aspect="auto", cmap="Greens", vmin=0, vmax=1.4, interpolation="nearest",
                extent=(-0.5, grid.shape[1] - 0.5, -0.5, grid.shape[0] - 0.5))
    axes.plot([delay], [trim], marker="x", color="black", markersize=8, linestyle="none", label="trained codes")
    axes.set_xlabel("delay code")
    axes.set_ylabel("offset (trim) code")
    axes.legend(loc="upper right", fontsize=8)
    axes.set_title(f"Margin scan of lane {results['scan_lane']}, slice_logic on the model\n"
                   f"{relative(results['parameters'])}, {results['corner']}; green: error-free run kept by the scan",
                   fontsize=9)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="The logic's margin scan of one lane on the model.")
    parser.add_argument("--lane", type=int, default=3)
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--parameters", default=str(ROOT / "model" / "parameters.toml"))
    parser.add_argument("--work-dir", default=str(ROOT / "build" / "scan"))
    parser.add_argument("--png", help="draw the map to this file")
    parser.add_argument("--results", help="figures of an earlier corner run with a scan (a --json file of corner.py)")
    arguments = parser.parse_args()

    if arguments.results:
        try:
            results = earlier_run(arguments.results, scan=True)
        except (OSError, ValueError) as error:
            print(f"scan: {arguments.results}: {error}", file=sys.stderr)
            return 1
    else:
        try:
            results = train_at_corner(arguments.parameters, arguments.corner, arguments.work_dir,
                                      scan_lane=arguments.lane)
        except CornerRunError as error:
            print(f"scan: {error}", file=sys.stderr)
            return 1
    print(summary(results))
    print(format_map(results["scan_rows"], results["scan_trained"]))
    if arguments.png:
        draw(results, arguments.png)
        print(f"map drawn to {arguments.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
