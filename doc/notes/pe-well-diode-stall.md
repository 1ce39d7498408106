# Transient stalled at pixel reset

With the kit's p-well to deep n-well diode model on COL, the transient stopped with
"timestep too small" at the first reset. While pe_core had no layout, the junction stood
in its schematic as a fixed 12 fF capacitor from COL to VDD, its capacitance at 1 V of
reverse bias. The drawn element replaces it. Magic's extraction of the layout gives no
diode there, only capacitance (5.3 fF from COL to VDD in all, wiring included, from
`signoff extract signoff/pe_core.toml pe_core`). The junction's leakage is not modelled.
