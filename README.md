# plaitpulse

plaitpulse is a power-gated impulse-radio UWB transmitter macro for IHP SG13G2 at 1.2 V. Each
rising edge on TRIG makes one fifth-order Gaussian-derivative pulse into 50 Ω in parallel with a
200 fF pad, through a 10 pF cap_cmim, with a spectrum shaped for the FCC indoor UWB mask.

The pulse is the sum of six sub-pulses spaced T apart (70 ps at typical). A current-starved delay
line with three series and three shunt stages makes the six sub-pulses from the rising and falling
edges of an internal pulse, 3T wide, that starts on TRIG's rising edge. The impulse-forming network
turns each into a full-swing pulse that a capacitive divider couples onto a 600 mV bank gate as
about 350 mV. Each bank is a binary-weighted group of 4, 2 and 1 common-source units steered by a
3-bit code. Odd sub-pulses sum into load LA and even ones into LB. A differential pair subtracts
them, a differential gain stage with a 3 GHz high-pass amplifies the difference, and a source
follower drives the pad.

```
            VS  VR1..3  VF1..3                 C[17:0]
             |     |       |                      |
TRIG --> delay_line ----> ifn --S1..S6--> tap_bank x6 --LA/LB--> combiner --> gain_stage --> out_follower --||-- PAD
EN_BIAS -------^                               ^                    ^            ^              ^       10 pF
          bias (VB600, VBN, VBC) --------------+--------------------+------------+              EN_OUT
CLK, PD, NB[3:0], NO[3:0] --> seq --> EN_BIAS, EN_OUT, READY
```

## Results

Every figure below is from the schematic (no layout is drawn yet). Limits are the
specification's. The figures at ss_cold and ss_hot of the rows function, pp, mask and order are
from `signoff sim` runs of the pulse and spacing benches of commit bf15ffb on 2026-12-24. All
four rows fail at both slow corners: tap 2 of the delay line loses its two sub-pulses, so the pad
pulse is a third to a half of the 100 mV asked for and the mask is missed by about 50 dB. The
other figures are from the `signoff run` that `.ci/run` made on a clean clone on 2026-12-22
(commit 69a3460, the same circuit with shorter pulse and spacing records).

| row | limit | tt | ss_cold | ss_hot | ff_hot | status |
|---|---|---|---|---|---|---|
| function_tt (fidelity) | at least 0.9 | 0.973 | | | | met |
| function (fidelity) | at least 0.9 | 0.973 | 0.629, fails | 0.625, fails | 0.983 | open |
| pp | at least 100 mV | 88.3 | 47.7, fails | 29.7, fails | 102.8 | open |
| mask | at least 3 dB | -19.5 | -50.1, fails | -50.1, fails | -15.3 | open |
| gain_step, sigma of 40 seeds (defined below) | at most 0.25 LSB | 0.155 | | | | met |
| spacing, sigma of 40 seeds | at most 5 ps | 20.6 | | | | open |
| wake (NB = 4, NO = 2, 500 MHz clock) | at most 20 ns | 17.3 | 29.6 | 19.7 | 16.6 | open |
| pd_current | at most 2 µA | | | | 1.85 | met |
| power | at most 35 mW | 30.2 | | | | met |
| model | within 10% | not built | | | | open |
| sequencer bench, reset test and flow | | not built | | | | open |

gain_step is the figure of the gainstep bench: bank 3 alone steps through codes 0 to 7 with the
other banks at 0, and each seed's figure is the signed worst deviation of the pad's peak-to-peak
at codes 1 to 6 from the straight line through codes 0 and 7, in LSB. The row is the sigma of that
figure over 40 mismatch seeds, so it leaves out the error that all seeds share. With nominal
devices the pair compresses, and the steps at the pad are far from linear: the signed worst error
is 0.86 LSB at tt (`signoff sim` of the gainstep bench with nominal devices, commit bf15ffb,
2026-12-24).

The wake and late_pulses figures are taken with NB = 4 and NO = 2 and a 500 MHz clock. Each
further count of NB delays EN_OUT by one clock period, so the wake figure holds only for these
counts. With smaller counts READY can rise before the output has settled: with NB = NO = 1 the
wake bench gives 3 late pulses at tt and 2 at ff_hot (`signoff sim` of a copy of the wake deck
with those counts, commit bf15ffb, 2026-12-24, not kept).

Rows of the project's own, from the design review:

| row | limit | tt | ss_cold | ss_hot | ff_hot | status |
|---|---|---|---|---|---|---|
| trig_wide (fidelity, 1 ns TRIG) | at least 0.9 | 0.973 | | | | met |
| spacing_80 (worst gap error, T = 80 ps) | within 5 ps | 18.6 | | | | open |
| chain_balance (LA/LB, 1 to 1.6 GHz) | at most 1% | 0.35 | | | | met |
| late_pulses after READY (NB = 4, NO = 2) | 0 | 0 | 8 | 1 | 0 | open |
| series_reset (VS found) | 1 | 1 | 1 | 1 | 1 | from the run logs |
| order (R1 R2 R3 F1 F2 F3) | 1 | 1 | 0, fails | 0, fails | 1 | open |

The open rows, with their reasons, are listed in `signoff/pending`, which CI prints. The design
notes in doc/notes give the causes found so far, and doc/design_review.rst the review's cases.
At tt the series re-set sets VS to 0.463 V, and the unstarved spacing is 38 ps (52 ps at ss_cold,
54 ps at ss_hot, 29 ps at ff_hot).

## Pins

| pin | kind | function |
|---|---|---|
| TRIG | logic in | a rising edge starts one pulse; any width from 200 ps |
| C[17:0] | static logic | bank k takes C[3k-1:3k-3], most significant bit first (4, 2, 1 units) |
| VS | analog | series control, set by the series re-set so that the sub-pulses are T apart; it holds only at the temperature and supply at which it was re-set, and must be re-set after either changes |
| VR1..VR3, VF1..VF3 | analog | shunt trims of the rise (R1..R3) and fall (F1..F3) sub-pulses, set at typical |
| PD | static logic | power-down, high at power-up |
| CLK | logic in | sequencer clock, 500 MHz in the benches |
| NB[3:0], NO[3:0] | static logic | cycles from EN_BIAS to EN_OUT, and from EN_OUT to READY; the counts that the wake figures hold for are under Results |
| READY | logic out | rises NO clock periods after EN_OUT; whether the output has settled by then depends on NB, NO and the corner (row late_pulses) |
| PAD | analog out | into 50 Ω and 200 fF |
| VDDA, VDDD, VSS | supply | analog path and bias; delay line and impulse-forming network; ground |

The code at typical is c1 .. c6 = 1, 4, 7, 7, 4, 1 (C = 53217). Controls and code at typical
are in `benches/settings.spice`.

## Layout of the project

| folder | contents |
|---|---|
| analog/ | one SPICE subcircuit a block, and the top `plaitpulse.spice` |
| rtl/ | the wake-up sequencer in SystemVerilog |
| benches/ | ngspice decks, shared settings and pin drivers |
| plaitpulse/ | rawfile reader, pulse spectrum, FCC indoor mask and bench figures (Python) |
| tests/ | pytest tests of the Python package, with their inputs in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review and design notes |

## Tools

The project needs ngspice with the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog, Python 3.11
with numpy and scipy (pytest for the tests, matplotlib for plots), and the sign-off command
`signoff`. `signoff run` judges every row of the specification, and its last line is the verdict:
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is on the pending list.

Set-up, then the main job and the tests:

    python3 -m pip install numpy scipy pytest matplotlib
    make test

`make pulse CORNER=ss TEMP=-40 CODE=53217` runs the pulse bench and leaves the waveform, the
spectrum and a plot in build/pulse/. `make mask`, `make wake` and `make mismatch SEEDS=40` run the
mask at every corner, the wake-up bench and the mismatch benches.
