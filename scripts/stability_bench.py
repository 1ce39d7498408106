#!/usr/bin/env python3
"""Loop gains of the element's amplifiers and the ramp buffer, at one corner."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from model_bench import STDCELLS, BenchError, read_figures, run_deck, statements  # noqa: E402

CELLS_DECK = "benches/stability.sp"
ELEMENT_DECK = "benches/stability_element.sp"
CELLS_FIGURES = ["readback_pm_deg", "readback_peaking_db", "buf_pm_deg", "a_gain_bottom_db",
                 "a_gain_middle_db", "a_gain_top_db"]
ELEMENT_FIGURES = ["pm_deg", "peaking_db", "loop_db"]
PHASES = ["rstn1", "seln1", "acq", "az", "ref", "wr1", "ena", "rd", "crst", "enk"]

# the element's loops: the amplifier opened (1 for A, 2 for K1) and the phase levels in
# the order of PHASES
LOOPS = {
    "cds": (1, [1, 0, 1, 0, 0, 1, 1, 0, 0, 0]),
    "a_az": (1, [1, 0, 1, 1, 1, 1, 1, 0, 0, 0]),
    "k1_az": (2, [1, 1, 0, 0, 0, 1, 1, 1, 1, 1]),
}

# each amplifier's output node, the new node for its own drains, its instance in the
# schematic, and its cascodes' inner nodes in the extracted netlist
SPLITS = [("y", "ya", "xa", ("xa_n2", "xa_p2")),
          ("k1out", "k1a", "xk1", ("xk1_n2", "xk1_p2"))]
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)
INCLUDE_CELLS = re.compile(r"^\.include\s+\$ROOT/(cells/\S+)", re.IGNORECASE)


def split_outputs(text):
    """The netlist with A's and K1's own drains inside pe_core moved off their output nodes.

    In a schematic the amplifier is an instance whose fourth node is its output; in an
    extracted netlist its output devices are the ones between the output node and the
    cascode inner nodes, and both the n and the p side must be found."""
    lines = statements(text)
    starts = [k for k, line in enumerate(lines) if (m := SUBCKT.match(line)) and m[1].lower() == "pe_core"]
    if len(starts) != 1:
        raise BenchError(f"the netlist defines pe_core {len(starts)} times")
    first = starts[0]
    last = next((k for k in range(first + 1, len(lines)) if lines[k].strip().lower().startswith(".ends")), None)
    if last is None:
        raise BenchError("pe_core has no .ends")

    body = lines[first + 1:last]
    nodes = {token.lower() for line in body if line[:1].lower() == "x" for token in line.split()[1:]}
    for output, opened, instance, inner in SPLITS:
        if opened in nodes:
            raise BenchError(f"pe_core already has a node {opened}")
        if output not in nodes:
            raise BenchError(f"pe_core has no node {output}")
        moved = set()
        for k, line in enumerate(body):
            tokens = line.split()
            if not tokens or tokens[0][:1].lower() != "x":
                continue
            if tokens[0].lower() == instance:
                if len(tokens) < 6 or tokens[4].lower() != output:
                    raise BenchError(f"{instance} does not drive {output} from its fourth node")
                tokens[4] = opened
                moved.update(inner)
            elif len(tokens) > 5 and "fet" in tokens[5].lower():
                drain, source = tokens[1].lower(), tokens[3].lower()
                sides = {drain, source}
                side = next((node for node in inner if sides == {output, node}), None)
                if side is None:
                    continue
                tokens[1 if drain == output else 3] = opened
                moved.add(side)
            else:
                continue
            body[k] = " ".join(tokens)
        if moved != set(inner):
            raise BenchError(f"the drains of {instance} on {output} were not found on both sides")
    return "\n".join(lines[:first + 1] + body + lines[last:]) + "\n"


def defined(text):
    return {m[1].lower() for line in text.splitlines() if (m := SUBCKT.match(line))}


def worst_margin(margins):
    """The smallest of the margins and the loop that has it."""
    if not margins:
        raise BenchError("no margin to pick the worst of")
    name = min(margins, key=margins.get)
    return name, margins[name]


def compose(root, deck, header, netlist, settings=()):
    """A deck with the corner's header, the opened netlist and the kit's cells; a cell
    file of the project's is kept where the netlist does not define its subcircuits."""
    lines = (root / deck).read_text().splitlines()
    have = defined(netlist.read_text())
    body = []
    for line in lines[1:]:
        if match := INCLUDE_CELLS.match(line):
            if defined((root / match[1]).read_text()) & have:
                continue
        body.append(line.replace("$ROOT", str(root)))
    stdcells = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), STDCELLS)
    head = [lines[0], f".include {header}", f".include {netlist}"]
    if "sky130_fd_sc_hd__buf_2" not in have:
        head.append(f".include {stdcells}")
    head += list(settings)
    return "\n".join(head + body) + "\n"


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        print(f"stability_bench: {missing} is not set", file=sys.stderr)
        return 2
    root = Path.cwd()
    try:
        opened = folder / "opened.spice"
        folder.mkdir(parents=True, exist_ok=True)
        opened.write_text(split_outputs(netlist.read_text()))
        figures = read_figures(run_deck(folder / "cells", compose(root, CELLS_DECK, header, opened)), CELLS_FIGURES)
        for loop, (amplifier, levels) in LOOPS.items():
            setting = f".param amplifier={amplifier} " + " ".join(f"{name}={level}" for name, level in zip(PHASES, levels))
            found = read_figures(run_deck(folder / loop, compose(root, ELEMENT_DECK, header, opened, [setting])),
                                 ELEMENT_FIGURES)
            figures[f"{loop}_pm_deg"] = found["pm_deg"]
            figures[f"{loop}_peaking_db"] = found["peaking_db"]
            figures[f"{loop}_loop_db"] = found["loop_db"]
        _, figures["az_pm_deg"] = worst_margin({loop: figures[f"{loop}_pm_deg"] for loop in ("a_az", "k1_az")})
        figures["k1_gain_db"] = figures.pop("k1_az_loop_db")
        del figures["a_az_loop_db"]
    except (BenchError, OSError) as error:
        print(f"stability_bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
