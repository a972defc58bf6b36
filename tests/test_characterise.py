import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import characterise  # noqa: E402
from characterise import CharacteriseError  # noqa: E402


# RECORDED CLOCK PATH TABLES
def clock_path_file(tmp_path, comment=True, rows=128, bad_row=None):
    lines = ["# clock path of a test"] if comment else []
    lines.append("code,half,delay_ps")
    table = [f"{code},{half},{100 + 2 * code + 40 * half}" for half in (0, 1) for code in range(64)][:rows]
    if bad_row is not None:
        table[bad_row] = "7,0,fast"
    path = tmp_path / "clock_path.csv"
    path.write_text("\n".join(lines + table) + "\n")
    return path


def test_clock_path_table_reads_both_halves(tmp_path):
    table, run = characterise.clock_path_table(clock_path_file(tmp_path))
    assert table.shape == (2, 64) and run == "clock path of a test"
    assert table[0, 0] == 100 and table[0, 63] == 226 and table[1, 10] == 160


@pytest.mark.parametrize("change, message", [({"comment": False}, "'#' line"), ({"rows": 127}, "128 rows"),
                                             ({"bad_row": 7}, "bad row")])
def test_clock_path_table_rejects_bad_files(tmp_path, change, message):
    with pytest.raises(CharacteriseError, match=message):
        characterise.clock_path_table(clock_path_file(tmp_path, **change))
    with pytest.raises(CharacteriseError, match="missing"):
        characterise.clock_path_table(tmp_path / "absent.csv")


def test_recorded_error_is_the_largest_difference_of_either_sign():
    recorded = np.zeros((2, 64))
    fitted = np.zeros((2, 64))
    fitted[1, 40] = -1.2
    fitted[0, 3] = 0.7
    assert characterise.recorded_error(fitted.tolist(), recorded) == pytest.approx(1.2)
    assert characterise.recorded_error((-fitted).tolist(), recorded) == pytest.approx(1.2)
    with pytest.raises(CharacteriseError, match="shape"):
        characterise.recorded_error(fitted[:, :63].tolist(), recorded)
