Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and
who had only the requirements and the plan. They worked concrete cases through it
by hand and reported only faults they could show. Each fault was fixed in the
plan. The table keeps the failing case, its severity, the fix and the test or run
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The comparator delay was specified for a rising ramp, but the comparator
       decides on a falling one. Z would start below VQ1, the latch would fire on
       the first ramp level and the delay would come out negative.
     - high
     - The ramp falls and the counter counts down, so Z stays above VQ1 and every
       junction on Z stays reverse biased. The delay is measured with the ramp
       moving toward the stored level.
     - compdelay at every corner
   * - 2
     - The latch-off and EOC gate were armed during K1's auto-zero. K2 then
       saturates on its own offset and EOC can fall before the ramp starts,
       storing one code for every level.
     - high
     - ENK enables K1 and K2. COMP arms the latch-off and the EOC gate one tick
       after CONV, with the ramp settled at its start code, and K2 is held in the
       not-crossed state while COMP is low.
     - fpn (30 mismatch samples, early EOC flag), frame, and the logic test case
       in which the ramp starts after CONV
   * - 3
     - With one cascode bias for A, K1 and K2, K1 runs at about 65 dB, sits at a
       knee one code before the crossing and needs 21 to 26 ns to recover.
     - high
     - K1 has its own cascode-gate bias (VCP1, VCN1) that holds its gain at 35 to
       46 dB.
     - compdelay at every corner; stability prints K1's gain
   * - 4
     - A minimum-length reset pfet leaks 50 to 200 pA at ff_hot, which bends the
       transfer by 2 to 9 LSB after the end-point fit.
     - high
     - Reset pfet_01v8 with L of 1 um or more; PD-node leakage under 1 pA at
       ff_hot.
     - pdleak at every corner; codes and frame at ff_hot
   * - 5
     - The model agreement compares two figures built from integer codes, so a
       0.1 LSB difference can flip a code and move the maximum error by 1 LSB.
     - high
     - The model takes A's transfer at the nine photocurrents as a table and the
       comparator threshold to 0.02 LSB, and its bench places its levels near
       code centres.
     - model at every corner (the codes bench's levels, and compdelay's threshold
       to 1/256 LSB); 0, 0, 0 and 0.085 LSB in the CI runs at commits 41115e5
       and 3d2d618
   * - 6
     - Full scale lay above the ramp's top code, so a level near full scale
       clipped and the end-point fit missed the middle levels by 2 to 5 LSB.
     - medium
     - Code 0 at VREF - 4 LSB (0.49 V), code 255 at 1.1275 V, bench levels
       between codes 15 and 240 at typical.
     - frame and main9 levels; codes bench levels
   * - 7
     - The fixed-pattern figure included the shared ramp buffer's offset, which
       is common to the array.
     - medium
     - fpn reads the decision level at the element's own RAMP input.
     - fpn
   * - 8
     - With a down-counter, subtracting the synchroniser latency stores 124 for a
       crossing at 128 and wraps codes 0 to 3 to 252 to 255. The last codes of a
       ramp are lost because EOC arrives after the count ends.
     - low
     - Store the counter plus its latency, saturated to 0..255, run three ticks
       past the last code, EOC at least 5 ns before a clock edge.
     - logic test cases at codes 0, 1, 254 and 255 (the directed testbench and the
       logic bench around the model); main9
   * - 9
     - The nine-level bench on four pixels runs 10 to 30 minutes of CPU, against
       a 30 minute bench time-out.
     - low
     - main9 allows 60 minutes.
     - main9 run time recorded in the results
   * - 10
     - The code-error budget had no margin, because rounding to integer codes
       takes up to 1 LSB of the end-point figure.
     - medium
     - Analog curvature budget of 0.3 LSB (isolated follower body, long reset, A
       at 60 dB or more over its range), levels at code centres of the typical
       transfer.
     - codes at every corner, with each level's analog CDS output printed in
       codes beside its code
   * - 11
     - A complementary input pair in the ramp buffer hands over from one pair to
       the other in mid-range. With the pairs' offsets of opposite sign, the ramp
       shifts by about 1 LSB there, which no end-point fit removes, and no row
       sees it because the code-error runs have no mismatch.
     - medium
     - The buffer uses a native nfet input pair alone, which covers the whole
       ramp, so there is no hand-over.
     - bufbend, a row of the project's own: the buffer's static bend over the
       ramp in 10 mismatch samples at most 0.1 LSB; bufstep prints the bend at
       every corner

Review of the first cut
-----------------------

The first cut was read as netlists and benches, a clean clone was run through CI, and
the amplifier loops' AC data were written out at tt. Each finding has its row and the
run that shows it fixed.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - compdelay centred its step on the level at which EOC fell during a slow fall, which
       lies past the static threshold by the ramp rate times the decision time, so the
       delay read short (24.2 ns at ss_hot, estimated 1 to 2 ns short). The EOC wire load
       was missing.
     - high
     - The static threshold is found by bisection on held levels to 1/256 LSB, the 1 LSB
       step is placed about it, the centring error is printed and a centring over 0.25 LSB
       voids the run; EOC carries the 10 fF wire of the element benches. On the same
       circuit the new bench read 2.8 to 5.2 ns longer than the old one.
     - compdelay at every corner, with its centring error printed
   * - 13
     - ss_hot left 0.8 ns for layout, and each femtofarad on k1out costs about 1 to 1.5 ns.
     - high
     - K1 runs at 12 to 20 uA with lvt loads of W = 8 um and L = 0.5 um, and its input at
       L = 0.3 um; on the schematic compdelay gave 16.0 ns at ss_hot and 11.8 to 13.9 ns at
       the other locked and the crossed corners. k1out is drawn on li alone, with 1.64 fF
       of wiring, and the extracted element gives 14.3 to 18.7 ns at the locked corners in
       the sign-off at commit 2e7c96c, and 13.6 to 16.7 ns at the crossed corners.
     - compdelay on the schematic at the locked and crossed corners, then on the
       extracted element at every corner
   * - 14
     - The A loops peaked by 21 dB near 200 kHz with a phase swing of about 230 deg, and
       the printed margins were wrapped readings past it. bias_gen's own loop was never
       shown and the read-back loop was never built.
     - high
     - The pfet load lines are made in each element (pe_bias), so no element loop passes
       through the generator. The load copy at each opened loop's far end shared the
       stage's bias lines and fed its amplified signal back through them, which turned
       the loop's phase into a lead of up to 300 deg; each copy's output is now held at
       AC ground. Margins are read at the last 0 dB crossing from the phase unwrapped from
       1 kHz, with the peaking printed beside each, and no loop peaks. The read-back loop
       has its own row. biasloop shows the constant-gm core's loop gain (below -6.6 dB at
       every frequency and corner) and a kick on each line, which recovers without
       swinging back.
     - stability and biasloop at every corner; noise
   * - 15
     - startup, compdelay and stability echoed "error" on a failed known answer and still
       printed their figure.
     - medium
     - A failed check leaves its figure unprinted and ends ngspice with an error, so the
       row has no figure and fails. Each check has a known-answer case, a patch that
       scales a copy of its measure, and `make known-answers` shows every such run
       voided.
     - each bench's known-answer case on a broken copy of its measure
   * - 16
     - .ci/run exited when ngspice or iverilog was missing.
     - medium
     - .ci/run installs with apt-get each package that it uses and finds missing (make,
       rsync, ngspice, iverilog, coreutils, pytest), and the klayout module with pip where
       $PYTHON_EXE lacks it.
     - .ci/run on a clean clone; on this machine every tool was present, so no install
       step has run yet
   * - 17
     - The sign-off took 47 to 50 minutes on 8 cores, main9 alone 2012 to 2177 s, and a
       clean clone under shared load failed with main9 past its limit after 17,055 s of
       CPU.
     - high
     - fpn runs each sample once at a 10 ns largest step (6584 s of CPU to 559 s), the
       logic's clock is a one-breakpoint timing mark, main9 and supply run at reltol 1e-3
       and frame too, each checked against its codes. The sign-off at commit 2e7c96c took
       7773 s of CPU over both configurations and 36 minutes on 8 cores, main9 1645 s.
       That is still over the aims of 20 minutes for main9, 2 hours of CPU and 30 minutes
       on 8 cores; the attempts on main9 are in the notes.
     - CI time in the README
   * - 18
     - The decision level followed VDD against VDDA: a 20 mV step on VDD alone mid-ramp
       moved a code by 4 LSB, because VBP and VCP were made on VDDA.
     - high
     - Every pfet load is biased from a replica branch in its own element on the
       element's VDD (pe_bias); bias_gen sends only VSS-referred lines (VCN, VBN). The
       supplystep bench gives 4.12 LSB on the circuit before the change, and 0.088 to 0.107 LSB
       after it on the extracted element at the four corners (sign-off at commit 2e7c96c).
     - supply_step, a row of the project's own, at every corner

Review of the revised plan
--------------------------

The changes above (the element's own load bias, lvt loads, K1 at 10 uA, kit-cell drivers)
were reviewed again by a reviewer who had no part in them and who had only the
requirements, the locked limits and the plan with its changes. The reviewer worked by
hand and with single-device runs of the kit's models.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - The lvt cascode's knee held A at 47.5 dB or less at Y = 1.13 V at ss_hot, so A's
       part of the curvature rose to 0.11 to 0.16 LSB, over its 0.1 LSB budget.
     - medium
     - Loads and replica at W = 8 um (K1 16 um): 53.9 dB at Y = 1.13 V at ss_hot with the
       larger input below, 58.2 dB at 0.49 V.
     - stability prints A's gain at 0.49, 0.8 and 1.13 V at every corner; codes and frame
   * - 20
     - The lvt CRST switch of L = 0.15 um leaked 40 to 92 pA at ff_hot, growing with the
       voltage across it, which bent the transfer by 0.22 LSB over a 13 us conversion.
     - medium
     - CRST at L = 0.3 um and W = 1.26 um: 5.0 to 6.5 pA over the same range, little change
       with voltage, 78 deg in K1's auto-zero loop at ss_cold.
     - frame and codes at ff_hot; stability
   * - 21
     - A 20 mV step on the element's VSS against the generator's moves the decision by 4.5
       LSB, since K1's threshold follows its own ground.
     - medium
     - None in the element: the single-ended inverter comparator of the published element
       decides against its own ground. The sensitivity is printed and the datasheet states
       the ground difference that the array must hold.
     - supplystep prints ground_shift_lsb at every corner
   * - 22
     - The kit-cell drivers add about 190 transistors, which could take main9 past its
       time-out.
     - low
     - None in the element. On the extracted element, drivers included, main9 took 1645 s
       of CPU in the sign-off at commit 2e7c96c, inside its 60-minute time-out and over
       its 20-minute aim (row 17).
     - main9's CPU time in the README
   * - 23
     - VBN drives six gates in every element from a 1 uA diode, so a large array would
       settle slowly after power-up, and the start-up row watches only the reference.
     - low
     - VBN and VCN now pass a filter of about 1 Mohm and 8 pF in bias_gen, which settles
       in tens of microseconds with the benches' line loads; each element's gates add
       about 2.1 % (VCN) and 1.2 % (VBN) to the filter capacitance, so a 1000-element
       array lengthens it about 22 and 13 times, and the datasheet states the settling
       before the first frame.
     - biasloop's line kick

Review of the built specification
---------------------------------

With every locked row passing on the drawn element, the cells, benches, layout script,
extracted netlist, model, model bench and logic were read again, and a few benches were
run on a scratch copy. Each finding has its row and the run that shows it fixed.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - The model's CDS table and pixel capacitance came from the same transistor
       nine-level run whose codes the model was compared with, so at tt its stored levels
       equalled the transistors' Y to 1 uV and model_agreement could not fail on the CDS
       stage.
     - high
     - The model bench runs a block run of its own (benches/model/cds.sp): seven
       photocurrents between and beyond the nine, each on its own element, giving the
       pixel's capacitance, the exposure and the CDS table. The nine-level run only
       compares, and the bench prints the worst difference between the model's stored
       level and the transistors' Y (stored_lsb). With the nine levels first placed, the
       row missed at tt and ss_cold (0.598 LSB, a level on a code edge); with the levels
       placed again at code centres it reads 0 at every corner, stored_lsb 0.10 to 0.14.
     - model at every corner
   * - 25
     - noise.sp took the X and Z islands' strays as typed constants (16 and 7 fF), where
       the drawn element holds about 60 fF of wiring on the AZ island alone.
     - medium
     - Each phase holds the element's own sampling switch off and closes the island
       through a bench copy of it and a charge sense, so that every capacitance on the
       island counts at the operating point; the charge is referred through the
       capacitor unit's own capacitance at the corner. Known answers check the sense.
       The stretch row now reads 0.736 mV at ff_hot and stands in the pending list after
       four recorded attempts.
     - noise at every corner
   * - 26
     - The model's 1000-element spread drew one shift from a sigma typed into the Makefile.
     - medium
     - The model bench runs four mismatch samples at two levels (benches/model/mismatch.sp)
       and writes an offset and a gain sigma into the parameter file; the spread record
       draws both. The fpn bench itself read the stored level only (row 36).
     - model at every corner; make model-spread
   * - 27
     - A 20 mV step on VSS alone moved the decision by 4.4 to 6.6 LSB, because the
       replica's sinks (gm/Id 6 to 8) did not follow the element's ground as K1's input
       (gm/Id 14 to 19) does, and a rising step slewed VCP before VBP followed.
     - high
     - The VBN devices (bias_gen's diode, the column sink, the replica's sinks) run in
       moderate inversion at W = 1.32 um, L = 2 um, four replica sinks pull on VBP itself
       and the replica's bypass goes to VSS. The shift is at most 0.157 LSB; the own row
       ground_step bounds it at 0.2 LSB. The noise estimate rises by about 0.08 mV at
       ff_hot. The model takes the sensitivity and the latch-off current from a block
       run, and its array record (make model-array) gives the rail that holds a line.
     - supplystep at every corner; model array record
   * - 28
     - K1's gain was shown only on the schematic, and the 32.7 dB quoted for the extracted
       element was the gain from the ramp, which C divides onto Z's strays.
     - low
     - noise and stability print K1's gain from Z on the extracted element (35.8 to
       42.1 dB), and noise the gain from the ramp beside it. The decision
       delay grows by about 0.2 ns a dB, so a higher gain costs margin and a lower one
       none (note "K1's gain on the extracted element").
     - noise and stability at every corner
   * - 29
     - X ran beside Y and YS, 6.9 fF across C_S, so the CDS gain was 4 % low, and dark
       converted to codes 7 to 11.
     - medium
     - X runs between VREF and a grounded track, with grounded lines between A's input
       and output lines (0.59 fF left), and code 0 of the ramp is placed so that dark sits
       in code 4 at ss_cold, the lowest corner. The datasheet states the CDS gain,
       offset and converted range of the block run at each corner.
     - codes, frame and the model bench's CDS run
   * - 30
     - The stated exposure (81 ticks) was not the element's.
     - low
     - The CDS block run measures it from two integration times with the same charge:
       4115 to 4116 ns at the four corners, 82.3 ticks. The model's pixel takes it.
     - model at every corner

Found in the repairs
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 36
     - fpn placed its ramp 3 LSB above the held level, below the comparator's decision
       level (about 4 LSB at tt), so every sample decided as COMP rose and the
       fixed-pattern figure was the stored level's spread alone.
     - high
     - The lead is 6 LSB, and a sample whose EOC falls before the ramp moves is voided.
     - fpn, 30 samples at tt
   * - 37
     - Stability read the CDS and auto-zero loops with C on an ideal COL source, hiding
       the pixel follower's lag (57.7 deg at ss_cold on the schematic).
     - medium
     - The loops are opened inside pe_core, COL driven by a pixel: 66.4 deg extracted.
     - stability, every corner
   * - 38
     - The documents quoted earlier elements: both stretch rows read as met, VCN
       settled in seven time constants, the model's CDS table was called exact.
     - low
     - Figures from the CI run at 4c416fc.
     - each figure read against its run
