Power-down current over its limit
=================================

The power-down limit is 2 µA at ff_hot for the analog path and the delay line together. Two
schematic runs found it exceeded.

Analog path
-----------
A transient of the bias block with its real loads at ff_hot, enables low, drew 7.5 µA from VDDA
(scratch bench, not kept). The follower's sink leaked 3.85 µA, the gain stage's two sinks
2.87 µA, the combiner's tail 0.33 µA and the bank units 0.31 µA. An lv NMOS at l = 0.5 µm leaks
about 22 nA/µm at ff_hot with its gate at 0 V, about seven times more than at l = 0.13 µm, and the
sinks are wide. Pulling their gates to VSS is not enough.

Fix: a short footer under every sink, gated by EN_BIAS (combiner, gain stage) or EN_OUT
(follower), with a matching footer under the VBN diode so that the mirror ratio holds. Each
footer costs about 15 mV of headroom.

Impulse-forming network
-----------------------
The powerdown bench at ff_hot (schematic) gave 6.2 µA, of which 5.1 µA came from VDDD and about
4.5 µA of that from the impulse-forming network, whose wide gates were not gated at all.

Fix: the network's supply is cut in power-down by a 1200 µm header at l = 0.3 µm, which leaks
about a tenth as much per micrometre as a short device. Two cap_cmim (about 11 pF) on the gated
rail carry the sub-pulse peaks, so the header carries only the mean current.
