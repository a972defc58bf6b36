import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "pawpulselane.toml"
LIMITS = ROOT / "signoff" / "pawpulselane.limits.toml"
CASES = ROOT / "tests" / "cases" / "faults"
MODEL_ROWS = {"margin_voltage", "margin_timing"}


def faults():
    return tomllib.loads(CONFIG.read_text())["fault"]


def spec_rows():
    rows = tomllib.loads(LIMITS.read_text()).get("spec", []) + tomllib.loads(CONFIG.read_text()).get("spec", [])
    return {row["name"] for row in rows}


def patched_files(text):
    """Files a patch changes, from its '+++ b/' lines; ValueError when it has none."""
    found = re.findall(r"^\+\+\+ b/(\S+)", text, flags=re.MULTILINE)
    if not found:
        raise ValueError("no '+++ b/' line, so the patch names no file")
    return found


def applies(patch, root=ROOT):
    """True when the patch applies to root with patch -p1, changing nothing."""
    tool = shutil.which("patch")
    if tool is None:
        raise RuntimeError("patch is not installed, so no fault can be checked")
    run = subprocess.run([tool, "-p1", "--dry-run", "--batch", "-d", str(root), "-i", str(patch)],
                         capture_output=True, text=True)
    return run.returncode == 0


# PATCH READING
def test_patched_files_of_a_fault():
    text = (ROOT / "tests" / "faults" / "coupler_dropped_zero.patch").read_text()
    assert patched_files(text) == ["cells/tx_coupler.sp"]


def test_patched_files_of_garbled_patch():
    with pytest.raises(ValueError):
        patched_files("Deliberate test bug with its diff cut off\n--- a/cells/rx_preamp.sp\n")


def test_stale_patch_does_not_apply():
    assert not applies(CASES / "stale_context.patch")


def test_missing_patch_does_not_apply():
    assert not applies(CASES / "missing.patch")


# FAULTS OF THE CONFIGURATION
@pytest.mark.parametrize("fault", faults(), ids=lambda fault: fault["name"])
def test_fault_patch_says_it_is_a_test_bug(fault):
    first = (ROOT / fault["patch"]).read_text().split("\n", 1)[0]
    assert "deliberate test bug" in first.lower()


@pytest.mark.parametrize("fault", faults(), ids=lambda fault: fault["name"])
def test_fault_patch_applies(fault):
    assert applies(ROOT / fault["patch"])


@pytest.mark.parametrize("fault", faults(), ids=lambda fault: fault["name"])
def test_fault_names_a_row_or_a_test(fault):
    if "fails" in fault:
        check, _, row = fault["fails"].partition(":")
        assert check == "spec" and row in spec_rows()
    else:
        assert fault["command"] and fault["says"]


def test_every_patch_is_a_fault():
    listed = {Path(fault["patch"]).name for fault in faults()}
    assert {path.name for path in (ROOT / "tests" / "faults").glob("*.patch")} == listed


def test_two_circuit_faults_one_on_a_model_row():
    circuit = [fault for fault in faults()
               if all(name.startswith("cells/") for name in patched_files((ROOT / fault["patch"]).read_text()))]
    assert len(circuit) >= 2
    assert any(fault.get("fails", "").partition(":")[2] in MODEL_ROWS for fault in circuit)
