import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
import corner  # noqa: E402
import logic  # noqa: E402
import simulation  # noqa: E402


# CASES AND THEIR SIMULATORS
def launched_build_dirs(monkeypatch, tmp_path, names):
    """The build folder that the bench hands to each case's process."""
    seen = {}

    def fake_run(command, **_):
        seen[command[command.index("--case") + 1]] = Path(command[command.index("--build-dir") + 1])
        return subprocess.CompletedProcess(command, 1)

    monkeypatch.setattr(logic.subprocess, "run", fake_run)
    for name in names:
        assert logic.launch(name, tmp_path)[1] == "crashed"
    return seen


def simulators_run(monkeypatch, tmp_path, names):
    """The simulator that each case's process runs its test in."""
    seen = []
    monkeypatch.setattr(logic, "run_test", lambda simulator, *_: seen.append(simulator))
    monkeypatch.setattr(sys, "path", list(sys.path))  # run_case adds the bench's folders
    for name in names:
        logic.run_case(name, tmp_path / "build", tmp_path / name)
    return dict(zip(names, seen))


def test_every_case_runs_on_the_verilator_build_but_the_reset_test_on_icarus(monkeypatch, tmp_path):
    names = list(logic.CASES)
    assert names.count("reset_outputs") == 1 and len(names) == 29
    folders = launched_build_dirs(monkeypatch, tmp_path, names)
    simulators = simulators_run(monkeypatch, tmp_path, names)
    for name in names:
        expected = "icarus" if name == "reset_outputs" else "verilator"
        assert simulators[name] == expected, name
        assert folders[name] == tmp_path / f"sim_build_{expected}", name


def test_the_corner_run_is_in_verilator(monkeypatch, tmp_path):
    seen = []
    monkeypatch.setattr(corner, "run_test", lambda simulator, *_: seen.append(simulator))
    monkeypatch.setenv("CORNER_RUN", json.dumps({"corner": "typical"}))
    monkeypatch.setattr(sys, "path", list(sys.path))
    corner.simulate(tmp_path, tmp_path)
    assert seen == ["verilator"]


# RUNNER SETTINGS
class FakeRunner:
    def __init__(self):
        self.calls = []

    def test(self, **arguments):
        self.calls.append(arguments)


@pytest.mark.parametrize("simulator", ["verilator", "icarus"])
def test_a_run_uses_its_own_simulator_and_fixed_seeds(monkeypatch, tmp_path, simulator):
    runner = FakeRunner()
    monkeypatch.setattr(simulation, "prepared_runner", lambda chosen, _: runner if chosen == simulator else None)
    simulation.run_test(simulator, tmp_path, tmp_path, "test_prbs", "prbs15_injected_errors", 7, {"A": "1"})
    (call,) = runner.calls
    assert call["seed"] == 7 and call["extra_env"]["A"] == "1"
    assert call["extra_env"]["COCOTB_TRUST_INERTIAL_WRITES"] == "1"
    if simulator == "verilator":
        assert call["plusargs"] == ["+verilator+seed+1", "+verilator+rand+reset+2"]
    else:
        assert call["plusargs"] == []


def test_the_verilator_runner_compiles_nothing_for_a_run(tmp_path):
    pytest.importorskip("cocotb_tools.runner")
    from cocotb_tools.runner import Icarus, Verilator
    runner = simulation.prepared_runner("verilator", tmp_path)
    assert isinstance(runner, Verilator) and not isinstance(runner, Icarus)
    assert not any(tmp_path.iterdir())


def test_the_verilator_build_is_portable_and_names_its_waivers():
    arguments = " ".join(simulation.VERILATOR_ARGS)
    assert "native" not in arguments and "-Wall" in arguments and "-Wno" not in arguments
    # without it a receive lane can leave reset unreset and train on another word latency
    assert "--x-initial-edge" in simulation.VERILATOR_ARGS
    assert simulation.sources("verilator")[0].suffix == ".vlt"
    assert all(source.suffix == ".sv" for source in simulation.sources("icarus"))


def test_the_verilator_build_is_warning_clean():
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not on the path, so the logic can't be built for its cases")
    # the cocotb build makes every signal public, which changes the warnings found
    command = ["verilator", "--lint-only", "--public-flat-rw", "--top-module", simulation.TOPLEVEL,
               "--timescale", "1fs/1fs", *simulation.VERILATOR_ARGS, *map(str, simulation.sources("verilator"))]
    found = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    assert found.returncode == 0 and "%Warning" not in found.stderr, found.stderr[-2000:]
