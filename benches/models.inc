.subckt photodiode PD VSS LEVEL scale=1n
* photocurrent of scale amperes for each volt on LEVEL
gphoto PD VSS LEVEL 0 {scale}
cjunction PD VSS 20f
.ends photodiode

.include ramp.inc

.subckt ramp_dac B7 B6 B5 B4 B3 B2 B1 B0 OUT zero={ramp_zero} lsb={ramp_lsb}
abits [B7 B6 B5 B4 B3 B2 B1 B0] [v7 v6 v5 v4 v3 v2 v1 v0] ramp_dac_bit
.model ramp_dac_bit dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=1n t_fall=1n
bstair stair 0 v = {zero} + {lsb} * (128*v(v7) + 64*v(v6) + 32*v(v5) + 16*v(v4)
+ + 8*v(v3) + 4*v(v2) + 2*v(v1) + v(v0))
rsource stair OUT 1k
.ends ramp_dac

.subckt reference OUT level=0.5
vlevel source 0 {level}
rsource source OUT 200
.ends reference

* timing mark for the logic's clock
* a sawtooth that jumps to VDD at each edge, so that the edge is its only breakpoint;
* a pulse has two corners an edge, and each costs about ten time steps
.subckt clock OUT period=50n delay=0.7n
vmark OUT 0 pwl(0 {vdd} {period} 0) td={delay} r=0
.ends clock
