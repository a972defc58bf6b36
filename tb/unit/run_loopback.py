import glob
import os
import sys

from cocotb_tools.runner import get_results, get_runner

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))


def main(testcases):
    sys.path[:0] = [os.path.join(ROOT, "tb", "unit"), os.path.join(ROOT, "benches")]
    build_dir = os.path.join(ROOT, "build", "rtl_units", "slice_loopback")
    runner = get_runner("icarus")
    runner.build(
        sources=sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv"))) + [os.path.join(ROOT, "tb", "unit", "slice_loopback.sv")],
        hdl_toplevel="slice_loopback",
        build_args=["-g2012"],
        build_dir=build_dir,
        timescale=("1fs", "1fs"),
        always=True,
    )
    results = runner.test(
        test_module="test_slice_loopback",
        hdl_toplevel="slice_loopback",
        build_dir=build_dir,
        test_dir=build_dir,
        seed=1,
        testcase=testcases or None,
    )
    tests, failures = get_results(results)
    print(f"slice loopback: {tests - failures} of {tests} tests passed")
    return 1 if failures or not tests else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
