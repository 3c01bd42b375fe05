Bias lines too slow or short of headroom
========================================

The first bias block was simulated with its real loads at the four corners (scratch bench, not
kept, schematic).

Bank gates settled late
-----------------------
After EN_BIAS rose, the bank gates took 7.5 ns at tt and 10.8 ns at ss_cold to come within 1%,
against a wake-up budget that gives the bias about 8 ns. The 48 µm VB600 replica could not supply
the 3.3 pC that the six dividers draw, and the 1 kΩ rhigh of each bank gate gave a time constant
of 1.4 ns at ss_cold. The replica was doubled with half the reference resistor, and the rhigh
shortened to about 0.6 kΩ. The bank gates then settled in 4.6 ns at tt and 6.7 ns at ss_cold
before the rhigh change, which brings them to about 5.1 ns at ss_cold.

Tail sink in triode
-------------------
With VBC at 748 mV the combiner's tail sink was in triode at ss_hot (-35 mV of margin) and
ff_hot. VBC was raised to about 840 mV, which leaves 16 to 64 mV on the sink and 13 to 53 mV on
the cascode over the corners. The margin at ss_hot is small, and a wider cascode or a lower pair
current density would give more room.

Mirror ratio
------------
The sinks ran 10 to 15% under their targets because they sit at a lower drain voltage than the
VBN diode. The diode was narrowed from 16 to 14.4 µm.

Follower sink gate
------------------
The follower's sink gate switches (4 µm) left the gate 7 mV short of VBN 40 ns after EN_OUT at
ss_cold. They were widened to 40 µm.
