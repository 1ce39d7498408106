# CDS gain 4 % low on the drawn element

On the extracted element the CDS output rose by 75.0 codes a nanoampere at tt, against
about 79 on the schematic, and the model bench's block run gave a CDS gain of 0.956
against the pixel's drop (commit 09387c5). The extracted netlist held 3.34 fF from X to
Y and 3.51 fF from X to YS. Both sit across C_S while A integrates, so the gain is
C / (C_S + 6.9 fF). The two coupling capacitances came from the channel between the
capacitor array and the switch row, where X ran on the track between Y and YS over the
width of the array, and from A's input lines, which rose beside its output line to the
channel.

X now runs between VREF and a grounded track (the screen), with Y and YS above them, and
a grounded met2 line runs between each of A's input lines and its output line up to the
screen. The switch row moved up by one track pitch (0.7 um). The extracted element holds
0.40 fF from X to Y and 0.19 fF from X to YS (`signoff extract signoff/pe_core.toml
pe_core` at commit bc9e4d1), and the block run gives a CDS gain of 0.984 at tt and 0.982
at ff_hot (model bench at commit 74acde9). What remains below 1 is mostly the follower's
gain, since the gain is taken against the photodiode's own drop.
