import math
import re
import sys
from pathlib import Path

STARTED = "[INFO DRT-0194] Start detail routing."
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ROUTED = "[INFO DRT-0198] Complete detail routing."
SLACK = re.compile(r"worst slack (max|min) (\S+)")


class ReportError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None


def route_violations(text):
    for line in text.splitlines():
        if "Number of violations" not in line:
            continue
        match = VIOLATIONS.fullmatch(line.strip())
        if not match:
            raise ReportError(f"unreadable violation count: {line.strip()!r}")

    # the router runs again after an antenna repair, and its last run's last pass stands
    if STARTED not in text:
        raise ReportError("the detailed router did not start")
    last = text.split(STARTED)[-1]
    counts = [int(count) for count in VIOLATIONS.findall(last)]
    if not counts:
        raise ReportError("the detailed router reported no violation count")
    if ROUTED not in last.split("Number of violations")[-1]:
        raise ReportError("the detailed router did not complete")
    return counts[-1]


def worst_slacks(text, corner):
    if f"corner {corner}" not in text.splitlines():
        raise ReportError(f"the timing report is not of the {corner} corner")
    slacks = {}
    for line in text.splitlines():
        # a constraint that names nothing is only a warning to the timer
        if line.startswith(("[WARNING", "[ERROR")):
            raise ReportError(f"the timer warned at the {corner} corner: {line.strip()!r}")
        if not line.strip().startswith("worst slack"):
            continue
        match = SLACK.fullmatch(line.strip())
        if not match:
            raise ReportError(f"unreadable slack: {line.strip()!r}")
        side, value = match.groups()
        try:
            slack = float(value)
        except ValueError:
            raise ReportError(f"unreadable slack: {line.strip()!r}") from None
        # an unconstrained design reports INF
        if not math.isfinite(slack):
            raise ReportError(f"no timed path at the {corner} corner: {line.strip()!r}")
        if side in slacks:
            raise ReportError(f"two {side} slacks at the {corner} corner")
        slacks[side] = slack
    for side in ("max", "min"):
        if side not in slacks:
            raise ReportError(f"no {side} slack at the {corner} corner")
    return slacks["max"], slacks["min"]


def figures(route_log, slow_log, fast_log):
    violations = route_violations(read(route_log))
    slow = worst_slacks(read(slow_log), "slow")
    fast = worst_slacks(read(fast_log), "fast")
    return {
        "route_violations": violations,
        "setup_slack_ns": min(slow[0], fast[0]),
        "hold_slack_ns": min(slow[1], fast[1]),
    }


def main(arguments):
    if len(arguments) != 3:
        print("usage: report.py ROUTE_LOG SLOW_TIMING_LOG FAST_TIMING_LOG", file=sys.stderr)
        return 2
    try:
        found = figures(*arguments)
    except ReportError as error:
        print(f"report: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
