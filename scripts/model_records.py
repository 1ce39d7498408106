#!/usr/bin/env python3
"""Linearity and element spread of the real-number model, from its make targets' records."""

import csv
import math
import statistics
import sys
from pathlib import Path

from codes_report import ReportError, endpoint_errors

CODES = 256
LIMIT_LSB = 1.5


def numbers(text, name, width):
    """Rows of `width` numbers from a whitespace-separated file, '#' lines skipped."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise ReportError(f"{name} line {number} is not numbers: {line.strip()}") from None
        if len(row) != width or not all(math.isfinite(value) for value in row):
            raise ReportError(f"{name} line {number} does not hold {width} finite numbers: {line.strip()}")
        rows.append(row)
    return rows


# linearity

def read_transitions(text):
    """Transition photocurrents T[0..255] and the codes seen, from lines: code transition_na seen."""
    transitions, seen = [None] * CODES, [False] * CODES
    for code, light, flag in numbers(text, "transition file", 3):
        if code != int(code) or not 0 <= code < CODES or flag not in (0, 1):
            raise ReportError(f"transition file holds code {code} seen {flag}")
        if transitions[int(code)] is not None:
            raise ReportError(f"transition file lists code {int(code)} twice")
        transitions[int(code)], seen[int(code)] = light, bool(flag)
    if None in transitions:
        raise ReportError(f"transition file has no line for code {transitions.index(None)}")
    return transitions, seen


def linearity(transitions):
    """DNL of codes 1 to 254 and end-point INL of transitions 1 to 255, in LSB.

    transitions[k] is the lowest input that gives code k or above; code 0 and code 255
    are open at one end, so they have no DNL.
    """
    if len(transitions) != CODES:
        raise ReportError(f"{len(transitions)} transitions, {CODES} expected")
    lsb = (transitions[255] - transitions[1]) / 254
    if not lsb > 0:
        raise ReportError("the last transition does not lie above the first")
    dnl = {k: (transitions[k + 1] - transitions[k]) / lsb - 1 for k in range(1, 255)}
    inl = {k: (transitions[k] - transitions[1]) / lsb - (k - 1) for k in range(1, 256)}
    return dnl, inl


def worst(values):
    """(key, value) of the largest magnitude, the first such key in order."""
    if not values:
        raise ReportError("no values to take the worst of")
    key = max(sorted(values), key=lambda k: abs(values[k]))
    return key, values[key]


def linearity_report(source, table):
    transitions, seen = read_transitions(Path(source).read_text())
    dnl, inl = linearity(transitions)
    missing = [code for code in range(CODES) if not seen[code]]
    below_dark = sum(1 for light in transitions[1:] if light < 0)

    with open(table, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["code", "transition_na", "dnl_lsb", "inl_lsb", "seen"])
        for code in range(CODES):
            writer.writerow([code, f"{transitions[code]:.9f}",
                             f"{dnl[code]:.4f}" if code in dnl else "",
                             f"{inl[code]:.4f}" if code in inl else "", int(seen[code])])

    dnl_code, dnl_worst = worst(dnl)
    inl_code, inl_worst = worst(inl)
    print(f"lsb_na = {(transitions[255] - transitions[1]) / 254:.6f}")
    print(f"worst_dnl_lsb = {dnl_worst:.4f}")
    print(f"worst_dnl_code = {dnl_code}")
    print(f"worst_inl_lsb = {inl_worst:.4f}")
    print(f"worst_inl_code = {inl_code}")
    print(f"missing_codes = {len(missing)}")
    print(f"transitions_below_dark = {below_dark}")
    if missing:
        print("missing: " + " ".join(str(code) for code in missing))


# spread

def read_spread(text):
    """{element: (shift_lsb, gain, [(light_na, code, overflow), ...])} from lines:
    element shift_lsb gain level light_na code overflow."""
    elements = {}
    for element, shift, gain, level, light, code, overflow in numbers(text, "spread file", 7):
        if (element != int(element) or level != int(level) or code != int(code) or not 0 <= code <= 255
                or overflow not in (0, 1)):
            raise ReportError(f"spread file holds element {element} level {level} code {code} overflow {overflow}")
        shift_lsb, gain_error, levels = elements.setdefault(int(element), (shift, gain, {}))
        if shift != shift_lsb or gain != gain_error:
            raise ReportError(f"element {int(element)} has two shifts or gains")
        if int(level) in levels:
            raise ReportError(f"element {int(element)} lists level {int(level)} twice")
        levels[int(level)] = (light, int(code), int(overflow))
    if not elements:
        raise ReportError("spread file holds no conversions")
    count = len(next(iter(elements.values()))[2])
    for element, (_, _, levels) in elements.items():
        if sorted(levels) != list(range(count)):
            raise ReportError(f"element {element} has levels {sorted(levels)}, expected 0 to {count - 1}")
    return {element: (shift, gain, [levels[k] for k in range(count)]) for element, (shift, gain, levels) in elements.items()}


def spread(elements):
    """Per element the worst end-point error, or None where a conversion overflowed; the
    sigma of the middle level's code over the elements that converted it."""
    worst_errors = {}
    for element, (_, _, conversions) in elements.items():
        if any(overflow for _, _, overflow in conversions):
            worst_errors[element] = None
            continue
        errors = endpoint_errors([(light, code) for light, code, _ in conversions])
        worst_errors[element] = max(abs(error) for error in errors)
    middle = [conversions[len(conversions) // 2] for _, _, conversions in elements.values()]
    middle_codes = [code for _, code, overflow in middle if not overflow]
    if len(middle_codes) < 2:
        raise ReportError("fewer than two elements converted the middle level")
    return worst_errors, statistics.stdev(middle_codes)


def spread_report(source, table):
    elements = read_spread(Path(source).read_text())
    worst_errors, middle_sigma = spread(elements)
    converted = [error for error in worst_errors.values() if error is not None]
    shifts = [shift for shift, _, _ in elements.values()]
    gains = [gain for _, gain, _ in elements.values()]
    levels = len(next(iter(elements.values()))[2])

    with open(table, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["element", "shift_lsb", "gain"] + [f"code_{k}" for k in range(levels)] + ["max_err_lsb"])
        for element in sorted(elements):
            shift, gain, conversions = elements[element]
            codes = [str(code) if not overflow else "overflow" for _, code, overflow in conversions]
            error = worst_errors[element]
            writer.writerow([element, f"{shift:.4f}", f"{gain:.7f}"] + codes + ["" if error is None else f"{error:.4f}"])

    print(f"elements = {len(elements)}")
    print(f"shift_sigma_lsb = {statistics.stdev(shifts):.4f}")
    print(f"gain_sigma = {statistics.stdev(gains):.6f}")
    print(f"mid_code_sigma_lsb = {middle_sigma:.4f}")
    print(f"lost_elements = {len(worst_errors) - len(converted)}")
    if converted:
        print(f"max_err_mean_lsb = {statistics.mean(converted):.4f}")
        print(f"max_err_worst_lsb = {max(converted):.4f}")
        print(f"max_err_over_1p5 = {sum(1 for error in converted if error > LIMIT_LSB)}")


def main(argv):
    reports = {"linearity": linearity_report, "spread": spread_report}
    if len(argv) != 4 or argv[1] not in reports:
        print("usage: model_records.py linearity|spread RECORD TABLE_CSV", file=sys.stderr)
        return 2
    try:
        reports[argv[1]](argv[2], argv[3])
    except (ReportError, OSError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
