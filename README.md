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

RESULTS_TABLE

## Pins

| pin | kind | function |
|---|---|---|
| TRIG | logic in | a rising edge starts one pulse; any width from 200 ps |
| C[17:0] | static logic | bank k takes C[3k-1:3k-3], most significant bit first (4, 2, 1 units) |
| VS | analog | series control, re-set at each corner so that the sub-pulses are T apart |
| VR1..VR3, VF1..VF3 | analog | shunt trims of the rise (R1..R3) and fall (F1..F3) sub-pulses, set at typical |
| PD | static logic | power-down, high at power-up |
| CLK | logic in | sequencer clock, 500 MHz in the benches |
| NB[3:0], NO[3:0] | static logic | cycles from EN_BIAS to EN_OUT, and from EN_OUT to READY |
| READY | logic out | the output has settled |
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
