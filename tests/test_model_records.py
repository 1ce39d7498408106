import csv
import re
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import model_records  # noqa: E402

CASES = Path(__file__).parent / "cases" / "model_records"
SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "model_records.py"


def run(kind, record, table):
    done = subprocess.run([sys.executable, SCRIPT, kind, record, table], capture_output=True, text=True)
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    return done.returncode, figures, done.stderr


def transitions(offsets=None):
    """Ideal transitions T[k] = 0.5 k nA, with offsets in LSB at some codes."""
    offsets = offsets or {}
    return [0.5 * (k + offsets.get(k, 0.0)) for k in range(256)]


def write_transitions(path, values, seen=None):
    seen = seen or [1] * len(values)
    path.write_text("# code transition_na seen\n" + "".join(f"{k} {v:.9f} {s}\n" for k, (v, s) in enumerate(zip(values, seen))))
    return path


# linearity: known answers

def test_ideal_transfer_has_no_dnl_or_inl():
    dnl, inl = model_records.linearity(transitions())
    assert max(abs(value) for value in dnl.values()) == pytest.approx(0.0, abs=1e-12)
    assert max(abs(value) for value in inl.values()) == pytest.approx(0.0, abs=1e-12)
    assert sorted(dnl) == list(range(1, 255)) and sorted(inl) == list(range(1, 256))


def test_one_code_wider_by_half():
    # transition 101 moved up by 0.5 LSB: code 100 is 1.5 LSB wide and code 101 0.5 LSB
    dnl, inl = model_records.linearity(transitions({101: 0.5}))
    assert dnl[100] == pytest.approx(0.5)
    assert dnl[101] == pytest.approx(-0.5)
    assert dnl[99] == pytest.approx(0.0, abs=1e-12)
    assert inl[101] == pytest.approx(0.5)
    assert inl[100] == pytest.approx(0.0, abs=1e-12)


def test_one_code_wider_changes_the_end_point_lsb():
    # every transition above 100 moved up by 0.5 LSB: the end-point LSB is 254.5 / 254 of the step
    dnl, inl = model_records.linearity(transitions({k: 0.5 for k in range(101, 256)}))
    assert dnl[100] == pytest.approx(126.5 / 254.5)
    assert dnl[10] == pytest.approx(-0.5 / 254.5)
    assert inl[100] == pytest.approx(-99 * 0.5 / 254.5)
    assert inl[101] == pytest.approx(77 / 254.5)
    assert inl[255] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("low, high, code, value", [
    ({11: 0.4, 12: 0.2}, {201: -0.3, 202: -0.15}, 10, 0.4),
    ({11: 0.3, 12: 0.15}, {201: -0.4, 202: -0.2}, 200, -0.4),
])
def test_worst_dnl_low_or_high(low, high, code, value):
    dnl, inl = model_records.linearity(transitions({**low, **high}))
    assert model_records.worst(dnl) == (code, pytest.approx(value))
    assert model_records.worst(inl) == (code + 1, pytest.approx(value))


@pytest.mark.parametrize("values, expected", [
    ({3: 0.5, 7: -0.9}, (7, -0.9)),
    ({3: -0.9, 7: 0.5}, (3, -0.9)),
])
def test_worst_either_order(values, expected):
    assert model_records.worst(values) == (expected[0], pytest.approx(expected[1]))


def test_linearity_report(tmp_path):
    seen = [1] * 256
    seen[37] = 0
    record = write_transitions(tmp_path / "transitions.txt", transitions({101: 0.5, 38: -0.25}), seen)
    code, figures, _ = run("linearity", record, tmp_path / "linearity.csv")
    assert code == 0
    assert float(figures["lsb_na"]) == pytest.approx(0.5)
    assert float(figures["worst_dnl_lsb"]) == pytest.approx(0.5)
    assert int(figures["worst_dnl_code"]) == 100
    assert float(figures["worst_inl_lsb"]) == pytest.approx(0.5)
    assert int(figures["worst_inl_code"]) == 101
    assert int(figures["missing_codes"]) == 1
    assert int(figures["transitions_below_dark"]) == 0
    rows = list(csv.DictReader(open(tmp_path / "linearity.csv")))
    assert len(rows) == 256 and rows[0]["dnl_lsb"] == "" and rows[255]["dnl_lsb"] == ""
    assert float(rows[37]["dnl_lsb"]) == pytest.approx(-0.25) and rows[37]["seen"] == "0"


def test_transitions_below_dark_are_counted(tmp_path):
    values = [value - 2.0 for value in transitions()]
    code, figures, _ = run("linearity", write_transitions(tmp_path / "t.txt", values), tmp_path / "l.csv")
    assert code == 0 and int(figures["transitions_below_dark"]) == 3


# linearity: inputs that must fail

def test_missing_transition_fails(tmp_path):
    record = write_transitions(tmp_path / "t.txt", transitions()[:200])
    code, figures, error = run("linearity", record, tmp_path / "l.csv")
    assert code != 0 and not figures and "code 200" in error


def test_duplicate_transition_fails(tmp_path):
    record = write_transitions(tmp_path / "t.txt", transitions())
    with open(record, "a") as stream:
        stream.write("17 8.5 1\n")
    code, figures, _ = run("linearity", record, tmp_path / "l.csv")
    assert code != 0 and not figures


def test_garbled_transition_fails(tmp_path):
    code, figures, _ = run("linearity", CASES / "transitions_garbled.txt", tmp_path / "l.csv")
    assert code != 0 and not figures


def test_falling_end_points_fail():
    with pytest.raises(model_records.ReportError):
        model_records.linearity(list(reversed(transitions())))


def test_missing_transition_file_fails(tmp_path):
    code, figures, _ = run("linearity", tmp_path / "none.txt", tmp_path / "l.csv")
    assert code != 0 and not figures


# spread: known answers

@pytest.mark.parametrize("name", ["spread_error_second", "spread_error_first"])
def test_spread_worst_either_order(tmp_path, name):
    # one element on a line, the other 2 codes high at its middle level
    code, figures, _ = run("spread", CASES / f"{name}.txt", tmp_path / "spread.csv")
    assert code == 0
    assert int(figures["elements"]) == 2
    assert float(figures["max_err_worst_lsb"]) == pytest.approx(2.0)
    assert float(figures["max_err_mean_lsb"]) == pytest.approx(1.0)
    assert int(figures["max_err_over_1p5"]) == 1
    assert float(figures["mid_code_sigma_lsb"]) == pytest.approx(2 ** 0.5, abs=1e-4)
    assert float(figures["shift_sigma_lsb"]) == pytest.approx(0.3 / 2 ** 0.5, abs=1e-4)
    assert float(figures["gain_sigma"]) == pytest.approx(0.003 / 2 ** 0.5, abs=1e-6)
    rows = list(csv.DictReader(open(tmp_path / "spread.csv")))
    gains = [-0.001, 0.002] if name.endswith("first") else [0.002, -0.001]
    assert [float(row["gain"]) for row in rows] == pytest.approx(gains)
    assert [float(row["max_err_lsb"]) for row in rows] == pytest.approx([0.0, 2.0] if name.endswith("second") else [2.0, 0.0])


def test_spread_lost_conversion(tmp_path):
    # element 1 overflows at level 3; elements 0 and 2 miss by +1 and -1
    code, figures, _ = run("spread", CASES / "spread_lost_conversion.txt", tmp_path / "spread.csv")
    assert code == 0
    assert int(figures["lost_elements"]) == 1
    assert float(figures["max_err_worst_lsb"]) == pytest.approx(1.0)
    assert float(figures["max_err_mean_lsb"]) == pytest.approx(1.0)
    assert int(figures["max_err_over_1p5"]) == 0
    assert float(figures["mid_code_sigma_lsb"]) == pytest.approx(1.0)
    rows = list(csv.DictReader(open(tmp_path / "spread.csv")))
    assert rows[1]["code_3"] == "overflow" and rows[1]["max_err_lsb"] == ""
    assert float(rows[2]["max_err_lsb"]) == pytest.approx(1.0)


# spread: inputs that must fail

@pytest.mark.parametrize("name", ["spread_missing_level", "spread_garbled", "spread_two_gains"])
def test_bad_spread_file_fails(tmp_path, name):
    code, figures, _ = run("spread", CASES / f"{name}.txt", tmp_path / "spread.csv")
    assert code != 0 and not figures


def test_empty_spread_file_fails(tmp_path):
    (tmp_path / "empty.txt").write_text("# nothing\n")
    code, figures, _ = run("spread", tmp_path / "empty.txt", tmp_path / "spread.csv")
    assert code != 0 and not figures


def test_unknown_record_fails(tmp_path):
    code, _, _ = run("nokit", CASES / "spread_garbled.txt", tmp_path / "x.csv")
    assert code != 0
