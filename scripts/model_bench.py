#!/usr/bin/env python3
"""Real-number model against the transistors on the nine-level bench, at one corner."""

import math
import os
import re
import statistics
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from codes_report import RAMP, ReportError, endpoint_errors, read_codes, read_levels, read_span  # noqa: E402

LEVELS = 9
TABLE = 7
# the bench staircase's span, whose codes 0 and 256 bufstep steps at
DAC_ZERO, DAC_LSB = read_span(RAMP.read_text())
BUFSTEP_LOW, BUFSTEP_HIGH = DAC_ZERO, DAC_ZERO + 256 * DAC_LSB

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
LEVEL_PARAM = re.compile(r"\blevel(\d+)\s*=\s*(\S+)")
DECISION = re.compile(r"^\s*level_(low|high)(\d+)\s*=\s*(\S*)\s*$")
STDCELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
MODEL_SOURCES = ["model/pixel.sv", "model/cds.sv", "model/ramp_buffer.sv", "model/comparator.sv",
                 "model/olapex_model.sv", "rtl/conv_ctrl.sv", "benches/model/nine_level.sv"]


class BenchError(Exception):
    pass


def read_figures(text, names):
    """{name: value} for each of names from 'name = value' lines; every name must be there."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match[1] in names:
            try:
                value = float(match[2])
            except ValueError:
                raise BenchError(f"{match[1]} is not a number: {match[2]}") from None
            if not math.isfinite(value):
                raise BenchError(f"{match[1]} = {match[2]}")
            found[match[1]] = value
    if missing := [name for name in names if name not in found]:
        raise BenchError(f"no figure {missing[0]}")
    return found


def compose(deck, root, header, netlist, extra=()):
    """A deck of the project's with the corner's header and cells, as signoff runs it."""
    lines = Path(deck).read_text().splitlines()
    body = [line.replace("$ROOT", str(root)) for line in lines[1:]
            if not re.match(r"^\.include\s+\$ROOT/cells/", line)]
    end = max(k for k, line in enumerate(body) if line.strip().lower() == ".end")
    stdcells = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), STDCELLS)
    head = [lines[0], f".include {header}", f".include {netlist}", f".include {stdcells}"]
    return "\n".join(head + body[:end] + list(extra) + body[end:]) + "\n"


def run_deck(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    output = (folder / "run.log").read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice ended with {result.returncode} in {folder}")
    if errors := [line for line in output.splitlines() if line.lstrip().lower().startswith("error")]:
        raise BenchError(f"{folder}: {errors[0].strip()}")
    return output


def statements(text):
    """Lines of a netlist with their '+' continuations joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def bench_levels(deck):
    """The codes bench's photocurrents (nA), level0 to level8 of its .param lines."""
    found = {}
    for statement in statements(Path(deck).read_text()):
        if not statement.lower().startswith(".param"):
            continue
        for index, value in LEVEL_PARAM.findall(statement):
            try:
                found.setdefault(int(index), []).append(float(value))
            except ValueError:
                raise BenchError(f"{deck}: level{index} is not a number: {value}") from None
    levels = [found[index][0] if len(found.get(index, [])) == 1 else None for index in range(LEVELS)]
    if None in levels or len(found) != LEVELS:
        raise BenchError(f"{deck} does not set level0 to level{LEVELS - 1} once each")
    if any(high <= low for low, high in zip(levels, levels[1:])) or levels[0] <= 0:
        raise BenchError(f"{deck}: the levels do not rise from above zero")
    return levels


def table_levels(levels):
    """Photocurrents of the CDS block run: dark, half-way between bench levels, and half a
    step above the top one, so that every bench level lies between two of them."""
    half = lambda low, high: 0.5 * (levels[low] + levels[high])
    return [0.0, half(0, 1), half(1, 2), half(3, 4), half(5, 6), half(7, 8),
            levels[8] + 0.5 * (levels[8] - levels[7])]


def inverse(points, y):
    """x at y on a rising piecewise-linear table of (x, y), extended along its end segments."""
    k = 0
    while k < len(points) - 2 and y > points[k + 1][1]:
        k += 1
    (x0, y0), (x1, y1) = points[k], points[k + 1]
    return x0 + (x1 - x0) * (y - y0) / (y1 - y0)


def cds_stage(log):
    """Pixel capacitance, exposure and CDS transfer from the CDS block run's log."""
    names = (["ref_fall", "late_ref_fall", "wr_fall", "pd_span", "pd_early_7", "pd_late_7", "pd_dark", "vref_level"]
             + [f"level_{k}" for k in range(1, TABLE + 2)] + [f"y_{k}" for k in range(1, TABLE + 2)])
    figures = read_figures(log, names)
    currents = [figures[f"level_{k}"] * 1e-9 for k in range(1, TABLE + 1)]
    outputs = [figures[f"y_{k}"] for k in range(1, TABLE + 1)]
    if any(high <= low for low, high in zip(currents, currents[1:])):
        raise BenchError("the CDS run's photocurrents do not rise")
    if any(high <= low for low, high in zip(outputs, outputs[1:])):
        raise BenchError("the CDS outputs do not rise with the photocurrent")

    window = figures["wr_fall"] - figures["ref_fall"]
    short = figures["wr_fall"] - figures["late_ref_fall"]
    if not 0 < short < window:
        raise BenchError(f"the integration windows are {window * 1e9:.1f} ns and {short * 1e9:.1f} ns")
    drop = figures["pd_early_7"] - figures["pd_late_7"]
    if drop <= 0 or figures["pd_span"] <= 0:
        raise BenchError("the brightest pixel did not fall during integration")
    c_pd = currents[-1] * figures["pd_span"] / drop

    # the short element holds the charge of a long one; any charge taken outside the edges
    # scales with its own current, which the long table turns back into a window
    current = figures[f"level_{TABLE + 1}"] * 1e-9
    equal = inverse(list(zip(currents, outputs)), figures[f"y_{TABLE + 1}"])
    if abs(current - equal) < 1e-3 * current:
        raise BenchError("the short element's current equals the long one's, so it tells no exposure")
    exposure = window + (current * short - equal * window) / (equal - current)

    points = [(light * exposure / c_pd, output) for light, output in zip(currents, outputs)]
    gain = (points[-1][1] - points[0][1]) / (points[-1][0] - points[0][0])
    bows = [output - (points[0][1] + gain * (drop - points[0][0])) for drop, output in points]
    return {
        "c_pd": c_pd,
        "v_reset": figures["pd_dark"],
        "window": window,
        "exposure": exposure,
        "points": points,
        "gain": gain,
        "offset": points[0][1] - gain * points[0][0] - figures["vref_level"],
        "bow_lsb": max(bows, key=abs) / DAC_LSB,
    }


def mismatch_spread(log):
    """Offset sigma (LSB, at zero drop) and relative gain sigma of the elements of the
    mismatch run, from each element's decision level at a low and a high photocurrent."""
    decisions = {"low": {}, "high": {}}
    for line in log.splitlines():
        match = DECISION.match(line)
        if not match:
            continue
        try:
            value = float(match[3])
        except ValueError:
            raise BenchError(f"level_{match[1]}{match[2]} is not a number: {match[3]!r}") from None
        if not math.isfinite(value) or int(match[2]) in decisions[match[1]]:
            raise BenchError(f"level_{match[1]}{match[2]} is garbled or repeated")
        decisions[match[1]][int(match[2])] = value
    elements = sorted(decisions["low"])
    if sorted(decisions["high"]) != elements or len(elements) < 3:
        raise BenchError(f"the mismatch run decided {len(decisions['low'])} elements low and "
                         f"{len(decisions['high'])} high, three or more of each needed")
    light = read_figures(log, ["light_low_na", "light_high_na"])
    if not 0 <= light["light_low_na"] < light["light_high_na"]:
        raise BenchError("the mismatch run's high level is not above its low one")

    low = [decisions["low"][element] for element in elements]
    high = [decisions["high"][element] for element in elements]
    span = statistics.mean(high) - statistics.mean(low)
    if span <= 0:
        raise BenchError("the elements decide lower at the high level than at the low one")
    # the mean element's decision at zero drop, on the line through its two levels
    zero = statistics.mean(low) - span * light["light_low_na"] / (light["light_high_na"] - light["light_low_na"])
    gains = [(upper - lower) / span - 1 for lower, upper in zip(low, high)]
    offsets = [lower - statistics.mean(low) - gain * (statistics.mean(low) - zero) for lower, gain in zip(low, gains)]
    return {"samples": len(elements), "offset_sigma_lsb": statistics.stdev(offsets), "gain_sigma": statistics.stdev(gains)}


def window_starts(path):
    """Start codes of the nine windows, first conversion first, from the cosimulation's defines."""
    match = re.search(r"COSIM_STARTS\s*\{([^}]*)\}", Path(path).read_text())
    if not match:
        raise BenchError(f"{path} defines no COSIM_STARTS")
    starts = [int(word) for word in re.findall(r"8'd(\d+)", match[1])]
    if len(starts) != LEVELS:
        raise BenchError(f"{path} lists {len(starts)} window starts, not {LEVELS}")
    return starts


def ground_run(log):
    """The element's decision shift for its own ground (V/V) and its ground current (uA) at
    the end of K1's auto-zero and either side of its EOC, from the ground block run."""
    figures = read_figures(log, ["level_rise_v", "level_fall_v", "ground_step_v", "current_az_ua", "current_on_ua",
                                 "current_off_ua"])
    if figures["ground_step_v"] <= 0:
        raise BenchError(f"the ground run steps by {figures['ground_step_v']} V")
    if not figures["current_on_ua"] > figures["current_off_ua"] >= 0:
        raise BenchError(f"the element draws {figures['current_on_ua']} uA before its EOC and "
                         f"{figures['current_off_ua']} uA after, so it did not latch off")
    sensitivity = (figures["level_rise_v"] - figures["level_fall_v"]) / (2 * figures["ground_step_v"])
    return {"sensitivity": sensitivity, **{name: figures[name] for name in ("current_az_ua", "current_on_ua", "current_off_ua")}}


def parameters(cds, comparator, buffer, spread, ground):
    """The model's parameter lines from the block runs."""
    gain = 1 + (buffer["offset_hi_mv"] - buffer["offset_lo_mv"]) * 1e-3 / (BUFSTEP_HIGH - BUFSTEP_LOW)
    offset = buffer["offset_lo_mv"] * 1e-3 - (gain - 1) * BUFSTEP_LOW
    # bufstep's ends and middle are codes 0, 128 and 256 of the model's span
    bow = buffer["offset_mid_mv"] - 0.5 * (buffer["offset_lo_mv"] + buffer["offset_hi_mv"])
    slope = (comparator["delay_small_ns"] - comparator["delay_ns"]) / math.log(5)
    lines = [
        f"c_pd_ff {cds['c_pd'] * 1e15:.6f}",
        f"v_reset {cds['v_reset']:.6f}",
        f"exposure_ns {cds['exposure'] * 1e9:.4f}",
        f"window_ns {cds['window'] * 1e9:.4f}",
        f"comp_offset_mv {comparator['offset_mv']:.6f}",
        f"comp_delay_ns {comparator['delay_ns']:.4f}",
        f"comp_slope_ns {slope:.4f}",
        f"dac_zero_v {DAC_ZERO}",
        f"dac_lsb_mv {DAC_LSB * 1e3}",
        f"buf_gain {gain:.6f}",
        f"buf_offset_mv {offset * 1e3:.6f}",
        f"buf_bow_mv {bow:.6f}",
        f"buf_dead_ns {buffer['dead_ns']:.4f}",
        f"buf_tau_ns {buffer['tau_ns']:.4f}",
        f"offset_sigma_lsb {spread['offset_sigma_lsb']:.5f}",
        f"gain_sigma {spread['gain_sigma']:.7f}",
        f"ground_sensitivity {ground['sensitivity']:.5f}",
        f"current_az_ua {ground['current_az_ua']:.4f}",
        f"current_on_ua {ground['current_on_ua']:.4f}",
        f"current_off_ua {ground['current_off_ua']:.4f}",
    ]
    # the CDS table: the pixel's drop over the exposure against Y at the end of read-back
    lines += [f"cds_point {drop:.6f} {output:.6f}" for drop, output in cds["points"]]
    return lines


def read_stored(text):
    """Stored levels (V) by conversion, from the model's lines: conversion stored_v."""
    stored = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            conversion, level = int(words[0]), float(words[1])
        except (ValueError, IndexError):
            raise BenchError(f"stored-level line {number} is not 'conversion stored_v': {line.strip()}") from None
        if len(words) != 2 or not math.isfinite(level) or conversion in stored:
            raise BenchError(f"stored-level line {number} is garbled or repeated: {line.strip()}")
        stored[conversion] = level
    return stored


def stored_difference(levels, stored):
    """The model's stored level less the transistors' Y at read-back, level by level, in LSB."""
    differences = []
    for level in range(LEVELS):
        if "vs" not in levels.get((level, 1), {}) or level not in stored:
            raise BenchError(f"no stored level for level {level}")
        differences.append((stored[level] - levels[level, 1]["vs"]) / DAC_LSB)
    return differences


def max_error(currents, codes):
    points = []
    for level, current in enumerate(currents):
        if (level, 1) not in codes or codes[level, 1][1]:
            raise BenchError(f"level {level} latched no code")
        points.append((current, codes[level, 1][0]))
    return max(abs(error) for error in endpoint_errors(points)), [code for _, code in points]


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        corner = os.environ.get("SIGNOFF_CORNER", "")
    except KeyError as missing:
        print(f"model_bench: {missing} is not set", file=sys.stderr)
        return 2
    root = Path.cwd()
    try:
        # pixel and CDS stage between the codes bench's levels
        table = table_levels(bench_levels(root / "benches/codes.sp"))
        setting = ".param " + " ".join(f"level{k}={light:.6f}" for k, light in enumerate(table, 1))
        cds = cds_stage(run_deck(folder / "cds", compose(root / "benches/model/cds.sp", root, header, netlist, [setting])))

        # comparator and ramp buffer
        comparator = read_figures(run_deck(folder / "comparator", compose(root / "benches/compdelay.sp", root, header, netlist)),
                                  ["offset_mv", "delay_ns", "delay_small_ns"])
        buffer = read_figures(run_deck(folder / "buffer", compose(root / "benches/bufstep.sp", root, header, netlist)),
                              ["offset_lo_mv", "offset_mid_mv", "offset_hi_mv", "tau_ns", "dead_ns"])

        # the elements' spread, one mismatch sample an element
        spread = mismatch_spread(run_deck(folder / "mismatch", compose(root / "benches/model/mismatch.sp", root, header, netlist)))

        # the element's own ground and its current at latch-off
        ground = ground_run(run_deck(folder / "ground", compose(root / "benches/model/ground.sp", root, header, netlist)))

        params = folder / "model.par"
        params.write_text(f"# generated by scripts/model_bench.py (make model-params) from block runs at corner {corner}\n"
                          + "\n".join(parameters(cds, comparator, buffer, spread, ground)) + "\n")

        # the transistor nine-level conversion, which the model is compared with
        nine = read_levels(run_deck(folder / "nine", compose(root / "benches/codes.sp", root, header, netlist)))
        transistor_codes = read_codes((folder / "nine/codes.txt").read_text())
        if missing := [level for level in range(LEVELS) if "iph" not in nine.get((level, 1), {})]:
            raise BenchError(f"the nine-level run gives no photocurrent for level {missing[0]}")
        currents = [nine[level, 1]["iph"] for level in range(LEVELS)]

        # the same nine levels on the model
        starts = window_starts(root / "benches/cosim/codes.svh")
        (folder / "levels.txt").write_text("".join(f"{current * 1e9:.6f} {start}\n" for current, start in zip(currents, starts)))
        build = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-I", str(root / "benches/model"),
                                "-s", "nine_level", "-o", str(folder / "nine_level.vvp")]
                               + [str(root / source) for source in MODEL_SOURCES],
                               capture_output=True, text=True)
        if build.returncode != 0:
            raise BenchError(f"iverilog: {build.stderr.strip()}")
        model_run = subprocess.run(["vvp", "-n", "nine_level.vvp", "+model=model.par", "+levels=levels.txt",
                                    "+codes=model_codes.txt", "+stored=model_stored.txt"],
                                   cwd=folder, capture_output=True, text=True)
        (folder / "model.log").write_text(model_run.stdout + model_run.stderr)
        if model_run.returncode != 0 or "FATAL" in model_run.stdout + model_run.stderr:
            raise BenchError("the model's nine-level run failed, see model.log")
        model_codes = read_codes((folder / "model_codes.txt").read_text())
        stored = stored_difference(nine, read_stored((folder / "model_stored.txt").read_text()))

        transistor_error, transistor_list = max_error(currents, transistor_codes)
        model_error, model_list = max_error(currents, model_codes)
    except (BenchError, ReportError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    print("level  iph_nA  transistor  model  stored_lsb")
    for level, current in enumerate(currents):
        print(f"{level:5d} {current * 1e9:7.4f} {transistor_list[level]:11d} {model_list[level]:6d} {stored[level]:11.4f}")
    print(f"exposure_ns = {cds['exposure'] * 1e9:.2f}")
    print(f"c_pd_ff = {cds['c_pd'] * 1e15:.3f}")
    print(f"cds_gain = {cds['gain']:.5f}")
    print(f"cds_offset_mv = {cds['offset'] * 1e3:.3f}")
    print(f"cds_bow_lsb = {cds['bow_lsb']:.4f}")
    print(f"mismatch_samples = {spread['samples']}")
    print(f"offset_sigma_lsb = {spread['offset_sigma_lsb']:.4f}")
    print(f"gain_sigma = {spread['gain_sigma']:.6f}")
    print(f"ground_sensitivity = {ground['sensitivity']:.4f}")
    print(f"ground_shift_lsb_per_mv = {ground['sensitivity'] * 1e-3 / DAC_LSB:.4f}")
    print(f"current_az_ua = {ground['current_az_ua']:.3f}")
    print(f"current_on_ua = {ground['current_on_ua']:.3f}")
    print(f"current_off_ua = {ground['current_off_ua']:.3f}")
    print(f"transistor_err_lsb = {transistor_error:.4f}")
    print(f"model_err_lsb = {model_error:.4f}")
    print(f"agree_lsb = {abs(model_error - transistor_error):.4f}")
    print(f"stored_lsb = {max(abs(value) for value in stored):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
