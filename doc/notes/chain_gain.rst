Pad amplitude short of 100 mV
=============================

With ideal-edge sub-pulse timing in place of the delay line (a scratch stand-in, not kept), the
pulse bench at tt on the schematic gave a pad pulse of 50.6 mV peak to peak with a fidelity of
0.986. The chain bench gave a gain of 0.18 from LA to the pad at 7 GHz, against 0.4 in the plan.

Cause
-----
The chain bench's node gains at 7 GHz were 0.70 for the combiner, 0.56 for the gain stage and 0.54
for the follower into 50 Ω and 200 fF. The gain stage is read from one drain, which halves its
differential gain, and the follower's gm at 5 mA was not far above the 20 mS of its load.

Attempts
--------
1. Gain-stage loads raised from 64 to 100 Ω and the follower from 5 to 8 mA. The node gains became
   0.66 and 0.57 at 7 GHz, and the pad pulse 73.4 mV in the same stand-in run.
2. Power-down footers added under every sink (about 15 mV of headroom each), and the bank units
   widened from 4 to 6 µm: 88.9 mV in the same stand-in run.
3. Bank units widened to 8 µm and the divider's shunt cap lowered to about 300 fF to keep the
   sub-pulse near 330 mV: 106 mV in the same stand-in run, with a fidelity of 0.977.

4. The whole-macro sign-off run at tt with the real delay line and 8 µm units gave 96.8 mV, but
   its gainstep bench showed the cause: bank 3 alone gave 3.2, 17.1, 28.9, 45.7, 46.8, 53.5, 52.4
   and 52.4 mV for codes 0 to 7 (sample 1 of 40), a step error near 3 LSB. At 77 mV a unit on LA
   the pair leaves its linear range above code 3, so the amplitude had been bought with
   compression. The units went back to 4 µm (38 mV a unit on LA).

A pad pulse of 100 mV with a linear pair needs more gain after the pair than the gain stage and
follower give (0.66 and 0.57 at 7 GHz), or a pair with a wider linear range and the same gm.
The figures of the CI run, with the real delay line and at every corner, are in the README. The
mask margin fell with each step (-4.3, -6.3, -8.7 and -11.3 dB in the stand-in runs), because
the chain's even-order distortion grows with the amplitude (see the note on even-order
distortion).
