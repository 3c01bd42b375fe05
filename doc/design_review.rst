Design review
=============

The plan was reviewed before design by reviewers who had no part in it, working from the
requirements and the plan alone. A second reading of the plan against the specification found
four more cases (R1 to R4). Each row gives the failing case, its severity, what was done, and the
test or run that covers it. A run that is not built yet is named as pending.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1
     - Single-inverter series stages alternate the tap polarity, so with plain wiring the
       sub-pulses reached the banks as F1 R2 F3 R1 F2 R3 and the pad pulse lost its shape
       (fidelity 0.43).
     - serious
     - Every tap and shunt output is split into true and complement at equal delay, and the
       impulse-forming network picks the edge of TRIG, not the local edge.
     - spacing bench, figure ``order_ok`` and the row ``order``
   * - O2
     - An extra inverter on the rising-edge detectors delays R1 to R3 against F1 to F3. The
       sigma of the spacing row cannot see such a common shift.
     - serious
     - All twelve inputs of the impulse-forming network have the same gate depth from their tap.
     - spacing bench, ``spacing_mean_error_ps`` at every corner
   * - O3
     - A full-swing gate through 250 fF into a bare bank gate would lift the gate to about 1.7 V.
     - serious
     - A capacitive divider (250 fF coupling, shunt cap_cmim at the gate) sets the sub-pulse
       near 350 mV.
     - pulse bench, ``amp_mv_s1`` to ``amp_mv_s6`` and ``gate_max_v``
   * - O4
     - The chain is gain-bandwidth limited, so the gain must come from the banks.
     - serious
     - Node poles near 25 GHz, gain in the banks, high-pass at a low-impedance node.
     - chain bench, ``chain_gain_7ghz`` and ``bw_ghz``
   * - O5
     - Each sub-pulse drives one pair input, so a finite tail impedance unbalances the odd and
       even gains at 1 to 1.6 GHz.
     - serious
     - Cascoded tail sink, and the pair read differentially into a differential gain stage.
     - chain bench, ``la_lb_imbalance_pct``
   * - B3
     - A series node with fan-out 3 leaves VS no range at the slow corners.
     - serious
     - Series nodes drive only the next stage and a splitter. Unstarved T at most 60 ps at the
       slow corners.
     - series re-set in the pulse and spacing benches (``vs_found``, ``t_unstarved_ps``) and
       the row ``series_reset``
   * - B4
     - The mask tolerances were judged one at a time, and fixed trims let the sub-pulse width
       drift with the corner.
     - serious
     - High-pass required. Budgets of 1% odd/even, 0.75 ps on the centre sub-pulse and 1% of
       rise/fall area.
     - pulse bench, ``fwhm_ps_s1`` to ``fwhm_ps_s6`` and ``odd_even_pct`` at every corner
   * - B5
     - An NMOS-referenced mirror for the PMOS starving draws current in power-down.
     - serious
     - EN on the delay line cuts every mirror branch and parks the PMOS starving gates.
     - powerdown bench at ff_hot
   * - L1
     - A control on a PMOS pull-up moves with the supply and widens or narrows the fall
       sub-pulses by tens of percent.
     - serious
     - Every control acts on NMOS devices referenced to VSS.
     - pulse bench at every corner
   * - L2
     - VB600 charged by a reference current takes longer than the wake-up budget.
     - serious
     - VB600 driver sized by the charge of its line.
     - wake bench from true power-down at every corner
   * - L3
     - An ungated TRIG keeps the delay line switching in power-down.
     - serious
     - EN gates TRIG in the input NAND.
     - powerdown bench, TRIG at 500 MHz
   * - L4
     - READY could come before the first good pulse.
     - minor
     - NB = 4 and NO = 2 at a 500 MHz clock, so that READY follows the settled output at tt
       and ff_hot. Smaller counts let READY rise early (NB = NO = 1 fails).
     - wake bench, ``late_pulses`` must be 0
   * - L5
     - Powered up with PD low, the sequencer can start with READY high and EN_BIAS low.
     - minor
     - PD must be high at power-up. READY implies EN_OUT and EN_OUT implies EN_BIAS in every
       state, by construction of the outputs.
     - reset test in Icarus (pending)
   * - R1
     - With F1 to F3 taken from TRIG's own falling edge, the gap from R3 to F1 is W - 2T, so a
       TRIG 10 ps short of 3T, or a wide TRIG, spoils the pulse, and VS cannot correct it.
     - serious
     - The falling edge is made inside the delay line by a pulse former on TRIG's rising edge,
       whose width follows the series control through replica stages (W = 3T).
     - pulse bench with a wide TRIG and at a second spacing, rows ``trig_wide`` and
       ``spacing_80``
   * - R2
     - With equal tap wiring, the alternating tap polarity ends every odd sub-pulse on one shunt
       edge and every even one on the other, so a rise/fall width difference becomes an
       odd/even imbalance.
     - serious
     - The true and complement splitter outputs are swapped at tap 2, for the start path and
       the shunt input, so R1 to R3 end on one shunt edge and F1 to F3 on the other.
     - spacing bench (sub-pulse order and widths), pulse bench ``odd_even_pct``
   * - R3
     - With only the PMOS starving gates parked in power-down, some starved outputs float and
       drift to mid-supply, where the next gate conducts.
     - serious
     - Every starved output is held at its idle level by a small EN-gated device, with matching
       dummies for equal load.
     - powerdown bench at ff_hot
   * - R4
     - The model row has only a maximum, so a signed error that reads too low would pass.
     - serious
     - The model's ``pp_error_pct`` is defined as the absolute difference over the transistor
       peak-to-peak. The model is not built yet, and the rule stands with its pending entry.
     - model bench (pending)
