# Model converted nothing on its first run

The first nine-level run of the real-number model latched an overflow for every level.
The model's files had no timescale, so Icarus gave them its default unit of 1 s, and the
comparator's delay of 18 (meant as ns) put EOC's fall long after COMP had fallen. Every
model file now starts with `timescale 1ns / 1ps, as the logic does.

The first parameter reader matched names with a case statement on a string, which
Icarus 13 compiled into comparisons of mismatched widths ("%cmp/u operand width
mismatch"), so no name matched and the reader took the next line's number as a name. The
reader now takes each line with $fgets and $sscanf and compares names with ==.

At ff_hot the model placed level 2 of the codes bench at code 75 where the transistors
gave 76: with the buffer's bow included (buf_bow_mv), the model's ramp at code 76 lies
0.004 mV above the threshold, so the level sits on a code edge to within what the block
runs resolve. The agreement there is 0.085 LSB against the limit of 0.3 (model bench,
`signoff sim signoff/olapex.toml model --corner ff_hot` at commit 10ce190); before the
bow was added it was the same 0.085 LSB with the level 0.03 LSB from the edge.

The model bench's first transistor run stopped at once with "unknown subckt
sky130_fd_sc_hd__buf_2": signoff hands a command bench only the cells it lists, and the
logic harness's phase buffers are kit cells. The bench now includes the kit's
sky130_fd_sc_hd SPICE library in each deck it composes.
