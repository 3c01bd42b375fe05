Sub-pulse lost in the impulse-forming gates
===========================================

The first impulse-forming network made each sub-pulse in a small NOR and carried it to the divider
through four inverters tapered by three. A second version used a NAND and three inverters. In a
scratch deck of one slice loaded by a tap_bank at tt (schematic, not kept in the project), with
inputs 40 to 50 ps apart and 25 ps edges, the pulse died on the way: the gate node moved by less
than 1 mV in the second version and by 0.14 V at best in the first.

Cause
-----
A gate of this process at fan-out 3 takes 30 to 40 ps at tt with transitions of the same length
(measured in the same deck). A 40 ps pulse is therefore narrower than the transitions of the chain
that carries it, and every stage cuts it further.

Fix
---
Each edge is buffered on its own by three inverters, skewed for the edge that makes the pulse, and
the pulse is formed only in the last gate, a full-swing NOR with 120 µm series PMOS that drives the
divider directly. Edges, unlike pulses, pass any chain. With start and end edges 40 ps apart the
NOR reaches about 0.85 of the supply, so the divider's shunt cap_cmim was lowered from about
566 fF to 360 fF, which gives 340 mV and a FWHM of 45 ps at the bank gate in the same deck. The
pulse bench prints the amplitude and FWHM of every sub-pulse at its bank gate.
