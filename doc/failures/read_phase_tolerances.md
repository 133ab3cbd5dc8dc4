# Whole-macro benches stalled in the clocked read

## What failed
The first macro_rw and read_current decks set chgtol = 1e-18 and abstol = 1e-15 for the whole run. read_current had not
finished 33 us of clocked read after 15 minutes, and an operating point with gmin stepping cost over a minute before
each run.

## Cause
The tight tolerances, needed while charge tunnels onto the floating gates, also applied to every switching node of the
drivers, the sense amplifier and the kit buffers, so the step control rejected most steps once the clock ran. The
operating point needed gmin stepping through the cross-coupled level shifters.

## Fix
macro_rw keeps the tight tolerances through the write pulses only. It stops at read entry, restores the default
tolerances and resumes. read_current uses the defaults throughout, because nothing tunnels in read. The whole-macro
benches start with every node at 0 and the supplies off, which is an exact standby point, and ramp VDD then VPP, so no
operating point is solved. The clock is also stopped in the standby gap between the two reads of macro_rw.

## Later changes
- The power-up bench failed to converge at ss and at fs while VDD returned after its dip, with the trapezoidal rule and
  abstol = 1e-15. It now uses Gear integration and the default abstol, and it passed at all five corners.
- The co-simulated sequencer printed a time-reversal error at fs once device bypass was allowed, because the analog
  solver rejected a step after the logic had already advanced by more than its 1 ps unit. The RTL now has a 10 ns time
  unit, so a rejected step of up to 10 ns is accepted, at the cost of up to 10 ns of movement in its output edges.
