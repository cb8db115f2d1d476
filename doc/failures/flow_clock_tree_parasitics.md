# Flow's final slack left the clock tree without parasitics

## Seen

The first complete flow runs of the loop logic routed clean and met both slacks, but the final report's log held 165 warnings STA-1648 and STA-1650 while it read back its own SPEF, every one on a clock-tree buffer or net (for example `clkbuf_0_in_vec\[0\]`).

## Cause

The tree builder names its buffers and nets after the clock's net, and the clocks enter on bits of the packed input vector (in_vec[0], in_vec[2], in_vec[4]). The SPEF writer escapes the brackets of such a plain name, and the reader then finds no object of that name, so every clock-tree net was timed without its wiring.

## Fix

flow/post_cts.tcl, run by the flow once the tree is built, replaces the brackets in those names with underscores, and leaves the port nets alone. The next run read the SPEF without a warning, and the slacks moved by about 50 ps of setup and 0.5 ps of hold. The flow's figure reader now fails a run whose final report leaves any SPEF entry unread.
