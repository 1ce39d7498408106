# Logic bench flagged every pixel at the end of a batch

The first logic bench reported one pixel out of reset outside its own cycle at the end of
every batch. The monitor of the phases ran on the falling edge at which the batch task saw
its last code latched, and the task had already cleared the selected pixel for the next
batch while the logic still held the old pixel's RSTN high. The batch task now ends and
starts on a rising edge, so the two never share a time step.

The planned conversions are kept in arrays of fields, one index a conversion. Icarus 13
rejects a queue of class handles ("Queue of type class ... is not yet supported"), and a
module-level array of class handles compiled into a program that vvp would not load
("unresolved functor reference").
