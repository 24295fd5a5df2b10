Design review findings
======================

The plan of the filter was reviewed before any design work by working concrete cases through it by
hand. Each finding below keeps its failing case, its severity, the fix taken into the plan, and the
test or run that covers it in this project. The last column says whether that test exists yet.
Findings R31 to R34 come from the same kind of review of the drawn leaves.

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
     - yes
   * - R2
     - The kit's RC spread between ss_cold and ff_hot (1.69 to 1.72) exceeds the array's 1.682,
       leaving about 3% of the cutoff window at each end.
     - serious
     - Every MIM of a node from one unit cell, long resistors, typical centred near code 12.5, G
       following 1/R within 1.5%.
     - Row cutoff at every corner with the code printed (bench tune). Crossing runs with passives
       against transistors.
     - yes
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
     - yes
   * - R7
     - A rejection figure only grows when the filter is wrong, so a dead damping cell or a bias
       stuck low still passes.
     - serious
     - Figure mask_db, the largest departure of the 1, 10 and 30 MHz tone gains from the 10 MHz
       Butterworth response, from power-up.
     - Rows function_tt and function (bench function). A planted fault that kills the damping cell.
     - yes
   * - R8
     - A start-up figure from the supply current alone reads a dead cell or a dead bias cell as
       settled.
     - moderate
     - Settled only when each node's common mode is within 30 mV of vcm, the four cells' bias nets
       agree within 5% and the supply current holds within 2%.
     - Row startup at both ramps and every corner (bench startup). A planted fault that
       disconnects the start-up device.
     - yes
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

Review of the first whole filter and of the drawn-core and model plan
---------------------------------------------------------------------

The first whole filter was then read device by device at every corner, and the plan's sections on
the drawn core and the model were worked through by hand. A later reading of the plan and the
specification added R20. R15 to R18 concern the model, whose bench and tests came with it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - R11
     - The output common mode read 0.876 V at ss_cold with the tone, 6 mV inside its limit, because
       the low-gain CMFB turns the ratio error of the fixed folding sources into a large voltage.
     - serious
     - The replica that sets the fixed sources lost its cascode, which starved its sink at ss_cold,
       and its finger was set for a common mode near vcm. Both nodes now sit within 9 mV of vcm at
       every corner and crossing with the cell's K unchanged.
     - Row output_cm at every corner, with node 1's common mode printed beside it (bench hd3).
       Crossing runs.
     - yes
   * - R12
     - Devices meant to be saturated were not: xmbn1 in triode at ff_hot, the replica cascode at
       its edge, the steered folding sources 11 mV from it at ss_cold.
     - moderate
     - Re-sized PMOS stack, a low-overdrive diode for the vbnc source, no replica cascode, wider
       DDA pairs. Devices meant to run in triode say so in a comment line directly above them.
     - Project row headroom (bench headroom, replica devices driven at the filter's own node
       voltages, so it also reads the extracted cell). Crossing runs.
     - yes
   * - R13
     - The offset bench probed devices inside pb_gm, which the extracted netlist renumbers, and
       read the sinks, whose current the trade between two CMFB loops cannot move.
     - serious
     - Each cell's folding branch comes from its own supply current, less its mirrored tail and
       bias currents. The branch was raised to 144 uA at tt, because the new figure showed the
       trade taking one sample to 60 uA at ss_cold.
     - Rows offset and branch_min on the extracted cell (bench offset, one 0 V source per cell
       supply through pb_lpf_open).
     - yes
   * - R14
     - The lead MIMs were named s1p-smid and smid-s1n, so a mirrored drawing fails LVS, and the
       extracted source-node capacitance moves the phase of G.
     - moderate
     - Both MIMs name their source node first and are drawn mirrored with both bottom plates on
       smid. The trim rows are judged on the extracted cell.
     - LVS in signoff/gm.toml. Rows gm_phase, trim_step and trim_span on the extracted cell.
     - yes
   * - R15
     - A model compared at the trimmed code only would pass with two bits swapped, since the
       corner codes are 0 and 31.
     - serious
     - The model bench compares all 32 codes. model.fc_err_pct is the worst signed error over
       the codes, with the trimmed code's error printed beside it.
     - Row model_fc at every corner (bench model). A swapped bit weight fails the model's own
       tests (tests/test_models.py).
     - yes
   * - R16
     - A model bench listing only pb_gm and pb_capbank cannot build pb_lpf, and an ideal reference
       current reads G about 7% off at the extreme corners.
     - serious
     - The model bench lists pb_gm, pb_cmfb, pb_bias and pb_capbank and biases its block runs from
       pb_bias.
     - Row model_fc at ss_cold and ff_hot. The planted fault degeneration_half reaches the model
       only through this characterisation and fails the project row model_trim.
     - yes
   * - R17
     - A common-mode hold built as a conductance to vcm loads the differential mode with K, which
       is larger than G, and Q collapses.
     - moderate
     - The hold is equal currents K (vcm - v_cm) into both outputs. g_o and C_o come from a purely
       differential drive, K from a purely common-mode one.
     - Row model_fc. The model's tests drive the outputs purely differentially and purely in
       common mode and read g_o and K apart.
     - yes
   * - R18
     - The cell leads at ss_cold, which an internal RC cannot give, so a fitted negative RC makes
       every model transient diverge.
     - moderate
     - A signed phase term G (v + tau dv/dt) with a fixed far pole.
     - Row model_fc at ss_cold. A model transient with a negative tau stays bounded
       (tests/test_models.py). The datasheet's model transients at ss_cold.
     - yes
   * - R19
     - The poly resistors were 4 um wide, a width that Magic's generator does not draw and the kit
       does not calibrate.
     - serious
     - Both cells use sky130_fd_pr__res_high_po_5p73, re-sized in length.
     - LVS in signoff/gm.toml. Rows cutoff and drift on the extracted cell.
     - yes
   * - R20
     - The benches load each output with 2 pF to vss, which also loads the common-mode loop. An ADC
       whose capacitor floats between the outputs, or whose switches are open, removes it, so the
       loop's unity gain rises about 1.5 times and code 0 with the load is not the lightest node.
     - moderate
     - The cmloop bench also breaks node 2 at code 0 with the ADC capacitors removed, and pm_deg is
       the worst of its three cases. That case is the worst at every corner, and it meets 45
       degrees with the loop unchanged.
     - Row cm_stability at every corner (bench cmloop).
     - yes

   * - R21
     - The master integrator of the tuning loop integrates its own input offset with V_i. About
       3.3 mV sigma against 50 mV is 6.5% sigma of G / C, so many mismatch samples would land
       outside the cutoff window.
     - serious
     - A chopper crosses the master's inputs and outputs at T / 2, with T = 100 ns and the chop on
       a rising edge of a 20, 40 or 80 MHz reference.
     - Row loop_mismatch (30 samples at tt, bench loop in signoff/tune.toml). The chopper's
       planted fault, its crossed output switches wired straight, must fail loop_tt.
     - yes
   * - R22
     - A tuner with its own pb_bias differs from the filter by about 1.3% sigma in G, from the gm
       devices' threshold mismatch.
     - serious
     - The master takes a fifth output of the filter's own pb_bias.
     - Row loop_mismatch. pb_lpf has a fifth output ibt, and the loop bench's cutoff deck measures
       the same bias cell and tuner with the same mismatch draws as the loop, which the bench
       checks on the master's reference level.
     - yes
   * - R23
     - Node 1 built from two node-2 banks in parallel is 3.8 pF short of its C_0, so Q moves from
       0.87 to 0.79 over the codes and the first step is 2.6%.
     - serious, had that option been taken
     - Two parameter-free bank cells, pb_capbank1 and pb_capbank2, each with its own fixed count,
       chosen on the extracted banks. Node 1's bit k is 2^(k+1) units and node 2's is 2^k units of
       one MIM unit.
     - Rows trim_span, trim_step and cutoff on the extracted banks (signoff/lpf.toml). Rows
       bank1_inl and bank2_inl (signoff/bank.toml).
     - yes
   * - R24
     - A master at the string's vdd / 2 common mode sits at 0.855 V at 1.71 V, where its tails keep
       about 18 mV at ff, 85 C.
     - serious
     - A unity-gain amplifier holds the string's midpoint at vcm.
     - Row master_headroom at every corner (bench tunehead in signoff/tune.toml): replicas of the
       master's devices read at the end of every trial of a run, with the controller's search and an
       ideal comparator, so the largest V_o that a run meets is covered. The same bench and the
       loop bench at the crossings, ff at 1.71 V and 85 C among them (make crossings,
       doc/crossings_tuner.md).
     - no: the input tails hold, but the master's common-mode feedback tail keeps 41.6 mV at
       ff_hot and 40.0 mV at ss, 1.71 V with low passives, and at ff, 1.71 V and 85 C the output
       cascode xm4n leaves saturation at the end of the first trial (-14.4 mV). The loop's cutoff
       still lands inside the window at every corner and crossing (signoff/pending).
   * - R25
     - fc C2 falls 1.8% from code 0 to code 31, so a master copying C2 aims 1.0% high at code 0
       and 0.8% low at code 31.
     - moderate
     - The master's fixed part is sized from the filter's own fc(k), so fc(k) C_m(k) is flat.
     - Row loop at -40, 27 and 85 C at every corner. Row master_flatness at every corner (bench
       flatness): the filter's fc(k) and the master's output after one trial at every code, so
       fc(k) / V_o(k) carries C_m with the chop's charge and the master's own departures. The row
       holds the budget's C_m line and the master's departures together, 1.5%.
     - yes
   * - R26
     - A reset code of 16 puts the cutoff outside the window at every corner, and a reset in
       mid-run moved the code of a filter that passes signal.
     - minor
     - Reset sets the filter's code to 13 and clears the SAR. The filter's code changes only when
       a run ends.
     - Rows logic_bench (a reset in mid-run, the code checked at every clock of a run) and
       logic_reset (no unknown output in Icarus).
     - yes
   * - R27
     - The loop clamps at code 0 at ss_cold and at 31 at ff_hot, so a comparator stuck in one
       direction passes there.
     - minor
     - The loop row also runs at -40 and 85 C at every corner, where tt's codes lie inside the
       array.
     - Rows loop_tt and loop, and the planted fault chopper_straight, which drives every decision
       to 0.
     - yes
   * - R28
     - A whole-circuit loop bench of about 8 us at a 0.5 ns step costs 9 to 14 CPU minutes a
       corner, while CI already ran about 37 minutes.
     - moderate
     - The loop bench stops the clock at done and measures a copy of the filter by AC. CI was
       brought under its time first: the trim search and the 32-code sweeps set codes with alter,
       and the offset, start-up, HD3 and function transients were cut to what their figures need.
     - .ci/run wall time and each bench's runs and time, in the README. The loop bench runs the
       power-up with a free step and a 0.69 us run at 80 MHz at 0.5 ns on the bias cell and the
       tuner only, then the cutoff in a second deck.
     - run, but over budget: the sign-off's single-threaded total is about 11,600 s against
       6000 s, and CI's wall time over 20 minutes (README, CPU time)
   * - R29
     - The kit's MIM model has no bottom-plate capacitance, so a switched unit's met3 plate, which
       stays on the node through an off switch, was missing from the schematic banks. With it the
       span falls to 24.7%.
     - serious
     - The banks are drawn and extracted, and the fixed counts are chosen again on the extracted
       banks.
     - Rows trim_span and trim_step at every corner on the extracted banks.
     - yes
   * - R30
     - The model's tanh limit was fitted to the cell's curvature at signal level, 256 uA at tt,
       while the cell clips at 144 uA, so the model's HD3 at 600 mVpp was 3.6 dB optimistic at
       ss_cold.
     - moderate
     - The model's current is I_p tanh(u (1 + c_3 u^2 + c_5 u^4)) with u = G y / I_p, I_p the
       cell's plateau and c_3, c_5 fitted below 3/4 of it, so the curve follows the cell's DC
       curve to its plateau.
     - The datasheet's HD3 against amplitude, with a transistor point at 600 mVpp at every
       corner.
     - yes
   * - R31
     - The trim range covered the process at 27 C and no more. Code 31 gave 10.528 MHz at -40 C on
       ff_hot's process and supply, and code 0 gave 9.860 MHz at 85 C on ss_cold's, so a loop that
       trims at the die's own temperature could not reach the 9.5 to 10.5 MHz window at ff_hot and
       -40 C.
     - serious
     - The unit grows from 7.7 to 7.77 um, which moves the range down by about 2%, with the ADC's
       2 pF left as the benches draw it. Node 1's top-plate straps are widened from 4.6 to 6.8 um
       over the fixed units, which takes back the 0.14% that the larger unit added to the increment
       per code, so both trim rows keep their margin.
     - Project rows reach_code0 (fc(0) at least 9.6 MHz) and reach_code31 (fc(31) at most
       10.4 MHz) at -40, 27 and 85 C at every corner (bench reach), also at the crossings. Rows
       trim_span and trim_step at every corner.
     - yes
   * - R32
     - An off trim switch leaves its bottom plate floating, and through the supply ramp the plate
       follows its node to about 0.85 V. A later code that closes the switch dumps that charge:
       code 31 after a power-up with the pins low took node 1's common mode 356 mV below vcm at tt.
       How deep it goes depends on how long ago the chip powered up.
     - serious
     - Every trim pin is high from the start of the supply ramp until 0.5 us after its end, so every
       plate starts at vss. Releasing the pins at the ramp's end is too early, because plates that
       open while the filter is still starting follow their node up too. Every power-up bench
       follows the rule, the README and the datasheet state it, and the tuner's controller holds
       all five code outputs high while rst_n is low and loads 13 on release.
     - Project row code_load (bench codeload, at most 30 mV at every corner), with the pins-low
       case printed beside it. Rows logic_bench and logic_reset, and the whole-circuit rows
       function_auto_tt and function_auto, whose benches hold rst_n low through power-up.
     - yes
   * - R33
     - pb_bias's start-up pull-up (pfet_01v8, w = 0.42 um, l = 20 um) falls in a bin whose Pclm is
       negative at ss, a fatal error of BSIM4's parameter check that the sign-off's ngspice set-up
       switches off, so the ss figures of that device rested on an invalid model.
     - moderate
     - Four devices of w = 0.42 um and l = 5 um in series, in a valid bin at every corner, with the
       same standing current (0.55 uA at tt against 0.545 uA), in the schematic and the drawing.
     - An operating point of pb_bias at tt, ss and ff in a plain ngspice deck with the parameter
       check on, written down in the design failures. Rows bias_startup and startup.
     - yes
   * - R34
     - The bank bench drove p and held n, so a fault in the n half alone passed. The bias start-up
       bench read only when the outputs settle, so a cell that settles to a wrong steady current
       passed.
     - minor
     - The bank bench measures each half with the other held and prints the worse. The bias
       start-up bench also runs an operating point and prints each output's settled current
       against it.
     - Rows bank1_inl and bank2_inl on the worse half. Project row bias_settled (within 2% of the
       operating point, both ramps) in signoff/bias.toml. Tests with the n half alone bent.
     - yes
   * - R35
     - The documents left out the tuner's standing power, and promised no code search at test
       though the loop with mismatch at ss_cold was seen under 9.5 MHz.
     - moderate
     - README and datasheet state both.
     - None: documents only.
     - no
