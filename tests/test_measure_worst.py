# ----------------------------------------------------------------------
# test_measure_worst.py  Tests of the worst-magnitude pick
# ----------------------------------------------------------------------
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure import data, worst  # noqa: E402


def write(path, text):
    path.write_text(text)
    return str(path)


def figures(capsys, *args):
    code = data.run(worst.main, [str(arg) for arg in args])
    output = capsys.readouterr()
    assert code == 0, output.err
    return {name: float(value) for name, value in
            (line.split(" = ") for line in output.out.splitlines())}


def failure(capsys, *args):
    code = data.run(worst.main, [str(arg) for arg in args])
    output = capsys.readouterr()
    assert code != 0
    assert output.out == ""
    return output.err


# ----------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------

SWEEP = """ v-sweep rtap rforce
 3.0e-01 1.25 0.50
 6.0e-01 4.44 0.47
 9.0e-01 2.10 2.41
"""


def test_each_figure_takes_its_own_column(capsys, tmp_path):
    path = write(tmp_path / "ron.dat", SWEEP)
    result = figures(capsys, "--file", path, "--figure", "ron_tap_kohm=rtap",
                     "--figure", "ron_force_kohm=rforce")
    assert result == {"ron_tap_kohm": 4.44, "ron_force_kohm": 2.41}


@pytest.mark.parametrize("rows", [["1e-3 -4e-3", "2e-3 3e-3"],
                                  ["2e-3 3e-3", "1e-3 -4e-3"]])
def test_largest_magnitude_in_either_order(capsys, tmp_path, rows):
    # the worst is negative and larger than the largest positive value
    path = write(tmp_path / "cm.dat", "v-sweep cm\n" + "\n".join(rows) + "\n")
    result = figures(capsys, "--file", path, "--figure", "cm_err_mv=cm",
                     "--scale", "1000")
    assert result["cm_err_mv"] == pytest.approx(4.0)


@pytest.mark.parametrize("header, row", [("ep0 en0 ep6", "0.001 -0.0029 0.002"),
                                         ("ep6 en0 ep0", "0.002 -0.0029 0.001")])
def test_worst_over_several_columns_of_one_row(capsys, tmp_path, header, row):
    path = write(tmp_path / "ladder.dat", f"{header}\n{row}\n")
    result = figures(capsys, "--file", path, "--figure",
                     "ratio_err_db=ep0,en0,ep6")
    assert result["ratio_err_db"] == pytest.approx(0.0029)


def test_unpicked_column_is_ignored(capsys, tmp_path):
    path = write(tmp_path / "ladder.dat", "ep0 en0\n0.001 -7\n")
    result = figures(capsys, "--file", path, "--figure", "ratio_err_db=ep0")
    assert result["ratio_err_db"] == pytest.approx(0.001)


# ----------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------

def test_missing_file_fails(capsys, tmp_path):
    assert "no such file" in failure(capsys, "--file", tmp_path / "absent.dat",
                                     "--figure", "a=b")


@pytest.mark.parametrize("text, message", [
    ("", "empty file"),
    ("v-sweep cm\n", "no data rows"),
    ("v-sweep cm\n0.3 1e-3\n0.4 abc\n", "not numeric"),
    ("v-sweep cm\n0.3 1e-3\n0.4\n", "columns"),
    ("v-sweep cm\n0.3 nan\n", "NaN"),
])
def test_bad_file_fails(capsys, tmp_path, text, message):
    path = write(tmp_path / "bad.dat", text)
    assert message in failure(capsys, "--file", path, "--figure", "a=cm")


def test_unknown_column_fails(capsys, tmp_path):
    path = write(tmp_path / "ron.dat", SWEEP)
    assert "no column rpad" in failure(capsys, "--file", path, "--figure",
                                       "ron_pad_kohm=rpad")


def test_bad_figure_argument_fails(capsys, tmp_path):
    path = write(tmp_path / "ron.dat", SWEEP)
    with pytest.raises(SystemExit):
        worst.main(["--file", path, "--figure", "ron_tap_kohm"])
