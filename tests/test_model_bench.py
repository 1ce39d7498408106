import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import model_bench  # noqa: E402

CASES = Path(__file__).parent / "cases" / "model_bench"

CURRENTS = [0.1326e-9, 0.4935e-9, 0.854e-9, 1.2143e-9, 1.5742e-9, 1.9338e-9, 2.2931e-9, 2.652e-9, 3.0107e-9]
INTEGRATION = 81 * 50e-9


def nine_log(c_pd=25e-15, reset=1.75):
    """A nine-level log whose pixel has exactly c_pd and whose CDS output is 0.5 V + drop."""
    lines = []
    for level, current in enumerate(CURRENTS):
        before = reset - current * 3 * 50e-9 / c_pd
        drop = current * INTEGRATION / c_pd
        lines += [f"iph_{level}_1 = {current:.6e}", f"vs_{level}_1 = {0.5 + drop:.6f}",
                  f"pdref_{level} = {before:.6f}", f"pdhold_{level} = {before - drop:.6f}"]
    return "\n".join(lines) + "\n"


COMPARATOR = {"offset_mv": 10.0, "delay_ns": 15.0, "delay_small_ns": 25.0}
BUFFER = {"offset_lo_mv": 0.3, "offset_mid_mv": -0.12, "offset_hi_mv": -0.34, "tau_ns": 1.3, "dead_ns": 2.8}


def values(lines):
    table = {}
    for line in lines:
        words = line.split()
        if words[0] == "cds_point":
            table.setdefault("cds_point", []).append((float(words[1]), float(words[2])))
        else:
            table[words[0]] = float(words[1])
    return table


# known answers

def test_parameters_known_answer():
    lines, currents = model_bench.parameters(nine_log(), COMPARATOR, BUFFER)
    table = values(lines)
    assert currents == pytest.approx(CURRENTS)
    assert table["c_pd_ff"] == pytest.approx(25.0, rel=1e-4)
    assert table["v_reset"] == pytest.approx(1.75, abs=1e-5)
    assert table["comp_offset_mv"] == pytest.approx(10.0)
    assert table["comp_slope_ns"] == pytest.approx(10.0 / math.log(5), rel=1e-4)
    # out = gain in + offset through (0.49, 0.4903) and (1.13, 1.12966)
    assert table["buf_gain"] == pytest.approx(0.999)
    assert table["buf_offset_mv"] == pytest.approx(0.79, abs=1e-5)
    # the middle lies 0.1 mV below the line through the ends, which passes -0.02 mV there
    assert table["buf_bow_mv"] == pytest.approx(-0.1, abs=1e-6)
    points = table["cds_point"]
    assert len(points) == 9
    assert all(y - x == pytest.approx(0.5, abs=2e-6) for x, y in points)


def test_capacitance_scales():
    small = values(model_bench.parameters(nine_log(c_pd=12.5e-15), COMPARATOR, BUFFER)[0])
    assert small["c_pd_ff"] == pytest.approx(12.5, rel=1e-4)


def test_buffer_gain_sign():
    rising = dict(BUFFER, offset_lo_mv=-0.34, offset_hi_mv=0.3)
    table = values(model_bench.parameters(nine_log(), COMPARATOR, rising)[0])
    assert table["buf_gain"] == pytest.approx(1.001)


def test_max_error_either_sign():
    currents = [1.0, 2.0, 3.0, 4.0]
    high = {(0, 1): (10, 0), (1, 1): (21, 0), (2, 1): (30, 0), (3, 1): (40, 0)}
    low = {(0, 1): (10, 0), (1, 1): (20, 0), (2, 1): (28, 0), (3, 1): (40, 0)}
    assert model_bench.max_error(currents, high)[0] == pytest.approx(1.0)
    assert model_bench.max_error(currents, low)[0] == pytest.approx(2.0)
    assert model_bench.max_error(currents, low)[1] == [10, 20, 28, 40]


def test_window_starts():
    assert model_bench.window_starts(ROOT / "benches/cosim/codes.svh") == [32, 59, 86, 113, 140, 167, 194, 221, 248]


def test_compose_adds_corner_and_drops_own_cells(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include $ROOT/cells/bias_gen.spice\n.include $ROOT/benches/x.inc\n.tran 1n 1u\n.end\n")
    text = model_bench.compose(deck, Path("/root_of"), "/h.spice", "/n.spice", [".meas tran a find v(x) at=1n"])
    lines = text.splitlines()
    assert lines[0] == "title"
    assert lines[1:3] == [".include /h.spice", ".include /n.spice"]
    assert "bias_gen.spice" not in text
    assert ".include /root_of/benches/x.inc" in lines
    assert lines[-2:] == [".meas tran a find v(x) at=1n", ".end"]


# the model on known parameters: with no offset, no delay and a settled ramp, each level's
# code is the highest ramp code below its stored level

def ideal_codes(tmp_path, bow_mv):
    params = tmp_path / "ideal.par"
    lines = ["c_pd_ff 25", "v_reset 1.75", "comp_offset_mv 0", "comp_delay_ns 0", "comp_slope_ns 0",
             "dac_zero_v 0.49", "dac_lsb_mv 2.5", "buf_gain 1", "buf_offset_mv 0", f"buf_bow_mv {bow_mv}",
             "buf_dead_ns 0", "buf_tau_ns 0.01", "cds_point 0 0.49", "cds_point 1 1.49"]
    params.write_text("\n".join(lines) + "\n")
    # 25 fF, 4.05 us: a stored level of code c + 0.5 needs (c + 0.5) 2.5 mV of drop
    places = [20, 47, 128, 200]
    levels = tmp_path / "levels.txt"
    rows = [(place + 0.5) * 2.5e-3 * 25e-15 / INTEGRATION * 1e9 for place in places]
    starts = [place + 12 for place in places]
    rows += [rows[-1]] * 5
    starts += [starts[-1]] * 5
    levels.write_text("".join(f"{row:.6f} {start}\n" for row, start in zip(rows, starts)))
    vvp = tmp_path / "nine.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-I", str(ROOT / "benches/model"), "-s", "nine_level", "-o", str(vvp)]
                   + [str(ROOT / source) for source in model_bench.MODEL_SOURCES], check=True)
    subprocess.run(["vvp", "-n", str(vvp), f"+model={params}", f"+levels={levels}", "+codes=codes.txt"],
                   cwd=tmp_path, check=True, capture_output=True)
    got = [int(line.split()[2]) for line in (tmp_path / "codes.txt").read_text().splitlines()]

    def ramp(code):
        x = code / 256
        return 0.49 + 2.5e-3 * code + 4e-3 * bow_mv * x * (1 - x)

    expected = [max(code for code in range(256) if ramp(code) < 0.49 + (place + 0.5) * 2.5e-3) for place in places]
    return got[:4], expected


def test_model_ideal_codes(tmp_path):
    got, expected = ideal_codes(tmp_path, 0)
    assert got == expected == [20, 47, 128, 200]


def test_model_buffer_bow(tmp_path):
    # one LSB of bow at mid-scale lifts the ramp there, so the middle levels convert lower
    got, expected = ideal_codes(tmp_path, 2.5)
    assert got == expected
    assert expected == [20, 46, 127, 199]


# missing or garbled input

def test_missing_figure_fails():
    with pytest.raises(model_bench.BenchError, match="delay_small_ns"):
        model_bench.read_figures("offset_mv = 1\ndelay_ns = 2\n", ["offset_mv", "delay_ns", "delay_small_ns"])


def test_garbled_figure_fails():
    with pytest.raises(model_bench.BenchError, match="not a number"):
        model_bench.read_figures("offset_mv = 1..2\n", ["offset_mv"])
    with pytest.raises(model_bench.BenchError):
        model_bench.read_figures("offset_mv = nan\n", ["offset_mv"])


def test_missing_pixel_sample_fails():
    text = "\n".join(line for line in nine_log().splitlines() if not line.startswith("pdhold_4"))
    with pytest.raises(model_bench.BenchError, match="pdhold_4"):
        model_bench.parameters(text, COMPARATOR, BUFFER)


def test_unconverted_level_fails():
    with pytest.raises(model_bench.BenchError, match="level 1"):
        model_bench.max_error([1.0, 2.0, 3.0], {(0, 1): (10, 0), (1, 1): (0, 1), (2, 1): (30, 0)})


def test_missing_window_starts_fails(tmp_path):
    defines = tmp_path / "codes.svh"
    defines.write_text("`define COSIM_STARTS {8'd32, 8'd59}\n")
    with pytest.raises(model_bench.BenchError, match="2 window starts"):
        model_bench.window_starts(defines)
