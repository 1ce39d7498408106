import csv
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import model_array  # noqa: E402

CASES = Path(__file__).parent / "cases" / "model_array"
SCRIPT = ROOT / "scripts" / "model_array.py"


def run(record, table):
    done = subprocess.run([sys.executable, SCRIPT, record, table], capture_output=True, text=True)
    return done.returncode, dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)), done.stdout + done.stderr


def record(rows):
    return "# header\n" + "".join(" ".join(str(value) for value in row) + "\n" for row in rows)


def row_of(resistance, far, element, light, code, shift, excursion, overflow=0):
    return (f"{resistance:.4f}", far, element, f"{light:.4f}", code, overflow, f"{shift:.5f}", f"{excursion:.5f}")


def sweep(far_drop_mv_per_ohm=10.0, tap_drop_mv_per_ohm=4.0):
    """Four elements, dark 0 and 1 and bright 2 and 3 (bright far), or the other way round;
    the dark elements' excursion grows with the resistance and their element number, and a
    dark element's code falls by one code for each 2 mV."""
    rows = []
    for far, drop in ((1, far_drop_mv_per_ohm), (0, tap_drop_mv_per_ohm)):
        dark = (0, 1) if far else (2, 3)
        for resistance in (0.0, 0.05, 0.1, 0.2):
            for element in range(4):
                if element in dark:
                    excursion = -drop * resistance * (1 + element % 2)
                    rows.append(row_of(resistance, far, element, 0.0, 10 + round(excursion / 2), excursion * 0.22 / 2.5, excursion))
                else:
                    rows.append(row_of(resistance, far, element, 3.0107, 236, 0.001 * resistance, 0.1 * resistance))
    return rows


# known answers

def test_shifts_known_answer():
    table = model_array.shifts(model_array.read_array(record(sweep())))
    # bright far: element 1 moves 2 mV an 0.1 ohm, so one code
    assert table[0.1, 1]["code_shift"] == -1 and table[0.1, 1]["element"] == 1
    assert table[0.2, 1]["code_shift"] == -2
    assert table[0.2, 1]["excursion_mv"] == pytest.approx(-4.0)
    assert table[0.2, 1]["level_shift_lsb"] == pytest.approx(-4.0 * 0.22 / 2.5)
    assert table[0.2, 0]["excursion_mv"] == pytest.approx(-1.6)
    assert table[0.0, 1]["code_shift"] == 0 and table[0.0, 1]["lost"] == 0


def test_largest_resistance_interpolates():
    # the worst excursion is 20 mV an ohm (bright far, element 1): 0.75 mV at 37.5 mohm
    table = model_array.shifts(model_array.read_array(record(sweep())))
    assert model_array.largest_resistance(table) == pytest.approx(0.0375)


def test_largest_resistance_for_level_shift():
    # the same element's level moves 0.088 LSB a millivolt, 1.76 LSB an ohm: 0.25 LSB at 142 mohm
    table = model_array.shifts(model_array.read_array(record(sweep())))
    assert model_array.largest_resistance(table, 0.25, "level_shift_lsb") == pytest.approx(0.25 / 1.76)


@pytest.mark.parametrize("far, tap", [(10.0, 4.0), (4.0, 10.0)])
def test_worst_arrangement_either_order(tmp_path, far, tap):
    # the arrangement with the larger drop sets the budget, whichever it is
    path = tmp_path / "array.txt"
    path.write_text(record(sweep(far, tap)))
    code, figures, output = run(path, tmp_path / "array.csv")
    assert code == 0, output
    assert int(figures["elements"]) == 4
    assert float(figures["largest_r_ohm"]) == pytest.approx(0.0375, abs=1e-5)
    assert float(figures["largest_r_ohm_for_level"]) == pytest.approx(0.25 / (0.088 * 2 * max(far, tap)), abs=1e-5)
    line = next(line for line in output.splitlines() if line.strip().startswith("0.200"))
    assert ("bright far" if far > tap else "bright at tap") in line
    rows = list(csv.DictReader(open(tmp_path / "array.csv")))
    assert len(rows) == 8
    worst = {(row["r_ohm"], row["bright_far"]): int(row["worst_code_shift"]) for row in rows}
    assert worst["0.2", "1" if far > tap else "0"] == -2


def test_worst_element_either_order():
    rows = sweep()
    swapped = [row_of(float(r), int(f), 1 - int(e) if int(e) < 2 else int(e), float(l), c, float(s), float(x), o)
               for r, f, e, l, c, o, s, x in rows]
    table = model_array.shifts(model_array.read_array(record(swapped)))
    assert table[0.2, 1]["element"] == 0 and table[0.2, 1]["code_shift"] == -2


def test_overflow_is_counted_as_lost():
    rows = sweep()
    rows = [row_of(0.2, 1, 1, 0.0, 0, -1.0, -4.0, overflow=1) if (row[0], row[1], row[2]) == ("0.2000", 1, 1) else row
            for row in rows]
    table = model_array.shifts(model_array.read_array(record(rows)))
    assert table[0.2, 1]["lost"] == 1
    assert table[0.2, 1]["code_shift"] == -1 and table[0.2, 1]["element"] == 0


# inputs that must fail

@pytest.mark.parametrize("name", ["garbled", "missing_element", "no_reference"])
def test_bad_record_fails(tmp_path, name):
    code, figures, _ = run(CASES / f"{name}.txt", tmp_path / "array.csv")
    assert code != 0 and "largest_r_ohm" not in figures


def test_missing_record_fails(tmp_path):
    code, figures, _ = run(tmp_path / "none.txt", tmp_path / "array.csv")
    assert code != 0 and not figures


def test_duplicate_element_fails():
    rows = sweep() + [row_of(0.1, 1, 1, 0.0, 9, -0.2, -2.0)]
    with pytest.raises(model_array.ReportError, match="twice"):
        model_array.read_array(record(rows))


def test_sweep_within_budget_fails():
    # a sweep that never reaches the budget tells no largest resistance
    table = model_array.shifts(model_array.read_array(record(sweep(1.0, 1.0))))
    with pytest.raises(model_array.ReportError, match="no resistance"):
        model_array.largest_resistance(table)


# the array bench on known parameters: an ideal element whose decision follows half its
# ground, drawing 1000 uA at auto-zero, 1100 uA from ENA's fall and nothing once latched off;
# with no decision delay, an element that crosses first has latched off before the next one
# crosses, and the ramp's time constant of 1 ns keeps their crossings apart

def test_array_bench_known_answer(tmp_path):
    params = tmp_path / "ideal.par"
    params.write_text("\n".join(["c_pd_ff 25", "v_reset 1.75", "exposure_ns 4050", "window_ns 4050", "comp_offset_mv 0",
                                 "comp_delay_ns 0", "comp_slope_ns 0", "dac_zero_v 0.49", "dac_lsb_mv 2.5", "buf_gain 1",
                                 "buf_offset_mv 0", "buf_bow_mv 0", "buf_dead_ns 0", "buf_tau_ns 1",
                                 "offset_sigma_lsb 0.5", "gain_sigma 0.01", "ground_sensitivity 0.5",
                                 "current_az_ua 1000", "current_on_ua 1100", "current_off_ua 0",
                                 "cds_point 0 0.49", "cds_point 1 1.49"]) + "\n")
    vvp = tmp_path / "array.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-I", str(ROOT / "benches/model"), "-s", "model_array",
                    "-P", "model_array.ELEMENTS=4", "-o", str(vvp)]
                   + [str(path) for path in sorted((ROOT / "model").glob("*.sv"))]
                   + [str(ROOT / "rtl/conv_ctrl.sv"), str(ROOT / "benches/model/array.sv")], check=True)
    # dark at 20.5 codes, bright at 200.5 codes
    light = lambda place: place * 2.5e-3 * 25e-15 / 4050e-9 * 1e9
    subprocess.run(["vvp", "-n", str(vvp), f"+model={params}", "+out=array.txt", f"+dark={light(20.5):.6f}",
                    f"+bright={light(200.5):.6f}"], cwd=tmp_path, check=True, capture_output=True)
    groups = model_array.read_array((tmp_path / "array.txt").read_text())
    assert sorted({resistance for resistance, _ in groups}) == [0.0, 0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.0, 2.0]
    assert [groups[0.0, far][element][1] for far in (1, 0) for element in range(4)] == [20, 20, 200, 200, 200, 200, 20, 20]

    # bright far at 1 ohm: element 0 decides first, 1800 uA through its segment since
    # auto-zero; element 1 then sees element 0 latched off as well, 4800 uA over two segments
    far = groups[1.0, 1]
    assert far[0][4] == pytest.approx(-1.8, abs=1e-4) and far[1][4] == pytest.approx(-4.8, abs=1e-4)
    assert far[0][3] == pytest.approx(-0.36, abs=1e-4) and far[1][3] == pytest.approx(-0.96, abs=1e-4)
    assert (far[0][1], far[1][1]) == (20, 19)
    # bright at the tap: element 3 decides first, element 2 after it
    tap = groups[1.0, 0]
    assert tap[3][4] == pytest.approx(-2.3, abs=1e-4) and tap[2][4] == pytest.approx(-5.7, abs=1e-4)
    assert (tap[2][1], tap[3][1]) == (19, 20)
    # the worst excursion, 5.7 mV an ohm, reaches 0.75 mV at 0.1316 ohm
    assert model_array.largest_resistance(model_array.shifts(groups)) == pytest.approx(0.75 / 5.7, rel=1e-4)
