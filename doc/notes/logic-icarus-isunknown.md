# Reset test passed an unknown output

Icarus 13 evaluates $isunknown wrongly on some concatenations wider than 32 bits, so the
reset test could miss an X. The test now XOR-reduces the outputs and compares the result
with 1'bx using ===.
