#!/usr/bin/env python3
"""Real-number model against the transistors on the nine-level bench, at one corner."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from codes_report import ReportError, endpoint_errors, read_codes, read_levels  # noqa: E402

TICK = 50e-9
CYCLE_START = 150e-9
CYCLE = 6.75e-6
REF_OPENS, HOLD = 13, 94
# the pixel is sampled a few nanoseconds after the edges that REF and WR take from the logic
EDGE = 4e-9
LEVELS = 9
DAC_ZERO, DAC_LSB = 0.49, 2.5e-3
BUFSTEP_LOW, BUFSTEP_HIGH = 0.49, 1.13

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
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


def pixel_measures():
    """Pixel 1's node a few nanoseconds after REF opens and after the hold, each level."""
    lines = []
    for level in range(LEVELS):
        start = CYCLE_START + level * CYCLE
        lines.append(f".meas tran pdref_{level} find v(PD1) at={start + REF_OPENS * TICK + EDGE:.6e}")
        lines.append(f".meas tran pdhold_{level} find v(PD1) at={start + HOLD * TICK + EDGE:.6e}")
    return lines


def window_starts(path):
    """Start codes of the nine windows, first conversion first, from the cosimulation's defines."""
    match = re.search(r"COSIM_STARTS\s*\{([^}]*)\}", Path(path).read_text())
    if not match:
        raise BenchError(f"{path} defines no COSIM_STARTS")
    starts = [int(word) for word in re.findall(r"8'd(\d+)", match[1])]
    if len(starts) != LEVELS:
        raise BenchError(f"{path} lists {len(starts)} window starts, not {LEVELS}")
    return starts


def parameters(nine_log, comparator, buffer):
    """The model's parameter lines from the three block runs."""
    levels = read_levels(nine_log)
    pixel = read_figures(nine_log, [f"pd{kind}_{level}" for level in range(LEVELS) for kind in ("ref", "hold")])
    integration = (HOLD - REF_OPENS) * TICK
    currents = [levels[level, 1]["iph"] for level in range(LEVELS)]
    drops = [pixel[f"pdref_{level}"] - pixel[f"pdhold_{level}"] for level in range(LEVELS)]
    if min(drops) <= 0:
        raise BenchError("a pixel level did not fall during integration")
    # charge over drop, from the brightest level, where the samples' own errors count least
    c_pd = currents[-1] * integration / drops[-1]
    v_reset = pixel["pdref_0"] + currents[0] * (REF_OPENS - 10) * TICK / c_pd
    gain = 1 + (buffer["offset_hi_mv"] - buffer["offset_lo_mv"]) * 1e-3 / (BUFSTEP_HIGH - BUFSTEP_LOW)
    offset = buffer["offset_lo_mv"] * 1e-3 - (gain - 1) * BUFSTEP_LOW
    # bufstep's ends and middle are codes 0, 128 and 256 of the model's span
    bow = buffer["offset_mid_mv"] - 0.5 * (buffer["offset_lo_mv"] + buffer["offset_hi_mv"])
    slope = (comparator["delay_small_ns"] - comparator["delay_ns"]) / math.log(5)
    lines = [
        f"c_pd_ff {c_pd * 1e15:.6f}",
        f"v_reset {v_reset:.6f}",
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
    ]
    # the CDS table: the level's charge over c_pd, against Y at the end of read-back
    for level in range(LEVELS):
        lines.append(f"cds_point {currents[level] * integration / c_pd:.6f} {levels[level, 1]['vs']:.6f}")
    return lines, currents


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
        # transistor nine-level conversion, with pixel 1's node sampled for the pixel's capacitance
        nine = run_deck(folder / "nine", compose(root / "benches/codes.sp", root, header, netlist, pixel_measures()))
        transistor_codes = read_codes((folder / "nine/codes.txt").read_text())

        # comparator and ramp buffer
        comparator = read_figures(run_deck(folder / "comparator", compose(root / "benches/compdelay.sp", root, header, netlist)),
                                  ["offset_mv", "delay_ns", "delay_small_ns"])
        buffer = read_figures(run_deck(folder / "buffer", compose(root / "benches/bufstep.sp", root, header, netlist)),
                              ["offset_lo_mv", "offset_mid_mv", "offset_hi_mv", "tau_ns", "dead_ns"])

        lines, currents = parameters(nine, comparator, buffer)
        params = folder / "model.par"
        params.write_text(f"# generated by scripts/model_bench.py (make model-params) from block runs at corner {corner}\n"
                          + "\n".join(lines) + "\n")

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
                                    "+codes=model_codes.txt"], cwd=folder, capture_output=True, text=True)
        (folder / "model.log").write_text(model_run.stdout + model_run.stderr)
        if model_run.returncode != 0 or "FATAL" in model_run.stdout + model_run.stderr:
            raise BenchError("the model's nine-level run failed, see model.log")
        model_codes = read_codes((folder / "model_codes.txt").read_text())

        transistor_error, transistor_list = max_error(currents, transistor_codes)
        model_error, model_list = max_error(currents, model_codes)
    except (BenchError, ReportError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    print("level  iph_nA  transistor  model")
    for level, current in enumerate(currents):
        print(f"{level:5d} {current * 1e9:7.4f} {transistor_list[level]:11d} {model_list[level]:6d}")
    print(f"transistor_err_lsb = {transistor_error:.4f}")
    print(f"model_err_lsb = {model_error:.4f}")
    print(f"agree_lsb = {abs(model_error - transistor_error):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
