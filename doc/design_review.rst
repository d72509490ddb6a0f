RETSA design review
===================

The plan was reviewed by reading it against the specification before any circuit was drawn, and reviewed a second time by reading only. Every finding below was worked as a concrete case, and the plan was changed where it held. No limit was eased. The last column names the bench or row that shows the fix; "later" marks findings whose part is not built yet, and those stand in ``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - At 166.7 MHz both PFD outputs stay high for the reset time (about 0.55 ns with kit flip-flops), longer than a T/12 window, so ``lockok`` never rises and loss of lock fires every four cycles.
     - serious
     - ``lockok`` compares the net pulse (up XOR dn) with a fixed window of about 80 ps, latched once a reference cycle.
     - ``pfd`` bench (``lockok_in``, ``lockok_out``); ``loop`` bench requires ``lockok`` high in its transistor run. Logic-side two-flop synchroniser: written (``rtl/retsa_sync.sv``); its bench around the model is later.
   * - DR-2
     - Static phase error is reset on-time times up/down mismatch: 11 ps at tt and 21 ps at ss with kit flip-flops and 2 % mismatch, against the 8 ps that fallback needs.
     - serious
     - Own transistor PFD with a reset of at most 0.3 ns at ss; pump matched within 1 % over the lock window.
     - Rows ``pfd_reset_time`` and ``pump_offset`` (PFD and pump together at zero error) at every corner; ``cp`` bench (``mismatch_pct``, run outside CI); rows ``static_phase_error`` and ``lock_typical`` from the ``loop`` bench.
   * - DR-3
     - The calibration stop rule is always true after one sweep, leaving up to 5.5 steps on the wrap interval.
     - serious
     - Alternate rounding, then 16 to 24 balancing sweeps, stopping only when every code equals its value two sweeps earlier.
     - ``logic`` bench case ``calibration_wrap`` (wrap interval within one step after calibration, model). Model calibration over 200 seeds: later.
   * - DR-4
     - Integrating a whole pulse train leaves about 1.2 mV/ps, so a StrongARM offset of a few mV is several ps; a common bias lands up to eleven times on one interval.
     - serious
     - Measured and reference pulses alternate cycle by cycle on one capacitor; ``zero`` and a 5-bit comparator trim null the common bias.
     - ``detector`` bench (``gain_mv_per_ps``, ``offset_ps``, row ``detector_first_proof``). The gain is 14.8 mV/ps at tt, short of 20 mV/ps, and the null mode does not yet reproduce the measuring bias (skew detector notes). Mismatch bench of the offsets: later.
   * - DR-5
     - Lock at the fast end of the chosen band, where the line gain is lowest, gives 1.3 to 2.9 MHz of bandwidth and sits at the pump's compliance edge.
     - serious
     - Lock in band b* - 1; Icp 100 uA with a 3-bit code per band; C = 5 pF.
     - ``line`` bench prints s per band; the loop bench locks in the band so chosen. Bandwidth rows over band and frequency: later (model).
   * - DR-6
     - A control range down to 0.9 V of vreg breaks the 2:1 band ratio, and 1.4 V of vreg leaves no headroom at ss.
     - serious
     - Control range where every band stays below 1.8:1; regulator gain 1.25 so that the pump works at mid-supply.
     - Rows ``band_ratio``, ``line_min_delay``, ``line_max_delay``, ``band_overlap``; ``cp`` bench compliance at every corner.
   * - DR-7
     - 38 dB of rejection and fourteen stages give 11.3 ps of ripple jitter; a PMOS pass device with a grounded gate rejects only 12 dB at 50 MHz.
     - serious
     - At least 44 dB at 5 and 50 MHz from the pass device and MOS decoupling.
     - Row ``ripple_jitter`` at both tones and every corner (``ripple`` bench), and the rows ``regulator_psrr_5mhz`` and ``regulator_psrr_50mhz`` read in place by the same bench. The band lines and the wells of the band PMOS switches run on a quiet rail in the line, and the receiver's gated path on ``vreg``.
   * - DR-8
     - A reference that stops lets the pump drive vctrl to the rail; on return the line may lock at 2T.
     - serious
     - Clamp at ``vbot``; ``refok`` presets the filter without the logic.
     - Row ``refok_drop_time`` (``refrx``, every corner); ``cp`` bench (``clamp_v``, ``preset_v``), run outside CI; ``logic`` bench case ``reference_stopped`` (2 us stop, relock in the same band, model).
   * - DR-9
     - Only tap nodes carried level-shifter inputs, so rise and fall delays differed by 2 to 2.5 ps a stage and the wrap interval could carry 23 to 27 ps.
     - serious
     - Equal load on every inverter output (dummy level-shifter inputs), PFD on the edge that becomes the finger's falling edge.
     - ``line`` bench (``rf_diff_ps``); the PFD acts on falling edges by construction (``pfd`` bench).
   * - DR-10
     - A plain inverter trim stage makes the step at ss 3 to 3.3 ps, and the after-trim budget 5.5 ps.
     - serious
     - Trim capacitors on a current-limited stage fed from the bias.
     - Rows ``trim_step`` (tt) and ``trim_range`` (every corner); ``trim`` bench prints the step at every corner.
   * - DR-11
     - With one edge released the search always read "below T" and chose the slowest band.
     - serious
     - ``gate`` opens and stays open; ``early`` latches the first pair.
     - Rows ``pfd_startup_fast`` and ``pfd_startup_slow``; ``logic`` bench cases 0.5 % below each band-choice boundary (model).
   * - DR-12
     - The logic clock depended on bias and enables that the logic itself sets.
     - minor
     - ``ck`` and the divider run from power-up.
     - ``refrx`` bench (``div_ok``) and ``bias`` bench start-up time, both run outside CI.
   * - DR-13
     - The loop run costs 6 to 22 s a cycle, so a corner can take over 30 minutes.
     - minor
     - Ten-cycle timing first; CPU time of each bench recorded.
     - Datasheet CPU table; CI wall time.
   * - DR-14
     - A 1.5T loop delay and a 30 MHz regulator pole leave 40.5 degrees at 8 MHz and 125 MHz.
     - minor
     - Regulator bandwidth at least 50 MHz; bandwidth target 4 to 6 MHz.
     - Later (model prints the phase margin).
   * - DR-15
     - Regulator and pump power were under-budgeted.
     - minor
     - Rebudgeted to 4.5 mW in all.
     - Row ``power``: later.
   * - DR-16
     - ``cal_fail`` could fire on a correct railed code.
     - minor
     - A rail is flagged only after two blocked requests.
     - ``logic`` bench case ``right_code_63`` (no ``cal_fail``) and the four railed cases (model).
   * - DR-17
     - Bias port names did not match their clients.
     - minor
     - One named current per client.
     - ``circuits/retsa.sp`` connects each by name.

Findings of the second review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - If ``start`` rises after ``gate`` has opened, the line already holds an edge, so tap12 of an older edge beats the next tap0 and ``early`` reads "below T" for a band whose shortest delay is 1.6T. Every band then passes and the loop can settle at 2T.
     - serious
     - The sequencer raises ``start`` while ``gate`` is low and the line is empty, then opens ``gate``, before the search and before acquisition.
     - ``pfd`` bench case at 1.6T with the line empty when start rises (row ``pfd_startup_slow``); the ``loop`` bench raises start before gate. Sequencer rule in the logic (``rtl/retsa_seq.sv``, states FLUSH, START, DECIDE), checked in every ``logic`` bench case and in ``start_order`` (model).
   * - R2-2
     - With 14 % overlap, band b* - 1 may not reach T (it needs 1.39 times its shortest delay) and the loop sits at ``vbot`` with ``lockok`` low, with no time-out.
     - serious
     - After a set acquisition time without lock, preset the filter and acquire in b*; sweep periods just below each band boundary for lock time.
     - Time-out in the logic (``rtl/retsa_seq.sv``); ``logic`` bench case ``acquisition_timeout``; ``lock_time`` from the logic on the model at each corner (``model`` bench), periods 0.5 % below each band-choice boundary included. The ``line`` bench prints the overlap that this depends on.
   * - R2-3
     - Balancing sweeps that move both neighbours of an interval can move it by two steps and cycle with period two, ending worse than they started.
     - serious
     - Move only even phases in one sweep and only odd phases in the next, measuring afresh each time; compare codes four sweeps apart.
     - Written in the logic (``rtl/retsa_cal.sv``), which moves each phase on the running sum of the readings up to it rather than on its two neighbours' signs (register map, Calibration); ``logic`` bench case ``balancing_sweeps`` (model). Model calibration over 200 seeds: later.
   * - R2-4
     - The fallback bench sets the total delay to exactly T, so the static phase error that falls on the wrap interval is missing from its figure.
     - serious
     - The ``skew`` bench sets the total delay to T plus and minus the static phase error with the mismatch offsets of PFD, pump and level shifters, and reports the worse.
     - Later (``skew`` bench).
   * - R2-5
     - A railed phase whose blocked requests come only in alternate sweeps never sets ``cal_fail``.
     - serious
     - Count blocked requests per phase, clear the count only when the phase leaves the rail, flag at two; rail phases 2 and 12 at both ends in the logic bench.
     - Written in the logic (``rtl/retsa_cal.sv``); ``logic`` bench cases ``rail_phase2_code0``, ``rail_phase2_code63``, ``rail_phase12_code0``, ``rail_phase12_code63`` and ``blocked_count_per_phase`` (model); fault ``blocked_count_cleared``.

Findings of the review of the first transistor loop
---------------------------------------------------

The first loop (every block as first-cut transistors, schematic) was read with its netlists, benches, notes and the figures of a whole CI run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3-1
     - At the default reltol Newton stops about 1 mV of ``vctrl`` (13 ps) from the answer, so the loop's cycle-to-cycle wander of about 7 ps was numerical. At reltol 1e-4 the error instead crept from 1.8 to 8.5 ps over the last 32 cycles while ``vctrl`` relaxed with an 84 ns time constant, the regulator's lag doublet.
     - serious
     - The loop deck runs at reltol 1e-4; the doublet is moved above 20 MHz (R3-7); ``static_phase_error_ps`` is printed only when ``locked`` is 1, otherwise as 1000 ps; drift cases at 0.9 and 1.1 ps per 10 cycles of both signs.
     - Rows ``lock_typical``, ``lock_corners`` and ``static_phase_error`` (``loop`` bench); row ``pump_offset`` (``pfdcp`` bench, also at 1e-4); pytest cases of the lock judgement.
   * - R3-2
     - ``vtop`` comes from a 142 kOhm string, so the preset charges the 5 pF filter with a 0.73 us time constant and a band-search trial reaches about 4 % of the way.
     - serious
     - A low-impedance preset within 20 ns from ``vbot`` at every corner; the loop deck starts with ``refok`` high.
     - The loop deck starts with the receiver's timer empty, so ``refok`` is high at every corner. The pump presets through a buffer of ``vtop`` (pump notes, ``benches/preset.sp``, run outside CI), which the ``startup`` rows rely on. Preset row: later (``signoff/pending``, ``pump_rows``).
   * - R3-3
     - Each detector pulse swings the integrator by 0.5 to 0.9 V, so the null sees a different bias from the measurement, and at ss no pulse forms.
     - serious
     - The detector of the revised plan, written by hand, with static pair enables and a 6-bit comparator trim.
     - ``circuits/skewdet.sp`` written by hand: one pulse moves the integrator by 62 to 86 mV from ss to ff, and every sample integrates at every corner (skewdet notes). Rows ``detector_null_residual``, ``detector_pair_offsets`` and ``detector_first_proof`` run at tt in CI and at ss and ff by ``make detector-seeds``; all three are missed (``signoff/pending``).
   * - R3-4
     - Level-shifter inputs with about 18 mV of trip-point sigma move each phase by about 7 ps sigma.
     - serious
     - The shifter's input inverter is a copy of the line inverter (0.66 and 1.4 um2), about 5.7 mV of trip-point sigma by the kit's mismatch figures.
     - Mismatch run of line, shifters, buffers and fingers (``make path-mismatch``, three seeds a corner, recorded in the delay line notes): 16.6 to 26.1 ps of worst interval at midcode against 37.8 to 60.0 ps with the first shifter; two ss samples stay above the 24 ps share (``signoff/pending``, ``path_mismatch_ss``). The fallback row itself comes with the ``skew`` bench.
   * - R3-5
     - Buffers, 32 full level shifters and a fixed 1.05 mA shunt source add to about 6 mW against 6 mW.
     - serious
     - Servoed shunt source, reduced dummy shifters, one trim bias generator, reduced dummy buffer; 5 mW target.
     - Later (``power``). The servoed source was tried in two forms on the regulator alone and not adopted: an integrating servo held the shunt at 92 uA but failed the step tail (7.3 %), and a proportional source kept the waste (regulator notes, fourth attempt).
   * - R3-6
     - The ss loop reads 18.8 ps of static error where the PFD and pump bench, driven by ideal pulses, reads -6.6 ps.
     - serious
     - PFD and pump bench driven through level shifters on ``vreg`` at reltol 1e-4; static error designed to 8 ps.
     - ``pfdcp`` now drives the PFD through line stages and the IP's shifters at each corner's band, code and lock level and divides the filter charge by the pump gain measured in the same run (4.5, 3.4 and -0.3 ps at tt, ss and ff). The ss loop's 18.5 ps came mostly from the 10 fF wire loads on the pump's switch inputs, which slowed the up switch's gate (pump notes); row ``static_error_budget`` (8 ps, every corner) from the ``loop`` bench.
   * - R3-7
     - The regulator's lag network (about 9.5 kOhm and 4 pF) leaves a doublet near 4 MHz inside the 3 to 8 MHz loop band: after a step on ``vctrl``, ``vreg`` is still 1.9 % off after 50 ns and 0.9 % after 100 ns. The ``reg`` bench reads both tones at once inside that tail.
     - serious
     - Lag capacitor cut to a 0.6 pF MIM, zero at 22 MHz (ss) to 38 MHz (ff), with a short shunt device so that its gate load does not eat the margin. One tone a run read after settling, and the headroom case at ``vtop`` at ss: later.
     - Regulator notes (step and AC runs at every corner); ``loop`` bench; ``reg`` bench, row ``regulator_step_tail`` and the 0.5 mA load step (``load_step_error_mv``) at every corner. The headroom case at ``vtop`` at ss was run on the regulator alone (35.7 dB at 50 MHz, AC); the rejection rows are read in place by the ``ripple`` bench, one tone a run, after settling.
   * - R3-8
     - The line bench sweeps 0.84 to 1.08 V at every corner rather than each corner's own ``vbot`` and ``vtop``, reads edges inside the regulator's recovery, and a failed measure leaves 0.
     - serious
     - Each corner's own levels from the bias block, edges read after ``vreg`` settles, failed measures filled with failing values, ``alter`` rather than rebuilds.
     - ``line`` bench at each corner's own ``vbot`` and ``vtop`` from the bias block, through the regulator, all bands in one transient a level by ``alter`` while the run stands, each edge pair read only when ``vreg`` agrees within 1 mV, an unread point failing every row; it prints each band's supply current at ``vtop`` (delay line notes). It takes 365 to 454 s a corner against 240 s (``signoff/pending``, ``line_bench_cost``).
   * - R3-9
     - With the benches still to come the whole CI run would need about 36,000 core-seconds.
     - serious
     - A budget per bench and corner in the datasheet; cheaper benches; loop runs started first; the loop in the specification's two-run form.
     - Datasheet CPU table; CI wall time; ``loop`` bench (``cpu_s``). The ``reg`` bench no longer runs the line, whose rejection the ``ripple`` bench reads in place, which saves about 1,900 core-seconds; the budget is still exceeded (``signoff/pending``, ``ci_cpu_budget``).
   * - R3-10
     - Receiver, divider, bias, pump and filter have benches that no row reads.
     - serious
     - Rows for pump matching, preset time, clamp level, ``refok``, divider start and bias start-up.
     - ``refrx`` rows ``refok_running``, ``refok_running_125mhz``, ``refok_drop_time``, ``divider_start`` and ``gated_clock_runt``, the ``bias`` row ``bias_startup``, and the ``pump`` rows ``pump_matching`` (1 %, each corner's own range, codes 0 to 3), ``pump_preset`` (20 ns from ``vbot`` to within 1 mV of ``vtop``) and ``pump_clamp`` (20 mV), at every corner.
   * - R3-11
     - Benches put ideal pulses, edges, phases and bias currents where the next stage belongs, and the loop deck drives ``start``, ``gate`` and codes from sources.
     - serious
     - Each bench drives its block from the stage before and loads it with the stage after; the logic in the loop through ``d_cosim``.
     - The ``pfdcp`` bench drives the PFD through line stages and the IP's shifters with bias and levels from the bias block; the ``detector`` bench takes its phases from twelve output buffers with fingers and its bias from the bias block; the ``pump`` bench drives the pump through inverters of the PFD's output size. The loop deck still drives ``start``, ``gate`` and codes from sources through 1 kOhm (later).
   * - R3-12
     - The mid-node wire stand-in is a MIM while the tap carries a plain capacitor, so equal loading holds only at tt.
     - minor
     - The same element on both.
     - Later (``line`` bench ``rf_diff_ps``).
   * - R3-13
     - Thirteen diodes share a twelve-unit trim current, so each buffer runs 8 % low.
     - minor
     - One trim bias generator.
     - Later.
   * - R3-14
     - Trim monotonicity is not a row, so a bad MSB passes mean step and range.
     - minor
     - A row on the worst step.
     - Later.
   * - R3-15
     - The shunt regulator replaced the plan's pass device without a review entry.
     - minor
     - Recorded in the plan and here.
     - This entry.
   * - R3-16
     - The README gives no install step, no run times and no verdict for the main job.
     - minor
     - Install step, run times and verdict.
     - README.
   * - R3-17
     - The loop deck's operating point converges only through ngspice's transient fallback.
     - minor
     - Find the node without a DC path and give it one or an initial condition.
     - The idle skew detector's flip-flops, hold latches and stack nodes reach the rails only through leakage, which at ff and -40 C left the operating point singular and the fallback's state unusable (``vctrl`` at -0.93 V). The hand-written detector clears every clocked node while ``rst`` is high, and the loop deck ties ``rst`` high, so the stored initial levels and their script were removed; the ``loop`` bench's operating point converged at tt, ss and ff without them (merged tree, schematic).

Findings of the review of the revised plan
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4-1
     - A detector window opened on the reference clock cuts an active pulse, and a fixed toggle preset inverts six of nine segments.
     - serious
     - ``run`` and the selects retimed on the falling edge of phase k+1, toggle preset at every window.
     - ``circuits/skewdet.sp`` written by hand: ``run`` retimed at the start of the measured pulse and the window closed at its end, the falling edge of phase k+1, and the toggle cleared at every window (skewdet notes). The ``detector`` bench runs pair 0 and pair 6 against nine references each; its rows are missed and stand in ``signoff/pending``.
   * - R4-2
     - Larger shifter inputs make the line about 1.3 times slower, so the ss shortest delay would reach 5.6 to 6.1 ns.
     - serious
     - Shortest delay at ss at most 4.0 ns at its own ``vtop`` with every load.
     - Row ``line_min_delay`` at every corner; the shortest delay at ss's own ``vtop`` with every load is 3.92 ns against the 4.0 ns target, with inverters twice the first cut's width and band units scaled with them (``line``, delay line notes).
   * - R4-3
     - The null with one pair alone holds half the pulse pairs of a measurement, leaving about 2.7 ps.
     - serious
     - The null runs twice the periods of a measurement.
     - The ``detector`` bench runs its null over as many pulse pairs as a measurement (row ``detector_null_residual``, missed, ``signoff/pending``). The logic's null runs nine windows of two logic cycles, the pulse pairs and window starts of a measurement, and the ``logic`` bench case ``null_first_pulse_shortfall`` checks it against a first pulse 0.3 mV short; fault ``null_eighteen_windows`` (the old null of eighteen one-cycle windows) fails that bench.
   * - R4-4
     - Sign-only placement leaves 1.75 steps, 4.4 ps at ss before detector offsets.
     - serious
     - Codes placed within half a step of their target.
     - Later (model calibration, ``interval_error_trimmed``).
   * - R4-5
     - The CPU budget summed above its own total.
     - serious
     - Detector bench read after each segment, one seed a corner in CI; 13,000 core-seconds with a ceiling of 14,400.
     - Datasheet CPU table.

Findings of the review of logic, model and corners
--------------------------------------------------

The landings of the logic, the model, the ripple bench and the two-run loop were read with their netlists, benches, notes and plots, and two short decks were run at tt and ss.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R5-1
     - The band search starts 48 logic cycles after reset, while the regulator's source gate (0.29 MOhm into about 18 pF) and the quiet band rail (1 MOhm into 8 pF) are still charging: at tt ``vreg`` read 22 mV when the search began and the band rail 0.51 V.
     - serious
     - A ``wake`` pin, held high by the sequencer through the first part of the power-up wait, bypasses the slow nodes of the regulator and the band rail; the wait is sized from a start-up bench.
     - Rows ``startup_vreg`` and ``startup_band_rail`` at every corner (``startup`` bench, from ``en`` low with the logic's own timing); the bench run once at ss and -40 C (``benches/crossings.toml``, listed in ``signoff/pending`` where it misses). ``wake`` lasts 80 logic cycles and the wait 96. The pump's preset now goes through a buffer of ``vtop`` (R3-2), without which ``vctrl`` reached ``vtop`` only after about 1.5 us (startup and pump notes).
   * - R5-2
     - The fixed 1 mA source cannot carry band 6 at 200 MHz or band 7 at ``vtop`` at ff, so ``vreg`` sags by 22 mV and the least loop bandwidth falls to 0.82 MHz.
     - serious
     - Source legs switched in their drains by the band, every gate on the shared filtered source gate, each band carrying its ff current at ``vtop`` plus about 150 uA of shunt current, and about 50 pF more decoupling.
     - Rows ``loop_bandwidth_low`` and ``loop_bandwidth_high`` at every corner over 125 to 200 MHz and the bands in use (``model``, ff at 200 MHz included); ``regulator_step_tail`` (``reg``); the rejection rows read in place (``ripple``). The model's regulator deck runs each lock point in its own band.
   * - R5-3
     - The PFD-pump bench converts with the old filter and current, so ``pump_offset`` prints about 0.38 of the true figure, and about 14 ps of the ss static error lie in the bench's stand-ins.
     - serious
     - The bench integrates the filter current and divides by the pump current measured in the same deck, at each corner's own code, driven through the IP's shifters; channel charge of the two switches equalised.
     - ``pfdcp`` reworked as R3-6, old and new figures side by side in the pump notes; the stand-ins swapped one at a time at ss, the wire loads on the switch inputs found, half-size dummies on both switches and wider switch gates; static error in the ``loop`` bench 3.1 ps at ss and 1.8 ps at ff (merged tree, schematic), row ``static_error_budget``. Crossings: ``pump_offset`` 1.1 ps at ``ff_125C_1v71`` and the PFD's start-up decision right at ``ss_n40C_1v71`` (``doc/crossings.md``).
   * - R5-4
     - At the finger the phase-12 edge moves 21.7 to 42.4 ps pp at 5 MHz and 9.4 to 27.2 ps at 50 MHz with 50 mV of ripple, through the receiver's ``ckg`` edge on ``vdda`` and the output buffer's trip point at ``vdda``/2.
     - serious
     - The receiver's gated path runs from ``vreg``; the buffer's trim stage senses its ramp with a threshold referred to ``vssa``.
     - Receiver part: the gated path and ``ckg`` run from ``vreg`` (receiver notes), and row ``ripple_jitter`` at both tones and every corner (``ripple``, which also prints each stage's share from ``ref_in`` to phase 12). The wells of the line's band PMOS switches moved from ``vdda`` to the quiet band rail on the same evidence (ripple notes, attempt 7; on ``vreg`` they broke the ``line`` bench's operating point at ss and ff). Buffer part: later (calibration); the full-path stretch row is missed at every corner (datasheet, Supply ripple).
   * - R5-5
     - The jitter estimate reads node noise at 1 GHz only and holds ``vctrl`` ideal, so flicker and the loop's own sources are missing; ss read 2.46 ps against 2.5.
     - serious
     - Every source swept from 10 kHz to 1 GHz, flicker weighted by the mean impulse sensitivity, the pump at its lock state, bias and filter through the ``vctrl``-to-phase transfer; the regulator's noise brought towards 6 nV/sqrt(Hz).
     - Row ``rms_jitter`` at every corner, each source printed as ``jitter_<source>_ps`` (``model``, an estimate from sensitivities and device noise); phase-noise plot by source. The regulator's noise did not reach 6 nV/sqrt(Hz) in three recorded attempts (regulator notes, ``signoff/pending``).
   * - R5-6
     - The detector of the revised plan is not built, so the logic bench calibrates on an assumed detector and neither interval row has a figure.
     - serious
     - The detector written by hand, its mismatch bench, and the ``skew`` bench with the logic on the model from the measured detector figures.
     - Detector and comparator written by hand with static ``msel`` and ``rsel``, ``zero``, ``rst`` that clears every clocked node, and a 6-bit current trim; ``circuits/retsa.sp`` and the logic carry ``rsel`` and six trim bits; the ``detector`` bench at 200 MHz and reltol 1e-4 with two mismatch samples, run at tt in CI and at ss and ff outside it (commit 39ec494), printing gain, bias and pair offsets for the model and the logic bench. Its rows are missed at every corner, the pair offsets at 3 to 6.5 ps rms from the detector's own mismatch (``signoff/pending``); the ``skew`` bench comes with calibration.
   * - R5-7
     - A mismatch run of line, shifters and buffers at midcode read 37.8 to 60.0 ps of worst interval at ss and 41.7 ps at tt, against 40 ps in fallback.
     - serious
     - Shifter inputs of about 1 um2, a faster shifter, the line widened, the static error brought to 8 ps.
     - ``make path-mismatch`` as R3-4 (delay line notes); the static error brought to 3.1 ps at ss (R5-3). The fallback row comes with the ``skew`` bench.
   * - R5-8
     - With one phase railed the sweeps spread its error to 24 to 35 ps, and a flagged phase leaves its rail.
     - minor
     - A flagged phase keeps its railed code and the sweeps settle the others around it.
     - Later (calibration); ``signoff/pending`` row ``railed_phase_hold``.
   * - R5-9
     - The loop deck holds no logic, so start-up is where logic and transistors must meet, and nothing ran them together.
     - minor
     - The ``startup`` bench is driven by the sequencer's own power-up outputs, taken from the RTL in Icarus; the loop keeps its ideal codes, named as such.
     - ``startup`` bench: Icarus runs the RTL's power-up and its output edges become the deck's sources, which are checked against the logic's times.
   * - R5-10
     - Lock time and lock cases ran at tt only, and the power-up wait was a constant chosen before any start-up was simulated.
     - minor
     - Lock time at every corner from each corner's own parameters, the wait from the ``startup`` bench.
     - Row ``lock_time`` at every corner from that corner's own parameters, with the 96-cycle wait (``model``); the wait sized from the ``startup`` bench (startup notes). The band-boundary periods have one owner (``retsa/periods.py``).
   * - R5-11
     - Phase 12 leaves late with no mismatch: the wrap interval is 29.2, 46.0 and 17.9 ps short of T/12 at tt, ss and ff, because the tap-12 shifter alone drives the PFD as well as its buffer.
     - serious
     - ``tapshifters`` holds the thirteen used shifters, each driving one buffer input and one PFD input (the PFD itself on tap 0 and tap 12, a copy of its input elsewhere), and every deck that holds the line uses it.
     - Row ``loop_interval_error`` at every corner from the ``loop`` bench's transistor run at midcode: 1.6, 0.9 and 2.9 ps worst interval error at tt, ss and ff (merged tree, schematic), against 29.2, 46.0 and 17.9 ps on the wrap interval before.
   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R6-1
     - The error pair's gate and the resistors' end capacitance sit on ``fb`` beside the divider's compensation, so the fast ratio is about 0.77 against 0.8 and ``vreg`` settles over about 6 us, some 12 mV high when the search begins.
     - serious
     - The divider's compensation counts every capacitance on ``fb``, and the start-up path covers every slow node on ``vreg``'s path.
     - Regulator notes (the divider's 1 MHz ratio within 0.3 % of its DC ratio at every corner); row ``startup_vreg``, against ``vreg``'s ``.op`` value.
   * - R6-2
     - A supply-proportional ramp current in the output buffer is filtered out by the mirror's 3.4 MHz hold at both tones.
     - serious
     - The ramp is sensed by an NMOS stage with a bias-current load, whose threshold is referred to ``vssa``; a ``trim`` row on one buffer's delay with ripple.
     - Later (calibration, output buffers).
   * - R6-3
     - The receiver's gated NAND is timed by ``reft``, which comes from the input inverter and buffer on ``vdda``, so the gated path still follows the supply.
     - serious
     - The gated path has its own input inverter and buffer on ``vreg``, fed from ``ref_in``; the ``vdda`` pair stays for ``ck`` and ``refok``.
     - Receiver notes; the ``ripple`` bench's receiver share (``receiver_tone_pp_ps``, under 0.5 ps at every corner and tone); rows of the ``refrx`` bench with ``vreg`` at 1.05 and 1.35 V.
   * - R6-4
     - A separate shifter pair for the PFD puts two more shifter offsets on the wrap interval, about 12 to 14 ps against the 7 ps allowed.
     - serious
     - No separate pair: phase 12 and the PFD share the tap-12 shifter, and every shifter carries one PFD-input copy.
     - No separate pair: ``t12`` feeds both the PFD and buffer 12 from one shifter inside ``tapshifters``; row ``loop_interval_error``. The ``skew`` bench comes with calibration.
   * - R6-5
     - The ripple bench's 50 ps step read the phase-12 figures at ff at about half their value.
     - serious
     - A 10 ps step cap with trtol 7.
     - Row ``ripple_step_agreement``: the step halved at ff and 5 MHz (``ripple_step``).
   * - R6-6
     - The documents called the power row unbuilt and at risk, while the analog blocks alone exceed 6 mW at tt.
     - serious
     - Datasheet, README and open list state the row as missed.
     - Later (``power``).
