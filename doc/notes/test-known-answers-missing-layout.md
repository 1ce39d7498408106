# Known-answer runs counted a missing layout as voided

scripts/known_answers.sh copies the tracked files, applies a patch that breaks one
bench's measure, and counts the case as voided when the row gets no value. Once pe_core
had its layout key, every bench that simulates pe_core stopped in the copy on "there is
no file build/layout/pe_core.gds", before any deck ran, so its row got no value and the
case read as voided. A run of all eleven cases took 2.5 minutes.

The script now builds the layout and the cosimulated logic in each copy, and counts a
case as voided only when the row has no value and a run log holds the deck's own "error:"
line, so a run that stops for any other reason is a miss. Each case then prints the
check's message.
