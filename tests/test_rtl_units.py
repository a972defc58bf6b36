import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl")
UNIT = os.path.join(ROOT, "tb", "unit")
BENCHES = os.path.join(ROOT, "benches")
BUILD = os.path.join(ROOT, "build", "rtl_units")

UNITS = {
    "prbs_generator": ("test_prbs_generator", ["prbs_step.sv", "prbs_generator.sv"], {}),
    "prbs_checker": ("test_prbs_checker", ["prbs_step.sv", "prbs_checker.sv"], {}),
    "tx_gearbox": ("test_tx_gearbox", ["tx_gearbox.sv"], {}),
    "rx_gearbox": ("test_rx_gearbox", ["synchronizer.sv", "rx_gearbox.sv"], {}),
    "deskew": ("test_deskew", ["deskew.sv"], {}),
    "registers": ("test_registers", ["registers.sv"], {}),
    "offset_calibration": (
        "test_offset_calibration",
        ["synchronizer.sv", "offset_calibration.sv"],
        {"CALIBRATION_CASES": os.path.join(ROOT, "tests", "cases", "rtl", "calibration_flips.csv")},
    ),
}


def run_unit(toplevel):
    runner_module = pytest.importorskip("cocotb_tools.runner")
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on the path, so the RTL unit tests cannot run")
    test_module, sources, environment = UNITS[toplevel]
    build_dir = os.path.join(BUILD, toplevel)
    runner = runner_module.get_runner("icarus")
    runner.build(
        sources=[os.path.join(RTL, name) for name in sources],
        hdl_toplevel=toplevel,
        build_args=["-g2012"],
        build_dir=build_dir,
        timescale=("1fs", "1fs"),
        always=True,
    )
    # the runner hands this process's sys.path to the simulator as PYTHONPATH
    for folder in (UNIT, BENCHES):
        if folder not in sys.path:
            sys.path.insert(0, folder)
    results = runner.test(
        test_module=test_module,
        hdl_toplevel=toplevel,
        build_dir=build_dir,
        test_dir=build_dir,
        seed=1,
        extra_env=environment,
    )
    tests, failures = runner_module.get_results(results)
    assert tests > 0, f"{toplevel}: no cocotb test ran"
    assert failures == 0, f"{toplevel}: {failures} of {tests} cocotb tests failed (see {build_dir})"


@pytest.mark.parametrize("toplevel", sorted(UNITS))
def test_rtl_unit(toplevel):
    run_unit(toplevel)
