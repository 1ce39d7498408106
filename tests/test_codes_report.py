import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import codes_report  # noqa: E402

CASES = Path(__file__).parent / "cases" / "codes_report"
SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "codes_report.py"


def run(bench, folder):
    done = subprocess.run([sys.executable, SCRIPT, bench], env={"SIGNOFF_DIR": str(folder)}, capture_output=True, text=True)
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    return done.returncode, figures, done.stderr


def case(tmp_path, name):
    folder = tmp_path / name
    shutil.copytree(CASES / name, folder)
    return folder


# known answers

def test_straight_line_has_no_error():
    assert codes_report.endpoint_errors([(1.0, 10), (2.0, 20), (3.0, 30)]) == [0.0, 0.0, 0.0]


def test_middle_error_and_sign():
    errors = codes_report.endpoint_errors([(0.0, 0), (1.0, 12), (4.0, 40)])
    assert errors == pytest.approx([0.0, 2.0, 0.0])
    errors = codes_report.endpoint_errors([(0.0, 0), (1.0, 8), (4.0, 40)])
    assert errors == pytest.approx([0.0, -2.0, 0.0])


def test_fit_uses_photocurrent_order_not_file_order():
    assert codes_report.endpoint_errors([(4.0, 40), (1.0, 12), (0.0, 0)]) == pytest.approx([0.0, 2.0, 0.0])


def test_codes_bench_figure(tmp_path):
    # nine levels on pixel 1, codes 20 + 25 k with level 5 read 1 code high and level 7 read 2 low
    code, figures, _ = run("codes", case(tmp_path, "nine_levels"))
    assert code == 0
    assert float(figures["converted"]) == 9
    assert float(figures["max_err_lsb"]) == pytest.approx(2.0)


@pytest.mark.parametrize("order", ["high_first", "low_first"])
def test_worst_of_unequal_errors_either_order(tmp_path, order):
    # one group misses by +1.5 and the other by -0.5, listed in both orders
    code, figures, _ = run("main9", case(tmp_path, f"two_pixels_{order}"))
    assert code == 0
    assert float(figures["max_err_lsb"]) == pytest.approx(1.5)


def test_frame_fits_across_pixels(tmp_path):
    code, figures, _ = run("frame", case(tmp_path, "one_frame"))
    assert code == 0
    assert float(figures["converted"]) == 4
    assert float(figures["max_err_lsb"]) == pytest.approx(0.5)


def test_analog_output_printed_in_codes(tmp_path):
    folder = case(tmp_path, "nine_levels")
    done = subprocess.run([sys.executable, SCRIPT, "codes"], env={"SIGNOFF_DIR": str(folder)}, capture_output=True, text=True)
    first = [line.split() for line in done.stdout.splitlines() if re.match(r"\s+1\s+1\s", line)][0]
    zero, lsb = codes_report.read_span(codes_report.RAMP.read_text())
    assert float(first[3]) == pytest.approx((0.5400 - zero) / lsb)


def test_ramp_span_known_answer():
    text = "* span\n.param ramp_zero=0.4985 ramp_lsb=2.5m\n"
    assert codes_report.read_span(text) == pytest.approx((0.4985, 0.0025))
    assert codes_report.read_span(".param ramp_zero=498.5m ramp_lsb=0.0025\n") == pytest.approx((0.4985, 0.0025))


# inputs that must fail

@pytest.mark.parametrize("text", ["* no span\n", ".param ramp_zero=0.49 ramp_lsb=2.5x\n",
                                  ".param ramp_zero=0.49 ramp_lsb=0\n",
                                  ".param ramp_zero=0.49 ramp_lsb=2.5m\n.param ramp_zero=0.5 ramp_lsb=2.5m\n"])
def test_missing_or_garbled_ramp_span_fails(text):
    with pytest.raises(codes_report.ReportError):
        codes_report.read_span(text)


def test_missing_code_file_fails(tmp_path):
    folder = case(tmp_path, "nine_levels")
    (folder / "codes.txt").unlink()
    code, figures, error = run("codes", folder)
    assert code != 0 and "max_err_lsb" not in figures and "missing" in error


def test_garbled_code_line_fails(tmp_path):
    folder = case(tmp_path, "nine_levels")
    with open(folder / "codes.txt", "a") as stream:
        stream.write("10 1 seventeen 0 5.0\n")
    code, figures, _ = run("codes", folder)
    assert code != 0 and "max_err_lsb" not in figures


def test_lost_conversion_fails(tmp_path):
    folder = case(tmp_path, "nine_levels")
    lines = (folder / "codes.txt").read_text().splitlines()
    (folder / "codes.txt").write_text("\n".join(line.replace(" 0 ", " 1 ", 1) if line.startswith("4 ") else line for line in lines) + "\n")
    code, figures, error = run("codes", folder)
    assert code != 0 and float(figures["converted"]) == 8 and "max_err_lsb" not in figures


def test_log_without_levels_fails(tmp_path):
    folder = case(tmp_path, "nine_levels")
    (folder / "run.log").write_text("no levels here\n")
    code, figures, _ = run("codes", folder)
    assert code != 0 and "max_err_lsb" not in figures


def test_unknown_bench_fails(tmp_path):
    code, _, _ = run("nokit", case(tmp_path, "nine_levels"))
    assert code != 0
