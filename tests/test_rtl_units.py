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
    "hysteresis_select": (
        "test_hysteresis_select",
        ["offset_range.sv", "hysteresis_select.sv", os.path.join(UNIT, "hysteresis_unit.sv")],
        {"HYSTERESIS_CASES": os.path.join(ROOT, "tests", "cases", "rtl", "hysteresis_runs.csv")},
        "hysteresis_unit",
    ),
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
    test_module, sources, environment, *wrapper = UNITS[toplevel]
    build_dir = os.path.join(BUILD, toplevel)
    if wrapper:
        toplevel = wrapper[0]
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


def hysteresis_cases_module():
    if UNIT not in sys.path:
        sys.path.insert(0, UNIT)
    import test_hysteresis_select
    return test_hysteresis_select


def test_hysteresis_cases_read():
    module = hysteresis_cases_module()
    cases = module.load_cases(UNITS["hysteresis_select"][2]["HYSTERESIS_CASES"])
    assert [case["lane"] for case in cases] == list(range(16))
    assert cases[3]["clean"][0] == set(range(0, 15)) | set(range(18, 31))
    assert cases[0]["clean"][3] == set()
    assert module.centred_choice(cases[0]) == (1, False) and module.widest_choice(cases[0]) == 0
    assert module.centred_choice(cases[4]) == (2, True)


def test_bisection_finds_both_edges_of_a_known_range():
    module = hysteresis_cases_module()
    below, above, found = module.bisection(set(range(9, 24)), 16)
    assert found == (9, 23)
    assert below == [0, 8, 12, 10, 9] and above == [16, 24, 20, 22, 23]
    assert module.bisection({4, 5}, 5) == ([5, 5, 1, 3, 4], [21, 13, 9, 7, 6], (4, 5))
    assert module.bisection(set(range(32)), 31)[2] == (0, 31)
    assert module.bisection({3, 4}, 10)[2] is None


@pytest.mark.parametrize("change", [
    ("0,16,1,12-30,", "0,16,1,30-12,"),    # reversed range
    ("0,16,1,12-30,", "0,16,1,12:30,"),    # garbled range
    ("0,16,1,12-30,", "0,,1,12-30,"),      # missing trimmed code
    ("1,15,1,", "2,15,1,"),                # lanes out of order
])
def test_hysteresis_cases_refuse_a_bad_file(tmp_path, change):
    module = hysteresis_cases_module()
    text = open(UNITS["hysteresis_select"][2]["HYSTERESIS_CASES"]).read()
    assert change[0] in text
    path = tmp_path / "cases.csv"
    path.write_text(text.replace(change[0], change[1], 1))
    with pytest.raises(ValueError):
        module.load_cases(str(path))


def test_hysteresis_cases_missing_file(tmp_path):
    with pytest.raises(OSError):
        hysteresis_cases_module().load_cases(str(tmp_path / "absent.csv"))
