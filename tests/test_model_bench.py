import math
import statistics
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import model_bench  # noqa: E402

CASES = Path(__file__).parent / "cases" / "model_bench"

INTEGRATION = 81 * 50e-9

# a CDS block run whose pixel has exactly 25 fF, whose exposure is 90 ns longer than its
# 81-tick window, and whose CDS output is VREF + 0.97 times the drop, bowed by bow_mv
TABLE_NA = [0.0, 0.3, 0.7, 1.4, 2.1, 2.8, 3.2]
WINDOW, SHORT, LEAD, C_PD, VREF = 4050e-9, 1050e-9, 90e-9, 25e-15, 0.5


def cds_output(drop, bow_mv=0.0):
    top = TABLE_NA[-1] * 1e-9 * (WINDOW + LEAD) / C_PD
    return VREF + 0.97 * drop + 4e-3 * bow_mv * (drop / top) * (1 - drop / top)


def cds_log(bow_mv=0.0, lead=LEAD, short_na=2.8 * 81 / 21):
    lines = [f"ref_fall = {200e-9 + 13 * 50e-9:.6e}", f"late_ref_fall = {200e-9 + 73 * 50e-9:.6e}",
             f"wr_fall = {200e-9 + 94 * 50e-9:.6e}", "pd_span = 3.5e-06", "pd_dark = 1.889", f"vref_level = {VREF}"]
    for k, light in enumerate(TABLE_NA + [short_na], 1):
        window = SHORT if k == 8 else WINDOW
        lines += [f"level_{k} = {light:.6e}", f"y_{k} = {cds_output(light * 1e-9 * (window + lead) / C_PD, bow_mv):.9f}"]
    lines += ["pd_early_7 = 1.8", f"pd_late_7 = {1.8 - TABLE_NA[-1] * 1e-9 * 3.5e-6 / C_PD:.9f}"]
    return "\n".join(lines) + "\n"


COMPARATOR = {"offset_mv": 10.0, "delay_ns": 15.0, "delay_small_ns": 25.0}
SPREAD = {"samples": 4, "offset_sigma_lsb": 0.125, "gain_sigma": 0.0004}
GROUND = {"sensitivity": 0.56, "current_az_ua": 18.6, "current_on_ua": 19.5, "current_off_ua": 5.0}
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

def test_cds_stage_known_answer():
    cds = model_bench.cds_stage(cds_log())
    assert cds["c_pd"] == pytest.approx(C_PD, rel=1e-6)
    assert cds["window"] == pytest.approx(WINDOW, abs=1e-12)
    assert cds["exposure"] == pytest.approx(WINDOW + LEAD, abs=1e-11)
    assert cds["v_reset"] == pytest.approx(1.889)
    assert cds["gain"] == pytest.approx(0.97, rel=1e-6)
    assert cds["offset"] == pytest.approx(0.0, abs=1e-7)
    assert cds["bow_lsb"] == pytest.approx(0.0, abs=1e-5)
    drops = [drop for drop, _ in cds["points"]]
    assert drops == pytest.approx([light * 1e-9 * (WINDOW + LEAD) / C_PD for light in TABLE_NA], rel=1e-6)


def test_cds_exposure_follows_the_lead():
    # a window that takes charge after its edges reads short
    short = model_bench.cds_stage(cds_log(lead=-30e-9))
    assert short["exposure"] == pytest.approx(WINDOW - 30e-9, abs=1e-11)


def test_cds_exposure_from_a_point_between_table_levels():
    # the short element's charge between table levels is read through the table
    cds = model_bench.cds_stage(cds_log(short_na=1.0 * 81 / 21))
    assert cds["exposure"] == pytest.approx(WINDOW + LEAD, abs=1e-11)


@pytest.mark.parametrize("bow_mv", [2.5, -5.0])
def test_cds_bow_either_sign(bow_mv):
    # the bow's peak lies at half the top drop, between table points 4 and 5; its largest
    # value on the table is at 1.4 nA of 3.2
    cds = model_bench.cds_stage(cds_log(bow_mv=bow_mv))
    x = 1.4 / 3.2
    assert cds["bow_lsb"] == pytest.approx(bow_mv / 2.5 * 4 * x * (1 - x), rel=2e-3)


def test_parameters_known_answer(monkeypatch):
    monkeypatch.setattr(model_bench, "BUFSTEP_LOW", 0.49)
    monkeypatch.setattr(model_bench, "BUFSTEP_HIGH", 1.13)
    table = values(model_bench.parameters(model_bench.cds_stage(cds_log()), COMPARATOR, BUFFER, SPREAD, GROUND))
    assert table["c_pd_ff"] == pytest.approx(25.0, rel=1e-6)
    assert table["v_reset"] == pytest.approx(1.889)
    assert table["exposure_ns"] == pytest.approx(4140.0, abs=1e-3)
    assert table["window_ns"] == pytest.approx(4050.0, abs=1e-3)
    assert table["comp_offset_mv"] == pytest.approx(10.0)
    assert table["comp_slope_ns"] == pytest.approx(10.0 / math.log(5), rel=1e-4)
    # out = gain in + offset through (0.49, 0.4903) and (1.13, 1.12966)
    assert table["buf_gain"] == pytest.approx(0.999)
    assert table["buf_offset_mv"] == pytest.approx(0.79, abs=1e-5)
    # the middle lies 0.1 mV below the line through the ends, which passes -0.02 mV there
    assert table["buf_bow_mv"] == pytest.approx(-0.1, abs=1e-6)
    assert table["offset_sigma_lsb"] == pytest.approx(0.125)
    assert table["gain_sigma"] == pytest.approx(0.0004)
    assert table["ground_sensitivity"] == pytest.approx(0.56)
    assert (table["current_az_ua"], table["current_on_ua"], table["current_off_ua"]) == pytest.approx((18.6, 19.5, 5.0))
    points = table["cds_point"]
    assert len(points) == 7
    assert all(y - 0.97 * x == pytest.approx(VREF, abs=2e-6) for x, y in points)


def test_buffer_gain_sign():
    rising = dict(BUFFER, offset_lo_mv=-0.34, offset_hi_mv=0.3)
    table = values(model_bench.parameters(model_bench.cds_stage(cds_log()), COMPARATOR, rising, SPREAD, GROUND))
    assert table["buf_gain"] == pytest.approx(1.001)


# a mismatch run whose elements decide at 230 LSB at zero drop, 15 LSB above it at the low
# level and 177 LSB at the high one (0.5 and 5.9 nA), each with its own offset and gain
OFFSETS = [0.3, -0.1, 0.0, -0.2]
GAINS = [0.002, -0.001, 0.0005, -0.0015]


def mismatch_log(offsets=OFFSETS, gains=GAINS, low_na=0.5, high_na=5.9):
    lines = []
    for level, light in (("low", low_na), ("high", high_na)):
        for k, (offset, gain) in enumerate(zip(offsets, gains), 1):
            lines.append(f"level_{level}{k} = {230 + (1 + gain) * 30 * light + offset:.6f}")
    return "\n".join(lines + [f"light_low_na = {low_na}", f"light_high_na = {high_na}"]) + "\n"


def test_mismatch_spread_known_answer():
    spread = model_bench.mismatch_spread(mismatch_log())
    assert spread["samples"] == 4
    assert spread["offset_sigma_lsb"] == pytest.approx(statistics.stdev(OFFSETS), rel=1e-4)
    assert spread["gain_sigma"] == pytest.approx(statistics.stdev(GAINS), rel=1e-4)


def test_mismatch_gain_apart_from_offset():
    # gains alone leave no offset at zero drop, and offsets alone no gain
    gains_only = model_bench.mismatch_spread(mismatch_log(offsets=[0.0] * 4))
    assert gains_only["offset_sigma_lsb"] == pytest.approx(0.0, abs=1e-4)
    assert gains_only["gain_sigma"] == pytest.approx(statistics.stdev(GAINS), rel=1e-4)
    offsets_only = model_bench.mismatch_spread(mismatch_log(gains=[0.0] * 4))
    assert offsets_only["gain_sigma"] == pytest.approx(0.0, abs=1e-6)
    assert offsets_only["offset_sigma_lsb"] == pytest.approx(statistics.stdev(OFFSETS), rel=1e-4)


@pytest.mark.parametrize("text, message", [
    (mismatch_log().replace("level_high3 = ", "level_hgh3 = "), "three or more"),
    (mismatch_log(offsets=OFFSETS[:2], gains=GAINS[:2]), "three or more"),
    (mismatch_log().replace("level_low2 = ", "level_low2 = x"), "not a number"),
    (mismatch_log() + "level_low2 = 245.0\n", "repeated"),
    (mismatch_log(low_na=5.9, high_na=0.5), "not above"),
    (mismatch_log().replace("light_high_na", "light_hi_na"), "light_high_na"),
])
def test_garbled_mismatch_run_fails(text, message):
    with pytest.raises(model_bench.BenchError, match=message):
        model_bench.mismatch_spread(text)


def ground_log(rise=0.8538214, fall=0.8482341, step=0.005, on=19.5439, off=4.987):
    return (f"level_rise_v = {rise}\nlevel_fall_v = {fall}\nground_step_v = {step}\ncurrent_az_ua = 18.648\n"
            f"current_on_ua = {on}\ncurrent_off_ua = {off}\n")


def test_ground_run_known_answer():
    # 5.5873 mV between the two decisions for steps of +5 and -5 mV
    ground = model_bench.ground_run(ground_log())
    assert ground["sensitivity"] == pytest.approx(0.55873, abs=1e-5)
    assert (ground["current_az_ua"], ground["current_on_ua"], ground["current_off_ua"]) == pytest.approx((18.648, 19.5439, 4.987))


def test_ground_run_sign():
    # a decision that falls as the ground rises has a negative sensitivity
    assert model_bench.ground_run(ground_log(rise=0.8482341, fall=0.8538214))["sensitivity"] == pytest.approx(-0.55873, abs=1e-5)


@pytest.mark.parametrize("log, message", [
    (ground_log(on=4.987, off=19.5439), "latch off"),
    (ground_log().replace("current_off_ua", "current_of_ua"), "current_off_ua"),
    (ground_log().replace("level_rise_v = 0.8538214", "level_rise_v = 0.85.38"), "not a number"),
    (ground_log(step=0), "steps by"),
])
def test_garbled_ground_run_fails(log, message):
    with pytest.raises(model_bench.BenchError, match=message):
        model_bench.ground_run(log)


def test_bench_levels_from_the_codes_deck():
    levels = model_bench.bench_levels(ROOT / "benches/codes.sp")
    assert levels == pytest.approx([0.1681, 0.5194, 0.8713, 1.2230, 1.5740, 1.9245, 2.2749, 2.6255, 2.9762])


def test_table_levels_between_bench_levels():
    levels = model_bench.bench_levels(ROOT / "benches/codes.sp")
    table = model_bench.table_levels(levels)
    assert len(table) == 7 and table == sorted(table)
    assert table[0] < levels[0] and table[-1] > levels[-1]
    # the deck places its levels 27 codes apart
    codes_per_na = 27 * 8 / (levels[-1] - levels[0])
    assert min(abs(a - b) for a in table for b in levels) * codes_per_na >= 5
    assert model_bench.table_levels([1.0 * k + 1 for k in range(9)]) == pytest.approx([0, 1.5, 2.5, 4.5, 6.5, 8.5, 9.5])


def test_stored_difference_either_sign():
    levels = {(k, 1): {"iph": 1e-9 * k, "vs": 0.5 + 0.01 * k} for k in range(9)}
    stored = {k: 0.5 + 0.01 * k for k in range(9)}
    stored[3] += 0.5e-3
    stored[6] -= 1.25e-3
    differences = model_bench.stored_difference(levels, stored)
    assert differences[3] == pytest.approx(0.2) and differences[6] == pytest.approx(-0.5)
    assert max(differences, key=abs) == pytest.approx(-0.5)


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

def ideal_codes(tmp_path, bow_mv, lead_ns=0.0):
    params = tmp_path / "ideal.par"
    lines = ["c_pd_ff 25", "v_reset 1.75", f"exposure_ns {4050 + lead_ns}", "window_ns 4050",
             "comp_offset_mv 0", "comp_delay_ns 0", "comp_slope_ns 0",
             "dac_zero_v 0.49", "dac_lsb_mv 2.5", "buf_gain 1", "buf_offset_mv 0", f"buf_bow_mv {bow_mv}",
             "buf_dead_ns 0", "buf_tau_ns 0.01", "offset_sigma_lsb 0.5", "gain_sigma 0.01",
             "ground_sensitivity 0.5", "current_az_ua 18", "current_on_ua 19", "current_off_ua 5",
             "cds_point 0 0.49", "cds_point 1 1.49"]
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
    subprocess.run(["vvp", "-n", str(vvp), f"+model={params}", f"+levels={levels}", "+codes=codes.txt",
                    "+stored=stored.txt"], cwd=tmp_path, check=True, capture_output=True)
    got = [int(line.split()[2]) for line in (tmp_path / "codes.txt").read_text().splitlines()]
    stored = model_bench.read_stored((tmp_path / "stored.txt").read_text())
    scale = (4050 + lead_ns) / 4050

    def ramp(code):
        x = code / 256
        return 0.49 + 2.5e-3 * code + 4e-3 * bow_mv * x * (1 - x)

    expected_stored = [0.49 + (place + 0.5) * scale * 2.5e-3 for place in places]
    assert [stored[k] for k in range(4)] == pytest.approx(expected_stored, abs=1e-6)
    expected = [max(code for code in range(256) if ramp(code) < level) for level in expected_stored]
    return got[:4], expected


def test_model_ideal_codes(tmp_path):
    got, expected = ideal_codes(tmp_path, 0)
    assert got == expected == [20, 47, 128, 200]


def test_model_exposure_lead(tmp_path):
    # 5% more exposure than window stores 5% more drop: 200.5 codes become 210.5
    got, expected = ideal_codes(tmp_path, 0, lead_ns=202.5)
    assert got == expected == [21, 49, 134, 210]


def test_model_buffer_bow(tmp_path):
    # one LSB of bow at mid-scale lifts the ramp there, so the middle levels convert lower
    got, expected = ideal_codes(tmp_path, 2.5)
    assert got == expected
    assert expected == [20, 46, 127, 199]


def test_spread_draws_offset_and_gain(tmp_path):
    # each element's codes follow from its own drawn shift and gain on ideal parameters
    params = tmp_path / "ideal.par"
    params.write_text("\n".join(["c_pd_ff 25", "v_reset 1.75", "exposure_ns 4050", "window_ns 4050",
                                 "comp_offset_mv 0", "comp_delay_ns 0", "comp_slope_ns 0", "dac_zero_v 0.49",
                                 "dac_lsb_mv 2.5", "buf_gain 1", "buf_offset_mv 0", "buf_bow_mv 0", "buf_dead_ns 0",
                                 "buf_tau_ns 0.01", "offset_sigma_lsb 0.5", "gain_sigma 0.01",
                                 "ground_sensitivity 0.5", "current_az_ua 18", "current_on_ua 19",
                                 "current_off_ua 5", "cds_point 0 0.49", "cds_point 1 1.49"]) + "\n")
    places = [20 + 27 * k for k in range(9)]
    levels = tmp_path / "levels.txt"
    levels.write_text("".join(f"{(place + 0.5) * 2.5e-3 * 25e-15 / INTEGRATION * 1e9:.6f} {place + 12}\n" for place in places))
    vvp = tmp_path / "spread.vvp"
    sources = [source for source in model_bench.MODEL_SOURCES if "nine_level" not in source] + ["benches/model/spread.sv"]
    subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-I", str(ROOT / "benches/model"), "-s", "model_spread", "-o", str(vvp)]
                   + [str(ROOT / source) for source in sources], check=True)
    subprocess.run(["vvp", "-n", str(vvp), f"+model={params}", f"+levels={levels}", "+out=spread.txt", "+elements=6",
                    "+seed=3"], cwd=tmp_path, check=True, capture_output=True)
    rows = [line.split() for line in (tmp_path / "spread.txt").read_text().splitlines() if not line.startswith("#")]
    assert len(rows) == 54
    shifts = {int(row[0]): float(row[1]) for row in rows}
    gains = {int(row[0]): float(row[2]) for row in rows}
    assert len(set(shifts.values())) == 6 and len(set(gains.values())) == 6
    assert max(abs(gain) for gain in gains.values()) > 0.005
    for row in rows:
        element, place = int(row[0]), places[int(row[3])]
        threshold = (1 + gains[element]) * (place + 0.5) + shifts[element]
        assert int(row[5]) == math.ceil(threshold) - 1, row


# missing or garbled input

def test_missing_figure_fails():
    with pytest.raises(model_bench.BenchError, match="delay_small_ns"):
        model_bench.read_figures("offset_mv = 1\ndelay_ns = 2\n", ["offset_mv", "delay_ns", "delay_small_ns"])


def test_garbled_figure_fails():
    with pytest.raises(model_bench.BenchError, match="not a number"):
        model_bench.read_figures("offset_mv = 1..2\n", ["offset_mv"])
    with pytest.raises(model_bench.BenchError):
        model_bench.read_figures("offset_mv = nan\n", ["offset_mv"])


def test_missing_cds_figure_fails():
    text = "\n".join(line for line in cds_log().splitlines() if not line.startswith("y_4 "))
    with pytest.raises(model_bench.BenchError, match="y_4"):
        model_bench.cds_stage(text)


def test_falling_cds_output_fails():
    lines = cds_log().splitlines()
    falling = [("y_5 = 0.1" if line.startswith("y_5 ") else line) for line in lines]
    with pytest.raises(model_bench.BenchError, match="do not rise"):
        model_bench.cds_stage("\n".join(falling))
    garbled = [("y_5 = 0.5.3" if line.startswith("y_5 ") else line) for line in lines]
    with pytest.raises(model_bench.BenchError, match="not a number"):
        model_bench.cds_stage("\n".join(garbled))


def test_swapped_windows_fail():
    swapped = cds_log().replace("late_ref_fall = ", "late_ref_fall = -")
    with pytest.raises(model_bench.BenchError, match="integration windows"):
        model_bench.cds_stage(swapped)


@pytest.mark.parametrize("text, message", [
    (".param level0=0.1 level1=0.2\n", "level0 to level8"),
    (".param " + " ".join(f"level{k}={0.1 * (k + 1)}" for k in range(9)) + " level3=0.5\n", "level0 to level8"),
    (".param " + " ".join(f"level{k}={0.1 * (9 - k)}" for k in range(9)) + "\n", "rise"),
    (".param " + " ".join(f"level{k}={0.1 * (k + 1)}" for k in range(8)) + "\n+ level8=0..9\n", "not a number"),
])
def test_garbled_bench_levels_fail(tmp_path, text, message):
    deck = tmp_path / "codes.sp"
    deck.write_text("title\n" + text)
    with pytest.raises(model_bench.BenchError, match=message):
        model_bench.bench_levels(deck)


@pytest.mark.parametrize("text", ["0 0.51\n1 x\n", "0 0.51\n0 0.52\n", "0 0.51 7\n", "0 nan\n"])
def test_garbled_stored_levels_fail(text):
    with pytest.raises(model_bench.BenchError):
        model_bench.read_stored(text)


def test_missing_stored_level_fails():
    levels = {(k, 1): {"iph": 1e-9 * k, "vs": 0.5} for k in range(9)}
    with pytest.raises(model_bench.BenchError, match="level 8"):
        model_bench.stored_difference(levels, {k: 0.5 for k in range(8)})


def test_unconverted_level_fails():
    with pytest.raises(model_bench.BenchError, match="level 1"):
        model_bench.max_error([1.0, 2.0, 3.0], {(0, 1): (10, 0), (1, 1): (0, 1), (2, 1): (30, 0)})


def test_missing_window_starts_fails(tmp_path):
    defines = tmp_path / "codes.svh"
    defines.write_text("`define COSIM_STARTS {8'd32, 8'd59}\n")
    with pytest.raises(model_bench.BenchError, match="2 window starts"):
        model_bench.window_starts(defines)
