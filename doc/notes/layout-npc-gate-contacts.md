# npc short of the end gate contacts of a chain

layout/pe_core.py drew one npc strip along a chain's contact bars, 0.1 um beyond its first
and last gate. A gate under 0.27 um long gets a 0.27 um contact pad centred on it, so at
a chain end with a 0.15 um gate the licon came 0.01 um closer to the strip's end, and npc
enclosed it by 0.09 um against the 0.1 um of licon.15. pe_core had 15 such contacts
(commit e750480).

The sign-off's KLayout deck checks npc around poly licons only inside areaid:core
(licon.6), and Magic's rules did not report them, so every sign-off run passed DRC.

The strip now also reaches 0.1 um beyond the chain's first and last licon. No device or
net changed, and the layout is otherwise the same. scripts/layout_rules.py checks
licon.15 on the drawn cell in CI (`make layout-rules`). It lists the 15 contacts at
0.090 um on the layout of commit e750480 and none on the present one (commit 29bcfe2).
The kit's sky130A.lydrc with its front-end rules turned on agrees: 15 licon.15 errors
before, none after.
