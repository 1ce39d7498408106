# Logic bench flagged every pixel at the end of a batch

The first logic bench reported one pixel out of reset outside its own cycle at the end of
every batch. The batch task and the monitor of the phases both ran on the falling edge
after the last code was latched, and the monitor read the selection that the task had
already cleared for the next batch, with the old pixel's RSTN still high. The batch task
now ends and starts on a rising edge, so the two never share a time step.

The planned conversions are kept in arrays of fields, one index a conversion. Icarus 13
rejects a queue of class handles ("Queue of type class ... is not yet supported"), and a
module-level array of class handles compiled into a program that vvp would not load
("unresolved functor reference").
