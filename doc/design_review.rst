Design review findings
======================

The plan of the filter was reviewed before any design work by working concrete cases through it by
hand. Each finding below keeps its failing case, its severity, the fix taken into the plan, and the
test or run that covers it in this project. The last column says whether that test exists yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - R1
     - Phase lag in each cell raises Q more at code 0 than at code 31. With the folding pole near
       1 GHz the first trim step is 2.214% at tt and the cutoff departs from a model without phase
       by up to 3.5% at ss_cold.
     - serious
     - Lag budget of 0.2 degrees at 10 MHz. pb_gm cancels its folding-node lag with a MIM across
       each degeneration half. The array step is chosen from the transistor fc(k).
     - Rows trim_span and trim_step at every corner. Project row gm_phase (bench gmcell, phase of G
       at 10 MHz). Row model_fc.
     - gmcell, trim: yes. model_fc: no (model bench not built)
   * - R2
     - The kit's RC spread between ss_cold and ff_hot (1.69 to 1.72) exceeds the array's 1.682,
       leaving about 3% of the cutoff window at each end.
     - serious
     - Every MIM of a node from one unit cell, long resistors, typical centred near code 12.5, G
       following 1/R within 1.5%.
     - Row cutoff at every corner with the code printed (bench tune). Crossing runs with passives
       against transistors.
     - tune: yes. Crossing runs: no
   * - R3
     - Two CMFB loops act on each node. Their offset difference trades folding current between the
       two cells, which the offset row does not see.
     - serious
     - Low-gain DDA with diode loads mirrored into part of the folding sources, K at most 2 mS.
     - Bench offset prints the smallest folding-branch current of the four cells in each mismatch
       sample, held by the project row branch_min.
     - yes
   * - R4
     - The CMFB senses inside pb_gm, so no bench could break the loop of the drawn cell, and
       breaking one cell's sense reads T/(1+T).
     - serious
     - pb_gm brings out its sense inputs sp and sn. Bench cmloop wires the leaf cells as in pb_lpf
       and injects one common-mode signal at both cells' sense ports of a node, at code 0.
     - Row cm_stability at every corner (bench cmloop).
     - yes
   * - R5
     - Bias currents fall to about 0.68 of typical at ss_cold while G falls only to 0.91, so a
       thin folding branch nearly cuts off at the signal peak.
     - serious
     - Folding branch at least 106 uA at tt, N = 2, cell budget 570 uA.
     - Row hd3 at ss_cold. Project row branch_min.
     - yes
   * - R6
     - The NMOS sink and cascode stack is tightest at ff_hot, where Vdsat grows 1.38 times.
     - serious
     - Headroom table with an ff_hot column, NMOS stack under 0.60 V at tt.
     - Rows hd3 and output_cm at ff_hot. Crossing run fast and hot at 1.71 V.
     - Rows: yes. Crossing run: no
   * - R7
     - A rejection figure only grows when the filter is wrong, so a dead damping cell or a bias
       stuck low still passes.
     - serious
     - Figure mask_db, the largest departure of the 1, 10 and 30 MHz tone gains from the 10 MHz
       Butterworth response, from power-up.
     - Rows function_tt and function (bench function). A planted fault that kills the damping cell.
     - Bench: yes. Planted fault: no
   * - R8
     - A start-up figure from the supply current alone reads a dead cell or a dead bias cell as
       settled.
     - moderate
     - Settled only when each node's common mode is within 30 mV of vcm, the four cells' bias nets
       agree within 5% and the supply current holds within 2%.
     - Row startup at both ramps and every corner (bench startup). A planted fault that
       disconnects the start-up device.
     - Bench: yes. Planted fault: no
   * - R9
     - At N = 3 the cell draws 534 uA before its CMFB and bias, over budget.
     - moderate
     - N = 2 and a cell budget of 570 uA.
     - Row power.
     - yes
   * - R10
     - The CPU estimate counted a third of the work.
     - moderate
     - The 32-code sweep has its own bench (trim); the other benches find the code by bisection;
       offset comes from a short transient; CI is timed on a clean clone.
     - Wall time of .ci/run on a clean clone, recorded in the README.
     - yes
