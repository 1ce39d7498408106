#!/usr/bin/env python3
"""Code shift of a row of elements on a resistive ground rail, from the model's array record."""

import csv
import sys
from pathlib import Path

from codes_report import ReportError
from model_records import numbers, worst

# the element's ground may move this much between K1's auto-zero and its decision, and its
# decision level this much, the bound of the project's own supply-step rows
BUDGET_MV = 0.75
BUDGET_LSB = 0.25
ARRANGEMENTS = {1: "bright far", 0: "bright at tap"}


def read_array(text):
    """{(resistance, bright_far): {element: (light_na, code, overflow, shift_lsb, excursion_mv)}}
    from lines: resistance bright_far element light_na code overflow shift_lsb excursion_mv."""
    groups = {}
    for resistance, far, element, light, code, overflow, shift, excursion in numbers(text, "array record", 8):
        if (far not in (0, 1) or element != int(element) or element < 0 or code != int(code) or not 0 <= code <= 255
                or overflow not in (0, 1) or resistance < 0):
            raise ReportError(f"array record holds resistance {resistance} arrangement {far} element {element} "
                              f"code {code} overflow {overflow}")
        group = groups.setdefault((resistance, int(far)), {})
        if int(element) in group:
            raise ReportError(f"array record lists element {int(element)} twice at {resistance} ohm")
        group[int(element)] = (light, int(code), int(overflow), shift, excursion)
    if not groups:
        raise ReportError("array record holds no conversions")
    count = len(next(iter(groups.values())))
    for (resistance, far), group in groups.items():
        if sorted(group) != list(range(count)):
            raise ReportError(f"array record has elements {min(group)} to {max(group)} ({len(group)}) at {resistance} ohm, "
                              f"arrangement {far}, where {count} are expected")
    for far in {far for _, far in groups}:
        if (0.0, far) not in groups:
            raise ReportError(f"array record has no conversion at 0 ohm for arrangement {far}")
    return groups


def shifts(groups):
    """Per resistance and arrangement: the worst code shift against 0 ohm with its element, the
    worst level shift (LSB), the worst ground excursion (mV) and the elements lost to overflow."""
    table = {}
    for (resistance, far), group in groups.items():
        reference = groups[0.0, far]
        moved, lost = {}, 0
        for element, (light, code, overflow, _, _) in group.items():
            if light != reference[element][0]:
                raise ReportError(f"element {element} has another photocurrent at {resistance} ohm than at 0 ohm")
            if overflow or reference[element][2]:
                lost += 1
            else:
                moved[element] = code - reference[element][1]
        element, code_shift = worst(moved) if moved else (None, 0)
        table[resistance, far] = {
            "code_shift": code_shift,
            "element": element,
            "level_shift_lsb": worst({k: row[3] for k, row in group.items()})[1],
            "excursion_mv": worst({k: row[4] for k, row in group.items()})[1],
            "lost": lost,
        }
    return table


def largest_resistance(table, budget=BUDGET_MV, figure="excursion_mv"):
    """The segment resistance at which the row's worst figure (the ground excursion, or the
    level shift) reaches the budget, interpolated between the two resistances of the sweep
    that bracket it."""
    excursions = {}
    for (resistance, _), row in table.items():
        excursions[resistance] = max(excursions.get(resistance, 0.0), abs(row[figure]))
    sweep = sorted(excursions)
    for low, high in zip(sweep, sweep[1:]):
        if excursions[low] > budget:
            break
        if excursions[high] > budget:
            return low + (high - low) * (budget - excursions[low]) / (excursions[high] - excursions[low])
    raise ReportError(f"no resistance of the sweep ({sweep[0]} to {sweep[-1]} ohm) brings the row's worst {figure} "
                      f"from within {budget} to over it")


def report(source, output):
    groups = read_array(Path(source).read_text())
    table = shifts(groups)
    elements = len(next(iter(groups.values())))

    with open(output, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["r_ohm", "bright_far", "worst_code_shift", "worst_code_element", "worst_level_shift_lsb",
                         "worst_excursion_mv", "lost"])
        for resistance, far in sorted(table):
            row = table[resistance, far]
            writer.writerow([resistance, far, row["code_shift"], "" if row["element"] is None else row["element"],
                             f"{row['level_shift_lsb']:.4f}", f"{row['excursion_mv']:.4f}", row["lost"]])

    print(f"elements = {elements}")
    print("ground tapped at element 0's end")
    print(" r_ohm  worst_code_shift  arrangement    level_shift_lsb  excursion_mv  lost")
    for resistance in sorted({resistance for resistance, _ in table}):
        rows = {far: table[resistance, far] for far in sorted(ARRANGEMENTS) if (resistance, far) in table}
        far = max(sorted(rows, reverse=True),
                  key=lambda key: (abs(rows[key]["code_shift"]), abs(rows[key]["level_shift_lsb"])))
        row = rows[far]
        excursion = max(abs(entry["excursion_mv"]) for entry in rows.values())
        print(f"{resistance:6.3f} {row['code_shift']:17d}  {ARRANGEMENTS[far]:13s} {row['level_shift_lsb']:16.3f} "
              f"{excursion:13.4f} {sum(entry['lost'] for entry in rows.values()):5d}")
    print(f"budget_mv = {BUDGET_MV}")
    print(f"largest_r_ohm = {largest_resistance(table):.5f}")
    print(f"budget_lsb = {BUDGET_LSB}")
    print(f"largest_r_ohm_for_level = {largest_resistance(table, BUDGET_LSB, 'level_shift_lsb'):.5f}")


def main(argv):
    if len(argv) != 3:
        print("usage: model_array.py RECORD TABLE_CSV", file=sys.stderr)
        return 2
    try:
        report(argv[1], argv[2])
    except (ReportError, OSError) as error:
        print(f"model_array: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
