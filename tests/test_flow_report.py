import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest


CASES = Path(__file__).parent / "cases" / "flow"
SCRIPT = Path(__file__).resolve().parents[1] / "flow" / "report.py"
LOGS = ("5_2_route.log", "timing_slow.log", "timing_fast.log")


def case(tmp_path, name):
    folder = tmp_path / name
    shutil.copytree(CASES / name, folder)
    return folder


def run(folder):
    done = subprocess.run([sys.executable, SCRIPT, *(str(folder / log) for log in LOGS)],
                          capture_output=True, text=True)
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    return done.returncode, figures, done.stdout, done.stderr


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# known answers

def test_routed_design(tmp_path):
    # setup is worst at the slow corner and hold at the fast one
    code, figures, stdout, _ = run(case(tmp_path, "routed"))
    assert code == 0
    assert stdout.splitlines() == [
        "route_violations = 0",
        "setup_slack_ns = 35.8051",
        "hold_slack_ns = 0.1785",
    ]


def test_violations_after_the_last_pass(tmp_path):
    # a second router run after antenna repair ends on 3, after 2 in its middle pass;
    # setup is worst at the fast corner and hold at the slow one, both negative
    code, figures, _, _ = run(case(tmp_path, "left"))
    assert code == 0
    assert int(figures["route_violations"]) == 3
    assert float(figures["setup_slack_ns"]) == pytest.approx(-1.25)
    assert float(figures["hold_slack_ns"]) == pytest.approx(-0.05)


# inputs that must fail

@pytest.mark.parametrize("log", LOGS)
def test_missing_report_fails(tmp_path, log):
    folder = case(tmp_path, "routed")
    (folder / log).unlink()
    code, figures, stdout, error = run(folder)
    assert code != 0
    assert stdout == ""
    assert log in error


@pytest.mark.parametrize("name, log, old, new", [
    ("routed", "5_2_route.log", "Number of violations = 0.", "Number of violations = none."),
    ("routed", "5_2_route.log", "[INFO DRT-0198] Complete detail routing.\n", ""),
    ("left", "5_2_route.log", "[INFO DRT-0199]   Number of violations = 3.\n[INFO DRT-0198] Complete detail routing.\n", ""),
    ("left", "5_2_route.log", "Number of violations = 7.", "Number of violations = 7"),
    ("routed", "timing_slow.log", "worst slack max 35.8051", "worst slack max 35.80.51"),
    ("routed", "timing_slow.log", "worst slack max 35.8051", "worst slack max INF"),
    ("routed", "timing_fast.log", "worst slack min 0.1785", "worst slack min"),
    ("routed", "timing_fast.log", "worst slack min 0.1785\n", ""),
    ("routed", "timing_fast.log", "worst slack max 38.8648\n", "worst slack max 38.8648\nworst slack max 1.0\n"),
    ("routed", "timing_fast.log", "corner fast", "corner slow"),
    ("routed", "timing_slow.log", "corner slow\n", "[WARNING STA-0366] port 'window_start[8]' not found.\ncorner slow\n"),
])
def test_garbled_report_fails(tmp_path, name, log, old, new):
    folder = case(tmp_path, name)
    edit(folder / log, old, new)
    code, figures, stdout, _ = run(folder)
    assert code != 0
    assert stdout == ""
