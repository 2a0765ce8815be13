# ----------------------------------------------------------------------
# test_measure_function.py  Tests of the gain-table measurement
# ----------------------------------------------------------------------
import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure import data, function  # noqa: E402

CASES = ROOT / "tests" / "cases"
VIN = 0.05


def write(path, rows, header="code vin vout"):
    lines = [header] + [" ".join(f"{value:g}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def table(errors_db, order=range(5)):
    return [(code, VIN, VIN * 10 ** ((6 * code + errors_db[code]) / 20))
            for code in order]


def figures(capsys, *args):
    code = data.run(function.main, [str(arg) for arg in args])
    output = capsys.readouterr()
    assert code == 0, output.err
    return {name: float(value) for name, value in
            (line.split(" = ") for line in output.out.splitlines())}


def failure(capsys, *args):
    code = data.run(function.main, [str(arg) for arg in args])
    output = capsys.readouterr()
    assert code != 0
    assert output.out == ""
    return output.err


# ----------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------

def test_ngspice_echo_table(capsys):
    # gains 1.001 at code 0 and 15.80 at code 4
    result = figures(capsys, "--file", CASES / "measure_function.dat")
    assert result["gain_err_db"] == pytest.approx(
        -20 * math.log10(15.80 / 10 ** (24 / 20)), abs=1e-4)


@pytest.mark.parametrize("errors_db, worst", [
    ((0.3, -0.1, 0, 0.05, 0), 0.3),
    ((0, 0.05, 0, -0.1, 0.3), 0.3),
    ((-0.3, 0.1, 0, 0.05, 0), 0.3),
    ((0, 0.05, 0, 0.1, -0.3), 0.3),
    ((0.02, -0.01, 0.01, 0, 0.01), 0.02),
])
def test_worst_code(capsys, tmp_path, errors_db, worst):
    path = write(tmp_path / "f.dat", table(errors_db))
    assert figures(capsys, "--file", path)["gain_err_db"] == pytest.approx(
        worst, abs=1e-4)


def test_row_order_does_not_matter(capsys, tmp_path):
    path = write(tmp_path / "f.dat", table((0, 0, 0.2, 0, 0), [3, 0, 4, 2, 1]))
    assert figures(capsys, "--file", path,
                   "--prefix", "tt_")["tt_gain_err_db"] == pytest.approx(0.2, abs=1e-4)


def test_top_gain_is_not_sixteen(capsys, tmp_path):
    rows = table((0, 0, 0, 0, 0))
    rows[4] = (4, VIN, 16 * VIN)
    path = write(tmp_path / "f.dat", rows)
    assert figures(capsys, "--file", path)["gain_err_db"] == pytest.approx(
        20 * math.log10(16 / 15.8489), abs=1e-4)


# ----------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------

@pytest.mark.parametrize("order, message", [
    ([0, 1, 2, 4], "code 3 is missing"),
    ([0, 1, 2, 2, 3, 4], "code 2 is repeated"),
])
def test_code_set_fails(capsys, tmp_path, order, message):
    path = write(tmp_path / "f.dat", table((0,) * 5, order))
    assert message in failure(capsys, "--file", path)


@pytest.mark.parametrize("row", [(5, VIN, VIN), (2.5, VIN, VIN), (-1, VIN, VIN)])
def test_unknown_code_fails(capsys, tmp_path, row):
    path = write(tmp_path / "f.dat", table((0,) * 5) + [row])
    assert "unknown code" in failure(capsys, "--file", path)


@pytest.mark.parametrize("row", [(2, VIN, -4 * VIN), (2, 0, VIN)])
def test_non_positive_gain_fails(capsys, tmp_path, row):
    rows = table((0,) * 5)
    rows[2] = row
    assert "not positive" in failure(capsys, "--file", write(tmp_path / "f.dat", rows))


def test_missing_header_fails(capsys, tmp_path):
    path = tmp_path / "f.dat"
    path.write_text("\n".join(" ".join(f"{v:g}" for v in row)
                              for row in table((0,) * 5)) + "\n")
    assert "no header" in failure(capsys, "--file", path)


def test_missing_file_fails(capsys, tmp_path):
    assert "no such file" in failure(capsys, "--file", tmp_path / "absent.dat")


def test_garbled_file_fails(capsys, tmp_path):
    path = tmp_path / "g.dat"
    path.write_text("code vin vout\n0 0.05 0.05\n1 0.05 vout1\n")
    assert "not numeric" in failure(capsys, "--file", path)
