Mask margin lost to even-order distortion
=========================================

Chain transients at tt with ideal Gaussian current sub-pulses in the banks (scratch decks, not
kept) gave a mask margin of +3.0 dB at a pad amplitude of a few millivolts and -5.5 dB at 75 mV,
with a fidelity near 0.98 in both.

Cause
-----
The binding segment of the mask (0.96 to 1.61 GHz) sees the pulse's net area, which an ideal sum
of alternating sub-pulses cancels. Any even-order term after the combination leaves area: with
q = p + a p², a = 3% already takes the ideal margin from 6.5 to -0.1 dB. The source follower alone
gave second-order products near -38 dBc for 16 mV tones, and a wider or hotter follower only
reached -41.5 dBc.

Status
------
Not fixed in this first cut. The mask row stays open in the pending list, with the figure of the
latest CI run. The candidates are a differential path to the pad and a larger share of the gain
ahead of the combination.
