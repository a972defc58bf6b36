import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from spice import CPU_ALLOTMENT_S, BenchError, cpu_lines  # noqa: E402


def figures(lines):
    return {key.strip(): float(value) for key, value in (line.split("=") for line in lines)}


def test_every_signoff_bench_has_an_allotment():
    config = (ROOT / "signoff" / "pawpulselane.toml").read_text()
    benches = [line.split('"')[1] for line in config.splitlines() if line.startswith("name = ")]
    commands = [line for line in config.splitlines() if line.startswith("command = ")]
    assert len(commands) >= 6
    for bench in ("model", "lane", "pulse", "offset", "delay", "logic"):
        assert bench in benches
        assert CPU_ALLOTMENT_S[bench] > 0


def test_a_child_that_burns_cpu_is_counted():
    before = figures(cpu_lines("offset"))["cpu_total_s"]
    subprocess.run([sys.executable, "-c", "import time\nend = time.process_time() + 0.6\n"
                    "while time.process_time() < end: pass"], check=True)
    after = figures(cpu_lines("offset"))
    assert 0.5 < after["cpu_total_s"] - before < 1.5
    assert after["cpu_allotment_s"] == CPU_ALLOTMENT_S["offset"]


def test_a_bench_with_no_allotment_fails():
    with pytest.raises(BenchError):
        cpu_lines("nobench")
