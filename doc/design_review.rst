Design review
=============

The plan was reviewed before any circuit was drawn. Each case below was worked through the plan at its worst corner by reading it and by first-order analysis against the kit's model files, with real loads, and the plan was changed where it failed. No limit was eased. The last column names the bench or test that now shows the case. A second review of the plan added three cases (SR-1 to SR-3). The first landing was reviewed again by reading its netlists, benches and controller, rerunning ramp10 and running CI on a clean clone; its cases are FL-1 to FL-11. The third landing was reviewed by rerunning its failing decks one setting at a time and by a fresh reading of the revised plan; its cases are FL-12 to FL-19 at the end.

.. list-table::
   :header-rows: 1
   :widths: 8 30 10 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - With the ramp on the non-inverting input, a rise in the feedback lowers the pass gate, so the loop runs away to a rail.
     - serious
     - The feedback drives the non-inverting input and the ramp the inverting one, because the pass device inverts.
     - pm prints ``loop_sign`` (own row ``loop_sign``); the planted layout fault ``crossed_pair_gates`` must fail ``loop_sign`` (its phase margin reads about 240 deg and passes), and ``swap_amp_inputs`` must fail LVS.
   * - DR-2
     - Every ramp starts with the pass gate at vdda and both inputs at 0 V, so the amplifier slews for microseconds before the domain moves.
     - serious
     - The ramp capacitor rests on a pedestal of about 10 mV through a 10 us BIAS state, and the pre-load keeps the pass device conducting.
     - ramp10 prints ``vpuf_bias_mv``, its peak through BIAS ``vpuf_bias_peak_mv`` and ``delay150_us`` at every corner (own rows ``bias_pedestal``, ``bias_peak`` and ``ramp_start``).
   * - DR-3
     - With the divider as the only load, the pass current grows ninefold along the ramp and the loop lag shrinks, which shortens the 10 us ramp.
     - serious
     - A 50 uA pre-load from BIAS to the end of SETTLE, a 1% mirror budget and a 0.1 us lag-difference budget.
     - ramp10 prints ``lag10_us`` and ``lag90_us``; pm runs with the pre-load on and off.
   * - DR-4
     - The free-running clock, the bias sink and logic leakage add up to 2.5 uA powered down.
     - serious
     - One clock-gate cell stops the controller clock in OFF, and the bias pin is disconnected and held at vssa.
     - sleep prints the share of each supply with the clock and the bias sink connected.
   * - DR-5
     - After a plain power-down, a node that held 1 keeps 0.1 to 0.45 V for hundreds of microseconds at -40 C, so the next power-up repeats the last written state.
     - serious
     - POWER_DOWN raises every wordline with the bitlines held at 0 V while the domain falls, and the same erase runs after a reset.
     - remanence at ss_cold (own row ``remanence_fhd``: readout distance to the written pattern at least 0.4), met at 0.473 to 0.504 on two mismatch samples (development run). The first whole-macro runs read the written data back: the amplifier turned off before the wordlines rose, and the wordline drivers, which run from vpuf, had no supply left. The controller now turns the amplifier off one clock into ERASE (note ``remanence-erase``).
   * - DR-6
     - Bisection of one device offset alone returns an arbitrary weight for a symmetric cell.
     - serious
     - Weights are taken against a reference device held at +20 mV.
     - Not built yet: the model and its unit test are listed in ``signoff/pending``.
   * - DR-7
     - Whole-macro runs at 20 MHz were estimated at hours of CPU time for CI.
     - serious
     - One access per clock, 1 ns edges, forced 10 us ramps where the row allows, no clock in the ramp benches.
     - The simulation-cost table in the README, measured on this design. The CI run of 46b1dd8 took 134 min and exceeded the CI's limit; the cuts (a uniqueness bench of two regulated arrays, shared runs for the project's rows, and bypass, since taken back in the macro decks for the flipped bit cells of FL-4) are in the simulation-cost note. The plan's budget of 60 min is not met.
   * - DR-8
     - A comparator that only clamps the ramp chatters around vref.
     - moderate
     - The comparator sets a latch that only the re-arm in BIAS clears, and the latch connects vref to the capacitor.
     - ramp and vfinal benches print ``done_edges`` and ``ripple_mv`` (own rows ``ramp_done_edges`` and ``settled_done_edges``).
   * - DR-9
     - A regular PMOS input pair has no tail headroom at 0.6 V common mode at -40 C and 1.71 V.
     - moderate
     - Low-threshold PMOS input pair.
     - amp_cm at sf_cold and ss_cold (own row ``amp_gain``).
   * - DR-10
     - The pass device was sized at the ss corner, but sf has the slowest PMOS.
     - moderate
     - Pass device sized for 150 uA at 150 mV dropout at sf_cold with its gate at 0.4 V or above.
     - vfinal and pm print ``gate_v``.
   * - DR-11
     - Two clocks an access made the readout 128 cycles.
     - minor
     - One access per clock.
     - powerup prints ``readout_cycles`` (own row ``readout_cycles``).
   * - SR-1
     - At the edge that ends an access, precharge could resume before the sense amplifier isolates, and a row could open while another is still on, once the strobes have different gate and wire delays.
     - serious
     - Interlocks in the column periphery: a new column select passes a latch that is open only while the sense amplifiers are in reset, and precharge waits for sae and for every mux to be off. The controller turns a wordline on only at a falling edge and off only at a rising edge, so rows change while every wordline is off.
     - A gate-level development deck of the controller and column found two such skews, both fixed in the column (notes ``column-select-race`` and ``precharge-before-isolation``). The memory-port bench with the controller as kit cells (``benches/strobe.sp``, a long run outside CI) read 0 errors at tt, with precharge starting 0.44 ns after the sense amplifiers decide at the tightest; the slow and fast corners have not been run, and the case with routed wire delays waits for the controller's layout. Both are listed in ``signoff/pending``.
   * - SR-2
     - The amplifier sees only the pedestal in BIAS, so the pass gate may not reach conduction before RAMP, and the domain then starts with a step; a domain that rises in BIAS can resolve cells before the ramp.
     - serious
     - A turn-on assist brings the pass gate to conduction in BIAS, the second stage leaves the input pair saturated at 0 V input, and the ramp capacitor is emptied while the bias is off, so BIAS charges it from 0 V to the pedestal (notes ``regulator-start``, ``second-stage-headroom`` and ``bias-overshoot``).
     - ramp10 at every corner: own rows ``bias_peak`` (vpuf at most 40 mV through BIAS) and ``ramp_start`` (delay to 150 mV at most 1.5 us).
   * - SR-3
     - If the erase failed in a fifth of the cells, the readout would still differ from the written pattern in 0.4 of the bits, so the distance row alone passes while two power-ups of one chip differ in about 51 bits.
     - serious
     - None in the circuit for the case itself; the bench compares the two readouts themselves.
     - remanence at ss_cold writes the pattern, powers down and up, writes the inverse, powers down and up, all in one run, and prints ``pair_bits``, the bits in which the two readouts differ. Own row ``remanence_pair`` (at most 2 of 256) runs it on two mismatch samples, each one run with one draw. With the erase fix of DR-5 it reads 11 and 22 (development run): still open, and listed in ``signoff/pending``.
   * - FL-1
     - The pre-load sink turns off in one step at the end of SETTLE and the domain rises to 1.75 V at tt and 1.82 V at ff_hot just as the reads begin.
     - serious
     - The sink stays on until ERASE and turns off with the amplifier, one clock into ERASE (note ``preload-release``).
     - Own row ``domain_peak`` on powerup at every corner on both samples (highest vpuf from the first access to the end of the run, in HOLD).
   * - FL-2
     - The sign-off took 94 min on 8 cores and over 400 CPU-min, more than a 2-core CI machine can finish in 120 min.
     - serious
     - Each long bench was profiled with ``rusage all`` by phase. Set-up is about 9 s a run, not the 3 min that was thought; the time is in the access clocks, about 44 accepted and 15 rejected time points for each 50 ns access, at the controller's output edges. The current bench's logic run calls lean copies of the kit's device subcircuits and runs at ngspice's truncation tolerance of 7, which cut it from 99 to about 25 min with the logic share within 0.3 uA (note ``simulation-cost``).
     - The cost table in the README and the bottom-up count in the cost note (about 550 CPU-min for the benches built). The budget is not met.
   * - FL-3
     - The current bench pulsed start at a fixed time, and its kit-cell controller erased twice after one reset, so the start was lost and ``ramp_current`` had no value.
     - serious
     - The double erase came from ngspice's default charge tolerance, far above the charge on the kit cells' inner nodes, and not from the logic; the decks with the controller as kit cells now set chgtol at or below 1 fC (notes ``simulated-logic`` and ``cell-flip-between-steps``). The release of rst_n is synchronised, and the current bench's host waits for busy. The current bench's logic run clocks its kit cells 5 ns before the macro run's edges, clear of the bench's reset release, which met its edge at 125 ns in the CI run of 63f3af2. Every bench that pulses start now does it from a host that waits for busy to fall: powerup and adaptive run the host in the controller's Icarus process, as checker and remanence do.
     - current prints ``erase_us`` and ``ramp_lag_ns`` and fails when the two controllers are out of step; row ``ramp_current``. sleep prints the gate-level erase length after reset (``erase_us``).
   * - FL-4
     - checker reads whole words wrong at ff_hot and fs_hot, and powerup differs from the probed cells in 2 bits at fs_hot.
     - serious
     - Partly the solver: a resolved bit cell flipped within one 0.16 ns step with nothing driving it (adaptive at tt), and with chgtol at 0.1 fC in every deck checker and powerup read 0 at fs_hot. At ff_hot checker still read 8 errors and powerup 2 bits in one sample; those two cells also flipped within one step, and neither flips with bypass off or with the Sparse solver (development runs). 0.1 fC doubled the macro benches' cost and was taken back. The macro decks now run with bypass off, which ended the flip at tt; checker still reads 8 errors at ff_hot, and powerup read 7 flipped cells at ff_hot sample 1, each in the first step after the controller's outputs began to switch (development runs). Which setting ends the flips is left to the cost work, with that signature as its lead (notes ``cell-flip-between-steps`` and ``checker-words``).
       Probed reruns then showed the cause of the whole-word misses: the kit latch that holds each column select dropped its state in one solver step as it closed, at the macro decks' truncation tolerance of 7, so no select rose for that access; the same deck at a tolerance of 1 read every word, and the writes and reads themselves keep 24 ns and 784 mV of margin at ff_hot (note ``column-latch-state``). The pre-load kept on until ERASE took away the overshoot under the first reads.
     - Rows ``checkerboard`` and ``powerup_readout`` at five corners, ``adaptive_readout`` at tt; checker prints ``strobe_split_mv``, the smallest split towards the bit at the strobe.
   * - FL-5
     - The extracted core may lose the 6 degrees of margin that the schematic has at sf_cold.
     - moderate
     - Gate net drawn short and the Miller capacitor's bottom plate on comp_mid. Extraction still took the margin to 44.7 deg at sf_cold, so the Miller capacitor grew to 1.8 pF (notes ``regulator-layout`` and ``extracted-phase-margin``). The finger change that LVS needs put the input pair in triode through BIAS at fs_hot, and the mirror load's wider fingers balance the first stage there (note ``drawn-core-bias``).
     - ``loop_phase_margin`` on the extracted core, in ``signoff/sacra_regulator.toml`` and in the whole-macro configuration; ``bias_pedestal`` and ``bias_peak`` on the extracted core.
   * - FL-6
     - The review table said that the cases were worked by hand.
     - minor
     - The table now says how they were worked.
     - This table.
   * - FL-7
     - A reset while the domain is up clamps vpuf at once, so the erase that follows raises wordlines with no supply and the cells keep what the host wrote.
     - serious
     - The reset raises every wordline at its first instant and keeps bias, amplifier and pre-load on until one clock into ERASE, and leaves the clamp to CLAMP, so vpuf falls under raised wordlines; every output has a reset value (note ``reset-erase-order``).
     - The remanence bench's second power-down is a reset in HOLD from its host, so ``remanence_fhd`` and ``remanence_pair`` cover it.
   * - FL-8
     - The gate-level current sequence needs about 74 min, and the cost budget was set top-down.
     - serious
     - The current bench adds the supply of the macro with the controller co-simulated to that of the controller as kit cells alone through the same sequence. The bottom-up count, runs times set-up and stepping with the fault's reruns, is in the cost note.
     - current prints both shares (``analog_ua``, ``logic_ua``); cost table in the README.
   * - FL-9
     - Once drawn, the core would silence the swapped-input fault, break the gain bench and fail LVS with its probe inside.
     - serious
     - Devices-only cell with ``amp_out`` and ``gate`` pins; probe, join and outside loads in ``sacra_regulator_wired``, which every deck uses. The layout fault ``crossed_pair_gates`` crosses the pair's gate lines, and ``swap_amp_inputs`` now patches the LVS schematic. The gain bench drives the drawn cell, with vpuf from a source.
     - LVS and both faults in ``signoff/sacra_regulator.toml``.
   * - FL-10
     - A slow pre-load release cannot be built, since the sink runs in weak inversion from a shared gate node.
     - serious
     - No slow release; see FL-1.
     - As FL-1.
   * - FL-11
     - The overshoot after ramp_done alone may take the domain above 1.56 V.
     - moderate
     - The window of ``domain_peak`` starts at the first access; ramp10 prints the peak after ramp_done on its own (``end_peak_v``).
     - As FL-1.
   * - FL-12
     - The kit's cell netlists carry no junction areas, so the inner nodes of the column-select latch hold only overlap charge, and the solver lost its state.
     - serious
     - Every kit cell at transistor level is extracted in the build from the kit's own layout with its junction areas (``make kit``), and the decks take those netlists through the configuration's cell keys.
     - ``checkerboard`` and ``powerup_readout`` at every corner with their samples, and the health rows ``select_faults`` and ``cell_flips``.
   * - FL-13
     - A truncation tolerance of 7, chosen for speed, moved ``checkerboard`` at tt from 0 to 4 errors.
     - serious
     - XSPICE's own tolerance of 1 is the reference, and a cheaper setting stands only where it gives the reference's figures on the decks that failed. With the kit cells' junction areas the select latch held at 7, but bit cells flipped with their wordline low at ff_hot and fs_hot, and a tolerance of 3 still flipped 21 cells in checker at ff_hot, so checker and powerup run at 1. adaptive followed after a cell flip at 7 in the CI run of 473db3f. Every whole-macro deck prints ``select_faults`` and ``cell_flips``.
     - The recorded comparison in the simulation-cost note; the health rows at every corner each deck runs.
   * - FL-14
     - The drawn core was off main, so the phase margin was judged on a schematic.
     - serious
     - The mirror load's fingers grew to 1.2 um, which balances the first stage at the end of BIAS at fs_hot on the drawn sizes (note ``drawn-core-bias``), and the core came back into main.
     - ``bias_pedestal`` and ``bias_peak`` on the extracted core at every corner; ``signoff/sacra_regulator.toml`` in CI with its layout fault.
   * - FL-15
     - The sign-off could not hold the additions inside CI's limit on a slow day.
     - serious
     - Lean device copies in every leaf and kit-cell netlist, with identical parallel devices as one instance, the sleep bench split into an analog and a logic run, checker and remanence from the regulated domain in HOLD, the layout fault in the core's own configuration only, the core's configuration beside the macro's, and eight runs at a time (simulation-cost note). checker at every corner (30.8 to 46.1 min) and the current bench (50.3 min) still take over 30 min, and the whole run took 76.6 min in the CI run of 68871a5, against 100 min for 473db3f.
     - The README's cost table from the CI run of 68871a5.
   * - FL-16
     - Bisecting each device's weight in its own transients needs thousands of transients a CI run.
     - serious
     - The coefficients are characterised side by side in one regulated array, a coarse and a fine pass a grid point.
     - The model bench's CPU time in the cost table; the fitting code's unit tests.
   * - FL-17
     - Coefficient cells that carry the sample's own mismatch shift every model cell, and the agreement misses by chance.
     - serious
     - The characterisation devices carry the kit's threshold without its mismatch term, and the reference sits at its measured balance plus 20 mV.
     - The model bench prints its cells' largest own offset; ``model_agreement`` at every corner.
   * - FL-18
     - An integration band set by the ramp time, not a simulation, would decide how noise depends on the ramp.
     - serious
     - sigma_n comes from the cell's own simulated noise at its balance point, so the ramp acts through the operating point only.
     - The model bench prints sigma_n and the band at each grid point.
   * - FL-19
     - The model drew NMOS mismatch 2.6 to 4.1 times too small.
     - moderate
     - The model draws each device's shift from the kit's whole expression, size factor included.
     - A unit test against the delvto of one transistor run of the array, within 15% for each device type.
