#!/usr/bin/env python3
"""End-point code error of a conversion bench, from the deck's log and the logic's code file."""

import math
import os
import re
import sys
from pathlib import Path

RAMP = Path(__file__).resolve().parents[1] / "benches" / "ramp.inc"

GROUPING = {"codes": "pixel", "main9": "pixel", "frame": "frame"}

LEVEL = re.compile(r"^\s*(iph|vs)_(\d+)_(\d+)\s*=\s*(\S+)\s*$")
SPAN = re.compile(r"^\.param\s+ramp_zero=(\S+)\s+ramp_lsb=(\S+)\s*$", re.MULTILINE)
SUFFIX = {"m": 1e-3, "u": 1e-6}


class ReportError(Exception):
    pass


def read_span(text):
    """(code 0 in volts, volts a code) from the ramp's '.param ramp_zero=X ramp_lsb=Y' line."""
    lines = SPAN.findall(text)
    if len(lines) != 1:
        raise ReportError(f"the ramp span is given {len(lines)} times, not once")
    values = []
    for word in lines[0]:
        scale = SUFFIX.get(word[-1:], 1.0)
        try:
            values.append(float(word[:-1] if scale != 1.0 else word) * scale)
        except ValueError:
            raise ReportError(f"ramp span value {word} is not a number") from None
    zero, lsb = values
    if not (math.isfinite(zero) and math.isfinite(lsb) and lsb > 0):
        raise ReportError(f"ramp span {zero} V and {lsb} V a code is not a span")
    return zero, lsb


def read_levels(text):
    """{(frame, pixel): {'iph': amps, 'vs': volts}} from the lines iph_F_P = X and vs_F_P = X."""
    levels = {}
    for line in text.splitlines():
        match = LEVEL.match(line)
        if not match:
            continue
        kind, frame, pixel, value = match[1], int(match[2]), int(match[3]), match[4]
        try:
            number = float(value)
        except ValueError:
            raise ReportError(f"{kind}_{frame}_{pixel} is not a number: {value}") from None
        if not math.isfinite(number):
            raise ReportError(f"{kind}_{frame}_{pixel} = {value}")
        levels.setdefault((frame, pixel), {})[kind] = number
    return levels


def read_codes(text):
    """{(frame, pixel): (code, overflow)} from the logic's lines: frame pixel code overflow time_ns."""
    codes = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            frame, pixel, code, overflow = (int(word) for word in words[:4])
            float(words[4])
        except (ValueError, IndexError):
            raise ReportError(f"code file line {number} is not 'frame pixel code overflow time_ns': {line.strip()}") from None
        if len(words) != 5 or not 0 <= code <= 255 or overflow not in (0, 1):
            raise ReportError(f"code file line {number} is out of range: {line.strip()}")
        if (frame, pixel) in codes:
            raise ReportError(f"code file line {number} latches frame {frame} pixel {pixel} twice")
        codes[frame, pixel] = (code, overflow)
    return codes


def endpoint_errors(points):
    """Errors of (x, code) points from the line through the lowest-x and highest-x points."""
    if len(points) < 3:
        raise ReportError(f"an end-point fit needs three points or more, not {len(points)}")
    ordered = sorted(points)
    (x_first, y_first), (x_last, y_last) = ordered[0], ordered[-1]
    if x_last == x_first:
        raise ReportError("the end points of the fit have the same photocurrent")
    slope = (y_last - y_first) / (x_last - x_first)
    return [y - (y_first + slope * (x - x_first)) for x, y in points]


def report(bench, folder):
    if bench not in GROUPING:
        raise ReportError(f"no grouping is known for bench {bench}")
    log, code_file = Path(folder, "run.log"), Path(folder, "codes.txt")
    for path in (log, code_file):
        if not path.is_file():
            raise ReportError(f"{path} is missing")
    levels = read_levels(log.read_text(errors="replace"))
    if not levels:
        raise ReportError(f"{log} holds no photocurrent levels")
    codes = read_codes(code_file.read_text(errors="replace"))
    if missing := [key for key, level in levels.items() if "iph" not in level]:
        raise ReportError(f"no photocurrent for frame {missing[0][0]} pixel {missing[0][1]}")

    converted = {key: codes[key][0] for key in levels if key in codes and codes[key][1] == 0}
    print(f"converted = {len(converted)}")
    if len(converted) < len(levels):
        lost = sorted(set(levels) - set(converted))
        raise ReportError(f"{len(lost)} of {len(levels)} conversions latched no code, first frame {lost[0][0]} pixel {lost[0][1]}")

    zero, lsb = read_span(RAMP.read_text())
    groups = {}
    for (frame, pixel) in sorted(levels):
        groups.setdefault(pixel if GROUPING[bench] == "pixel" else frame, []).append((frame, pixel))
    worst = 0.0
    print("frame pixel  iph_nA   cds_codes  code  error_lsb")
    for members in groups.values():
        errors = endpoint_errors([(levels[key]["iph"], converted[key]) for key in members])
        for key, error in zip(members, errors):
            analog = (levels[key]["vs"] - zero) / lsb if "vs" in levels[key] else math.nan
            print(f"{key[0]:5d} {key[1]:5d} {levels[key]['iph'] * 1e9:7.4f} {analog:11.2f} {converted[key]:5d} {error:10.3f}")
            worst = max(worst, abs(error))
    print(f"max_err_lsb = {worst:.4f}")


def main(argv):
    if len(argv) != 2:
        print("usage: codes_report.py BENCH (reads run.log and codes.txt in $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("codes_report: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        report(argv[1], folder)
    except ReportError as error:
        print(f"codes_report: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
