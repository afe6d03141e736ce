.. ============================================================================
.. failures.rst   design failures met, with cause and fix
.. ============================================================================

=====================
dowchop design faults
=====================

Each design failure met while building the slicer is kept here with its cause
and its fix, in the order in which it was found.

1. Transmission gates wired with gate and source swapped
========================================================

The first run of the whole core at tt held both preamplifier outputs at
0.37 V and drew about 1 mA from VDD, and DEC never changed. The transmission
gates of the input chopper, the output chopper and the chop latch of the phase
generator had been written as drain, source, gate, bulk. The kit's MOS
subcircuits take drain, gate, source, bulk, so the switch signals drove the
channels and the analog nodes drove the gates. Every gate was rewritten in the
kit's order. The same run then decided a +/-2 mV input correctly with 22 mV at
the latch.

2. Transient stops at a clock edge
==================================

With ngspice's default largest step, the core's transient stopped with
"timestep too small" at a clock breakpoint. A largest step of 20 ps cured it
but cost about 110 s of CPU for each simulated microsecond. The benches now
use 100 ps, which runs three times faster. The held latch input at each
strobe differs from the 20 ps run by less than 0.04 mV, which is 3 uV at the
slicer input.

3. Offset bench printed only pass counts
========================================

The first offset run with two mismatch samples was refused by the sign-off
tool, because both samples printed the same 0 or 1 and nothing showed that
mismatch acted. The bench now also prints the input-referred offset of the
chain ahead of the latch, taken from the held latch input at +1 mV and -1 mV,
and the gain from the input to the latch.

4. Stray votes between symbols were not counted
===============================================

The decode measurement counted an extra SYM_VALID pulse only when it fell
outside the pattern. A known-answer test with a stray vote halfway between two
symbols found it. Each vote is now given to the nearest edge where a symbol is
due, and any edge with no vote, two votes, a late vote or the wrong bit is an
error.
