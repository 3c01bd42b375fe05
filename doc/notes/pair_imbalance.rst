Odd and even gains unequal at the combiner
==========================================

With the pair's output taken from one drain only, small-signal runs of the chain at tt
(schematic, scratch decks not kept) gave an LA/LB gain difference of 2 to 5% from 1 to 1.6 GHz,
where the mask allows about 1%.

Cause
-----
Each sub-pulse reaches one input of the pair only, so half of it is common mode. The tail is not
an ideal sink: its node capacitance, the sink's headroom and the bounce of its gate bias leave an
admittance of 0.1 to 0.5 mS against a pair gm near 20 mS, and its phase at 1 GHz turns the common
mode into a difference between the odd and even gains. With an ideal tail the difference was 0.2%.

Fix
---
Both drains are loaded alike and read differentially by a differential gain stage, and the bias
lines of the tail and its cascode are decoupled. The chain bench prints the LA/LB imbalance from
1 to 1.6 GHz (0.45% at tt in its run of the project's chain bench, schematic).
