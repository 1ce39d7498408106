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
     - model bench (not built yet, listed as pending)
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
     - logic test cases at codes 0, 1, 254 and 255; main9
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
