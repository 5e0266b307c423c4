Design review
=============

The architecture was reviewed before any circuit was designed, by reviewers who saw only the
specification and the plan. They worked concrete cases through the plan and reported each fault
with the case that shows it. The plan was fixed for each fault, and the table below records the
fault, its severity, the fix, and the run or test that covers it. A second reading of the plan
added three cases (R1 to R3), which were taken up together with the first transistor-level cut.

Where a covering run names a part that is not built yet, the fault is also listed in
``signoff/pending`` until that part exists.

.. list-table::
   :header-rows: 1
   :widths: 4 8 38 30 20

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - high
     - Fed from a plain 50 µA mirror, VCN sags and VCP rises under the cascode-gate charge that
       every cell turn-on moves (about 0.1 mA and 0.3 mA on average), so the cascodes stay off and
       every gain row fails at typical.
     - VCN and VCP are low-impedance rails able to source 0.3 mA and sink 0.8 mA, with 20 pF and
       40 pF of MIM at the array. Followers had no headroom at slow_cold, so each rail is a shunt
       stack of the cell's own cascode device fed 375 µA (VCN) or drained by 875 µA (VCP).
     - ``bias_rails`` bench (rail ripple while the enables play the sine sequence); gain and
       function rows. The ripple is still 18 to 62 mV against the 10 mV aim, which is listed in
       ``signoff/pending``.
   * - 2
     - high
     - From a supply ramp, C_cn charges to VBN through the gate-bias resistor and VMID must charge
       four C_AC, which takes longer than a 100 ns bench, so figures would be taken on a moving
       bias.
     - Whole-branch benches start from a converged operating point with the TIA outputs set by
       ``.nodeset``, and print a settling check (``settle_mv``) before their window. VMID is
       buffered. A start-up run from a supply ramp is a recorded make target.
     - ``settle_mv`` of the gain, concurrent and folding benches; ``make startup``, which shows
       VMID and the LNTA outputs still moving after 1 µs, so the VMID buffer is listed in
       ``signoff/pending``.
   * - 3
     - high
     - Seventeen long runs with the sequencer as kit cells in every deck, plus a reltol check,
       exceed the CI time aim.
     - Runs start from the operating point and last 150 ns. The sequencer runs as its RTL in
       d_cosim behind kit buffer cells. Its kit-cell netlist runs only in the gain bench, for
       power. The reltol check is a recorded make target.
     - CPU time of the longest run and CI wall time, recorded in the README.
   * - 4
     - high
     - The power table missed about 4 mW (TIA current for phase margin, LO edges, bias and
       enable buffers) and came out at 23 to 24 mW.
     - C_BB of at most 5 pF, TIAs booked at 1.5 mA, lo_gen at 6 mW, total 20.8 mW. The mixer
       switch width is the lever.
     - ``power`` row (gain bench, with the kit-cell sequencer).
   * - 5
     - medium
     - An array bench at the peak codes only enables the P halves, so an I/Q imbalance confined to
       the N halves passes unseen.
     - The array bench runs all eight frozen codes for both LNTAs and takes the DFT fundamental
       of each LNTA's complex gains.
     - ``array_iq_balance`` (drawn array, later part).
   * - 6
     - medium
     - No overlap and a small gap at the switch threshold cannot both hold at slow_cold and
       fast_hot, because the threshold moves from about 86% to about 50% of the swing.
     - No overlap at fast_hot, a gap below 50 ps at slow_cold, and the four threshold crossings
       within 2 ps of each other at both corners.
     - ``lo_phases`` bench at both extreme corners (``make blocks``).
   * - 7
     - medium
     - A conversion gain taken as the ratio of the complex output bin to the RF bin reads 6 dB
       high.
     - CG is the real combined output's amplitude over the RF node's amplitude,
       abs(Z(f_bb)) / (2·abs(V_RF(f_RF))).
     - ``tests/test_measure.py`` (known gains, so a factor of 2 fails); cg rows.
   * - 8
     - medium
     - Comparing 560 MHz at 10 MHz with 870 MHz at 20 MHz at one output mixes in the TIA and
       RF-node slopes (about 1.5 dB).
     - Each carrier's own output over its leak into the other output, both bins of the leak
       added in power, at the same baseband frequency. sbr_db is the worse carrier.
     - ``tests/test_measure.py`` (leaks in either bin, worse carrier in both orders); sbr rows.
   * - 9
     - medium
     - 28 cells with 4 to 6 pF of gate and gate-bias resistors of 0.4 to 1.2 kΩ load the
       25 Ω RF node, costing noise figure at 850 MHz and flatness.
     - RF load at most 3 pF, the nMOS carrying most of the g_m, gate-bias resistors of at least
       5 kΩ (10 kΩ in the top).
     - ``array_dc`` bench (``cin_pf``); cg_flatness row; noise figure from the model (later part).
   * - 10
     - medium
     - At a frozen peak code, an nMOS/pMOS current mismatch δ flows through R_DC, and DIBL in a
       plain mirror moves δ by about 7% across the supply, past the output window.
     - The references replicate the cell's cascoded stack, the cell currents must agree within
       3%, and VMID is buffered.
     - ``array_dc`` bench (``imbalance_pct`` and output levels at slow_cold and fast_hot,
       ``make blocks``).
   * - 11
     - medium
     - A planted layout fault that moves a cell into the other LNTA's slot keeps connectivity and
       gives about 50 dB, above the 40 dB limit, so nothing turns from pass to fail.
     - The planted layout fault wires one I_P_A cell to the Q_P_A enable line instead.
     - Faults check of the drawn array (later part).
   * - 12
     - medium
     - A freeze multiplexer after the decode and the test_code input path fail 1.2 GHz at the
       slow library with a 5% derate.
     - The synchronized test_freeze loads the Johnson counter, so the multiplexer sits only in
       the counter's next state. One two-input gate per decode. test_code is bounded to one period,
       like the asynchronous inputs.
     - ``logic_slack_slow`` (``flow`` bench). The routed counter still missed setup by 0.10 ns at
       the slow library, because its next state decoded the freeze on the way (three gates behind
       registers that take 0.55 ns of the 0.833 ns period). The choice of run, hold or load and the
       code to load are now registered a clock ahead, so the next state is one AND-OR per bit, and
       the worst slack was 10.9 ps (CI run); with the self-correcting counter of case E8 it is
       20.5 ps.
   * - 13
     - medium
     - The phase allocation added 3 ps at 700 MHz and 10 ps at 150 MHz wrongly; at 3σ it gives
       31.5 dB, not 32.6 dB.
     - LO quadrature σ tightened to 2.3 ps, which keeps θ = 2.4° and 32.6 dB.
     - ``sbr_mismatch`` row (eight fixed-seed samples).
   * - 14
     - high
     - C_AC and C_BB block DC, so a TIA with its inputs and outputs at VDD has its input pair off
       and stays there.
     - The CMFB acts on a pull-down branch at each output. Whole-branch runs set the TIA outputs
       by ``.nodeset``.
     - ``tia_startup`` row (from outputs at VDD and from a supply ramp, every corner).
   * - R1
     - high
     - The placed and routed sequencer can delay some enables against others. A 67 ps delay of
       the four Q enables is 3.6° at 150 MHz and limits sideband rejection to 30 dB, while the
       whole-branch runs (RTL behind eight like buffers) and the flow's slack rows all pass.
     - The flow script builds each enable's register and driver chain as one lane at the die's edge
       beside its pin, one chain for each group's load, and prints the spread of the routed
       delays at both libraries, which two project rows hold to 10 ps. The stock flow alone gave
       about 67 ps; the lanes give 4.2 ps at both libraries (CI run). The whole-branch runs do not yet
       apply the routed stage to the enables.
     - ``enable_spread_slow`` and ``enable_spread_fast`` rows (``flow`` bench); the routed stage in
       the whole-branch runs is listed in ``signoff/pending``.
   * - R2
     - high
     - Only the array bench sees the extracted array, alone and at frozen codes. The
       whole-branch figures are taken with an array that has no wiring, so a 1 pF wire load on
       every LNTA output (227 Ω at 700 MHz) would cut the gain unseen.
     - Once gm_array is drawn, the gain, concurrent and folding benches run with its extracted
       netlist at every corner and in the mismatch samples, with the CPU budget recomputed.
     - Drawn array (later part); listed in ``signoff/pending``.
   * - R3
     - high
     - The counter loaded test_code on every clock of the synchronized freeze. A test_code change
       in the two clocks after test_freeze falls could be captured as a mix of two codes, an
       illegal Johnson state that cycles until reset.
     - test_code is loaded in the first clock of the synchronized freeze only, and the count is
       then held. Leaving freeze no longer samples test_code.
     - ``freeze_exit`` row (Icarus testbench that moves test_code bit by bit while the
       synchronizer still holds freeze; it reports 24 errors with the earlier load rule).

Review of the first transistor-level cut
----------------------------------------

The landed first cut was reviewed by rerunning its benches on a fresh clone, by running its block
benches at crossed corners and by a waveform diagnosis of the whole branch at slow_cold (C1 to C7), and
by a reading of the as-built circuits with hand calculations (C8 to C13). The repairs were made in the
circuits named below, and two further faults (N1, N2) were found while they were made. Every figure in
this table is from the schematic netlists.

.. list-table::
   :header-rows: 1
   :widths: 4 8 38 30 20

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - C1
     - high
     - The main command ran the eight mismatch samples as well (11 transients) and exited 2 on the
       unmeasured model_agreement row, so it never printed its table.
     - ``scripts/typical`` (``make branch``) runs gain, concurrent and folding at typical with
       ``--samples 0``, prints the table, and exits 0 only when every missed row is listed in
       ``signoff/pending``. Stretch rows gate nothing.
     - The README's main command on a fresh clone of 3d40750 with an empty HOME: it printed the
       rows and the table of ``signoff sim`` and exited 1, because the baseband spur row misses at
       typical.
   * - C2
     - high
     - tia_loop, tia_start and lo_phases took VCM from a divider. The bias block's VCM (62.5 µA
       into rsil) spread from 0.178 to 0.395 V, and with it tia_start took 110.8 ns at slow_cold.
     - VCM is half the source voltage of a replica of one mixer switch finger with its gate at
       VDD, so it tracks the switch threshold and the supply (0.20 to 0.39 V). The TIA's mirrors,
       CMFB load and compensation were resized for that range. Every block bench instantiates the
       bias block.
     - ``tia_startup``, ``tia_stability`` and ``tia_cm_stability`` rows, now on the bias block.
   * - C3
     - high
     - At ss, 1.08 V, 85 °C tia_start took 68.9 ns, the TIA and CMFB tails left saturation, the
       loop gain at 10 MHz was 17.2 dB and the mixer R_on reached 71 Ω.
     - The VCM generator and the TIA resizing of C2. At that crossing tia_start now settles in
       45.4 ns, the loop gain is 20.3 dB and R_on is 41.7 Ω. G_m,pk there is 57.9 mS, and the
       whole branch was not run at that crossing.
     - ``make crossed`` (doc/results/crossed.md).
   * - C4, C8
     - high
     - At slow_cold sbr_db moved with the window (36.2 to 39.5 dB). The bias drifted 20 to 30 mV per
       100 ns through the window, because the operating point is taken with every cell off.
     - Two causes were found. The switching current of the cascode gates pulled VCN down by 92 mV
       and VCP up by 70 mV, which moved the bias replicas and with them GN and GP, through 10 kΩ
       and about 17 pF. VCN and VCP are now regulated to their idle levels. The input devices'
       gate charge (about 4.7 fC a turn-on) is taken back by a dummy device on each input in every
       cell. See the failure note on the bias drift.
     - ``bias_rails`` (``vbn_shift_mv``, ``vbp_shift_mv``); ``make window``
       (doc/results/window.md); the ``settle`` rows.
   * - C4, C9
     - high
     - A spur at −50 MHz of z1 was twice the carrier at slow_cold. CP was switched from EN and CN
       one inverter later, so the n and p on-windows differed and left a net charge at every edge,
       whose 750 MHz content the LO converts to 50 MHz.
     - Both cascode drivers now start from one node through a phase splitter (a transmission gate
       to the CN driver, an inverter to the CP driver), with strong turn-on and weak turn-off
       devices. The windows agree within 6.4 ps at the three corners (5.1, 3.2 and 6.4 ps at typical, slow_cold and
       fast_hot). The largest
       baseband spur is printed as ``spur_db`` and held by a project row.
     - ``gm_cell`` bench; ``baseband_spur`` row.
   * - C5
     - medium
     - fold_650 rested on a null of the ninth harmonic made by 234 ps of window narrowing at
       typical, and fell to 17.9 dB at slow_cold, where the narrowing was 419 ps.
     - The cell of C9 turns on and off within a few picoseconds of each other. Narrowing is now
       1.7, 3.1 and −0.2 ps at typical, slow_cold and fast_hot, so the folding sits near the staircase's own 19 dB.
     - ``fold_650`` row at every corner; ``gm_cell`` bench.
   * - C6
     - medium
     - The whole-branch operating point needed source stepping at every corner and the transient
       fallback at slow_cold.
     - The cause is the divider held by ``.ic``. Without it gmin stepping converges, but onto the
       latches' metastable point. Held, the clocked inverters' stacked nodes sit between two off
       devices, set by leakage alone. The whole-branch decks add 10 GΩ from every node to ground
       (``gshunt``), after which the operating point converged by gmin stepping at typical and fast_hot and by
       source stepping at slow_cold and in seven of its eight samples, with no transient fallback.
     - The run logs of the whole-branch benches.
   * - C7
     - medium
     - cg at slow_cold was 20.6 dB, 0.6 dB over the limit before any extracted wiring.
     - The narrowed windows of C5 cost gain at slow_cold. With the cell of C9, cg at slow_cold is
       23.8 dB (550 MHz carrier) and 24.0 dB (850 MHz carrier).
     - ``cg_low`` and ``cg_high`` rows.
   * - C10
     - high
     - Magic writes each finger as a device. The drawn array extracts as 2212 devices against the
       schematic's 616, and the array bench's three corners took 193 s on that netlist against
       79 s on the merged one (spec check of ``signoff run signoff/gm_array.toml``).
     - The array keeps the schematic's finger counts, and the whole branch runs on Magic's
       netlist with the fingers of each device merged again (``layout/merge_fingers.py``), which
       keeps every extracted capacitance and signs off as the project's own extraction. The array's
       own configuration simulates Magic's netlist. The array bench gave 43.36 and 43.32 dB on
       the two netlists of the first drawing, and 65.25 and 64.91 dB on the final one (typical). A whole-branch run on the extracted array costs about what it did on the
       schematic (about 19 CPU-minutes at typical, shared cores).
     - ``signoff run signoff/gm_array.toml``; the run times in the README.
   * - C11
     - medium
     - Extracted MOS are simulated with ``pre_layout=0``, which shortens the modelled gate
       overlap, and Magic puts little of it back.
     - Not fixable in the project. The comparison is recorded, with the branch figures at
       slow_cold with the overlap put back, and the item is a 'tool:' row.
     - ``make overlap`` (doc/results/gate_overlap.md); ``signoff/pending``.
   * - C12
     - medium
     - At ss the TIA needs VCM of at least about 0.22 V and the mixer R_on of at most 50 Ω needs
       VCM below about 0.25 to 0.27 V, while IREF into rsil spread VCM over 0.17 to 0.34 V.
     - The VCM generator of C2. The CMFB keeps 55.4 degrees of margin at fast_hot.
     - ``tia_startup`` and ``tia_cm_stability`` rows; ``make crossed``.
   * - C13
     - high
     - At slow_cold two of the eight mismatch samples (28.9 and 29.2 dB) missed the 30 dB that the
       specification sets in every sample at every corner, and CI samples at typical only.
     - ``make corner-samples`` runs the concurrent bench in the eight samples at slow_cold and at
       fast_hot. Every sample met 30 dB then: on the schematic array the worst was 34.9 dB at
       slow_cold and 36.6 dB at fast_hot, after the rails, the cell and the VCM generator above; on
       the extracted array it was 30.49 dB at slow_cold and 33.52 dB at fast_hot on c964541, and is
       28.72 dB (sample 1, open) and 33.18 dB on 465ff0c. The drawn
       array's enable coupling (D3) costs about 7 dB at slow_cold with nominal devices.
     - doc/results/corner_samples.md; ``signoff/pending``.
   * - N1
     - high
     - The LO generator alone, in eight samples, shows a quadrature σ of 4.9 to 5.6 ps at typical
       and 6.2 to 8.5 ps at slow_cold, against the plan's 2.3 ps, and its pulse widths add a gain
       error. At 3σ it allows about 30 dB at slow_cold by itself.
     - Not fixed. Widening the divider, NOR and first buffer stages fourfold cost 2.3 mW, left σ at
       4.3 to 4.6 ps at typical and stopped the divider at slow_cold, so it was not kept.
     - ``make mismatch-blocks`` (doc/results/mismatch.md); ``signoff/pending``.
   * - N2
     - medium
     - The faster cell drivers moved more charge through the rails, and a first run of the whole
       branch with them at typical gave sbr_db of 41.0 dB and sir_db of 40.9 dB, against 48.7 and
       51.9 dB with the first cut, with VCN 125 mV below its idle level.
     - The regulated rails of C4 and C8.
     - ``concurrent`` rows at every corner.

Review of the drawn array
-------------------------

Three faults were found when the array was first drawn, extracted and run in the whole branch. The
first two were mended in the drawing; the third is open.

.. list-table::
   :header-rows: 1
   :widths: 4 8 38 30 20

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - D1
     - high
     - The enable line at the edge of its bundle (I_P_A) carried 348 fF against 469 fF on the
       other A lines, so LNTA-I's peak group switched before LNTA-Q's, and each output line coupled
       164 fF to its neighbouring enable. The whole branch at typical gave sbr_db of 26.4 dB and
       spur_db of 4.7 dB, while the array alone at frozen codes gave 43.4 dB.
     - Supply lines at both ends of each bundle, outputs between supply tracks and away from the
       enables. The A lines now carry 296 to 301 fF and the B lines 232 to 236 fF, and sbr_db at
       typical rose to 38.0 dB.
     - ``sbr`` and ``baseband_spur`` rows on the extracted array; the failure note on the enable
       line loading.
   * - D2
     - medium
     - The I and Q output lines were neighbours (80 fF), and coupling between an I and a Q output is
       a phase error between them: the extracted array alone showed 0.44 degrees and
       array_iq_balance of 48.3 to 49.9 dB, against 180 dB on the schematic.
     - A VDD line and bar between LNTA-I's outputs and LNTA-Q's. The phase error is now
       0.002 degrees and array_iq_balance 76.7 to 78.4 dB.
     - ``array_iq_balance``.
   * - D3
     - high
     - Neighbouring enable lines still couple about 79 fF each, so an I line and a Q line with
       different neighbours switch at different times. At slow_cold sbr_db is 34.1 dB on the
       extracted array against 47.7 dB on the schematic, 41.0 dB with the couplings moved to ground
       and 43.5 dB with no enable wiring at all; with the gate overlap put back it is 29.0 dB.
     - Not mended. Shielding every enable line cured the coupling at typical (48.8 dB) but added
       100 fF to each line, and with the benches' sg13g2_buf_4 sbr_db fell to 19.5 dB at slow_cold
       (48.1 dB at fast_hot).
       With the shields and sg13g2_buf_16 enable buffers sbr_db is 45.7 dB at slow_cold, but the
       baseband spur grows to 5.1 dB below the carrier; not adopted yet.
     - ``sbr`` rows; doc/attempts/sbr-extracted-1.md and sbr-extracted-2.md; ``signoff/pending``.

Review of the drawn array and the as-built bias
-----------------------------------------------

A review of the drawn array, the bias as built and the project around them found the faults below.
Those in the circuits are taken up one by one; the table grows as each is covered. Figures are from
the runs named, on the extracted array with the other blocks' schematics.

.. list-table::
   :header-rows: 1
   :widths: 4 8 38 30 20

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - E1
     - high
     - The bias block holds three feedback amplifiers (the VCN and VCP regulators and the VMID
       buffer) that nothing showed stable. Broken at its sense gate with the branch's loads, the VCN
       loop crossed at about 18 MHz beside its rail's pole and kept 45.1° at fast_hot and typical.
     - CCN (3 pF) now returns the amplifier output to VCN instead of VSS, a Miller capacitor
       across the bleeder, which splits the two poles: 66.3°, 71.7° and 67.5° at typical, slow_cold
       and fast_hot, crossing at 10.9 to 12.3 MHz, and 65.2° or more at the four crossed corners (schematic
       array).
       VCP keeps 71° or more and VMID 104° or more. VMID's DC loop gain stays at 10 to 11 dB with
       cells on, so VMID moves with the cells' imbalance (26 mV at slow_cold, code 0); the output
       window holds without more gain.
     - bias_loop (reset and the frozen codes with the fewest and the most cells on) and the rows
       ``vcn_stability``, ``vcp_stability`` and ``vmid_stability`` at the three corners, and at the
       crossed corners in ``make crossed``; the failure note on the VCN loop.
   * - E2
     - medium
     - The cells' n/p balance rested on two single-finger replica devices. In eight samples at
       slow_cold the imbalance spread from −7.9 to +3.3% and the LNTA outputs left their window in
       two samples.
     - Each of the two devices is eight separate one-finger devices, because the kit draws a
       device's 2 nm length error once per instance. The spread is now −4.4 to −0.4%, and the
       smallest margin to the window in those samples is 44 mV. The netlist says where the layout
       must place them.
     - array_dc at every frozen code with the rows ``output_window`` (three corners) and
       ``output_window_mismatch`` (typical samples), and ``make window-samples`` at slow_cold and
       fast_hot (doc/results/window_samples.md); the failure note on the replicas.
   * - E3
     - medium
     - Start-up from a supply ramp had not been run on the present circuits. Run with the sequencer
       released at 12 ns, it put VMID at 0.87 V and the LNTA outputs at 1.04 V within 100 ns, and both
       were still falling by 18 and 31 mV per 100 ns at 1 µs, because GN and GP start at 0 V, where an
       enabled cell's nMOS is off and its pMOS fully on.
     - rst_n holds every cell off for 500 ns after the supply starts to rise (the datasheet's
       power-up time), and the gate-bias resistors are 5 kΩ, which gives GN and GP time constants
       of about 110 and 45 ns. Equal time constants alone would not help, because the two gates'
       errors add.
       With this, the LNTA outputs rise by up to 68 mV above their final values at the release and
       are within 10 mV of them 773 ns after the supply starts to rise, and every bias node is within
       1 mV after 998 ns (typical, extracted array).
     - ``make startup``, recorded in doc/results/startup.md with the time at which the LNTA
       outputs, VMID and every TIA output common mode are within 10 mV of their final values; the
       failure note on the gate bias at start-up.
   * - E7
     - high
     - CI runs 17 whole-branch transients of about 20 CPU-minutes each on the extracted array, and
       took 77 to 93 minutes of its 120 on 8 cores, so it would not finish on a smaller machine.
     - Not mended. Measured on the extracted concurrent run at slow_cold, one change at a time:
       sine clocks save at most 17% of CPU, and trapezoidal integration and a reltol of 6e-4 take
       25% and 20% fewer Newton iterations, but each moves a whole-branch figure by more than
       0.3 dB; an abstol of 1e-10 takes 2% fewer. About 78% of the CPU goes into loading the
       devices' equations (616 PSP devices in the schematic array, 22 to a cell, and 596 in the
       extracted one with its fingers merged), so the device count is the lever that is left.
     - CI's wall time and CPU, recorded in the README (49.0 minutes and 273 CPU-minutes on a clean
       clone of 3d40750); doc/attempts/run-time-3.md to run-time-6.md; ``signoff/pending``.
   * - E8
     - medium
     - Any of the eight states of the four-bit counter that are not Johnson states cycled for ever
       with wrong enable patterns until reset, for example after a supply glitch.
     - A registered flag that sees 101 in the count's upper three bits, which two of the eight
       illegal states show and no legal one does, stops run and hold for one clock, so the count
       clears to code 0. The legal sequence follows within seven clocks from every state, and it is
       unchanged. To close the slow library's timing with the flag, the first frozen clock and
       test_code's Johnson state gained a register each, so test_freeze now takes five clock edges
       to reach the enables instead of four.
     - The sequencer testbench plants each of the 16 states and expects the legal sequence within
       eight clocks; the logic rows.
   * - E9
     - medium
     - The main command parsed signoff's rows and compared them with ``signoff/pending`` in its own
       code, which copied what ``signoff run`` decides.
     - scripts/typical prints the rows and the table that ``signoff sim`` writes and exits with its
       status; the README says what a non-zero exit means and where the open rows are listed.
     - The README's main command on a fresh clone of 3d40750 with an empty HOME: it printed the
       rows and the table of ``signoff sim`` and exited 1, because the baseband spur row misses at
       typical.
   * - E10
     - high
     - Started from a supply ramp with the clock running, the LO divider stayed dead with equal latch
       outputs.
     - Stronger keepers, clocked one stage early, one of them 1% wider.
     - ``lo_start`` rows; ``make lo-start-samples``; ``make crossed``.
   * - E11
     - medium
     - power_mw left out the routed sequencer's enable lanes and clock tree (24.19 mW with them).
     - The gain bench runs the routed netlist and wiring into the extracted enable lines.
     - The power row, open with three attempts.
