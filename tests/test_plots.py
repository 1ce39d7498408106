import math
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import plots  # noqa: E402

CASES = Path(__file__).parent / "cases" / "plots"


# known answers

def test_code_table_columns():
    rows = plots.read_code_table(CASES / "codes_post.log")
    assert len(rows) == 4
    assert [row["iph_na"] for row in rows] == [0.2, 1.0, 2.0, 3.0]
    assert [row["code"] for row in rows] == [24, 105, 202, 304]
    assert rows[1]["cds_codes"] == pytest.approx(100.6)
    assert [row["error_lsb"] for row in rows] == [0.0, 1.0, -2.0, 0.0]
    assert rows[2]["frame"] == 2 and rows[2]["pixel"] == 1


def test_code_table_keeps_a_missing_analog_output():
    rows = plots.read_code_table(CASES / "codes_post.log")
    assert math.isnan(rows[3]["cds_codes"])


@pytest.mark.parametrize("errors", [[0.0, 1.0, -2.0, 0.0], [0.0, -2.0, 1.0, 0.0], [0.0, 2.0, -1.0, 0.0]])
def test_worst_error_either_sign_and_order(errors):
    assert plots.worst_error([{"error_lsb": error} for error in errors]) == 2.0


def test_values_by_corner():
    values = plots.read_values(CASES / "values.csv")
    assert plots.corner_figures(values, "comp_delay") == {"tt": 15.366, "ss_cold": 16.071, "ss_hot": 18.738, "ff_hot": 14.28}
    assert plots.corner_figures(values, "supply_current") == {"tt": 17.5367}


def test_supply_run_at_another_corner():
    main = plots.corner_figures(plots.read_values(CASES / "values.csv"), "supply_current")
    extra = plots.corner_figures(plots.read_values(plots.values_file(CASES / "supply_ss_hot")), "supply_current")
    assert plots.merge_corners(main, extra) == {"tt": 17.5367, "ss_hot": 15.25}


def test_model_linearity_columns():
    table = plots.read_columns(CASES / "model" / "linearity.csv", plots.LINEARITY_COLUMNS)
    assert table["code"] == [0, 1, 2, 3]
    assert table["dnl_lsb"] == [0.0, 0.25, -0.5, 0.0]
    assert table["inl_lsb"] == [0.0, 0.25, -0.25, 0.0]


def test_spread_sigma():
    # codes one apart give 1, two apart sqrt(2)
    assert plots.sample_sigma([128.0, 129.0, 130.0]) == pytest.approx(1.0)
    assert plots.sample_sigma([130.0, 128.0]) == pytest.approx(math.sqrt(2.0))
    assert plots.sample_sigma([5.0, 5.0, 5.0]) == 0.0


def test_spread_of_one_element_fails():
    with pytest.raises(plots.PlotError):
        plots.sample_sigma([128.0])


def test_limits_from_the_specification():
    assert plots.limit("comp_delay") == 25
    assert plots.limit("code_error_stretch") == 0.75


# inputs that must fail

@pytest.mark.parametrize("name", ["codes_short_row.log", "codes_garbled_number.log", "codes_truncated.log"])
def test_garbled_code_table_fails(name):
    with pytest.raises(plots.PlotError):
        plots.read_code_table(CASES / name)


def test_missing_post_log_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_code_table(tmp_path / "post.log")


def test_garbled_value_fails():
    with pytest.raises(plots.PlotError, match="not a number"):
        plots.read_values(CASES / "values_garbled.csv")


def test_missing_values_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.values_file(tmp_path)


def test_corner_given_twice_fails():
    values = plots.read_values(CASES / "values.csv")
    with pytest.raises(plots.PlotError, match="tt"):
        plots.merge_corners(plots.corner_figures(values, "supply_current"), {"tt": 17.0})


def test_model_record_missing_is_skipped_but_wrong_columns_fail(tmp_path):
    assert plots.read_columns(tmp_path / "spread.csv", plots.SPREAD_COLUMNS) is None
    with pytest.raises(plots.PlotError, match="columns"):
        plots.read_columns(CASES / "model" / "spread_wrong_columns.csv", plots.SPREAD_COLUMNS)


def test_run_without_a_bench_folder_fails(tmp_path, capsys):
    spec = tmp_path / "spec"
    spec.mkdir()
    shutil.copy(CASES / "values.csv", spec)
    assert plots.main(["plots.py", str(spec), "--out", str(tmp_path / "doc")]) == 1
    assert "post.log is missing" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()


def test_blank_end_codes_are_left_out_of_linearity(tmp_path):
    table = tmp_path / "linearity.csv"
    table.write_text("code,transition_na,dnl_lsb,inl_lsb\n0,-0.1,,\n1,0.0,0.25,0.0\n2,0.1,-0.5,0.25\n")
    read = plots.read_columns(table, plots.LINEARITY_COLUMNS, skip_blank=True)
    assert read == {"code": [1, 2], "dnl_lsb": [0.25, -0.5], "inl_lsb": [0.0, 0.25]}
    with pytest.raises(plots.PlotError):
        plots.read_columns(table, plots.LINEARITY_COLUMNS)
