Design review
=============

The plan was reviewed before any design work, and a second reading of the plan
followed once the first loop was under way. Each fault below was checked against
the plan and the PDK's data before it was accepted. The table gives the failing
case, its severity, the fix that the design carries and the test or run that
covers it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 8 34 9 27 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A 4-bit bank has its largest step, 8.9 %, at the top. At the slow corner the
       MIM grows and the window shrinks to 0.81 V, so adjacent top bands overlap by
       only 2.5 to 3.4 %.
     - high
     - A 5-bit bank (top step 4.3 %, 4.8 % at ss), and each band tunes at least
       12 % across the slow window.
     - The vco bench at tt, ss and ff (row ``band_overlap``), and ``make
       crossings`` at the four crossings (doc/crossings.md). At ss devices with
       low R and C the carries first overlapped by 4.6 %; the bank was
       rebalanced (doc/failures.md).
   * - DR-2
     - Keeping the slowest band that is still too fast can leave the lock point a
       step and a count below vmid, past the reach of the band. The loop then pins
       at 0.45 V and slips cycles while the count still reads 64.
     - high
     - The search also counts the neighbouring code and keeps the nearer one. Lock
       also requires that neither pump output is high at a falling edge of fb.
     - The logic bench around the behavioural loop: ``ring_sweep_*`` moves the
       typical ring from 0.75 to 1.30 times in 0.5 % steps in the slow
       corner's window with both ratios, and ``offset_sweep_*`` crosses one
       band step, each judged from the loop's phase error and the locked pin
       (row ``logic_bench``). The model bench's lock time at every corner
       (row ``lock_time``), and the loop bench's open-loop search on
       transistors.
   * - DR-3
     - A search that ends at code 0 never counts code 0 at its limit, so a ring
       that can lock and one that cannot give the same decisions.
     - high
     - At an end code the loop still tries, and cal_fail is set when lock is not
       declared within four windows.
     - Logic bench cases ``end_code_reachable`` (locks, no cal_fail) and
       ``end_code_unreachable`` (cal_fail set), with ``unreachable_slow`` and
       ``unreachable_fast`` (row ``logic_bench``).
   * - DR-4
     - At the slow corner R, C and the bias current all rise, so the loop gain
       reaches 1.39 to 1.53 times nominal and the margin falls to 53 to 55.5 deg.
     - medium, high at a steep lock point
     - C1/C2 = 45 and a 4.3 MHz crossover with 65 deg at tt. The ring measured
       264 MHz/V near 1 GHz at tt in the loop bench on the schematic, rather
       than 140, so the pump runs at 70 uA and keeps the plan's product of
       pump current and Kvco. The pump current can be trimmed per band (see
       the second review, case 1).
     - The model bench at every corner over every lockable band and both
       ratios, with each band's trimmed pump current (row ``phase_margin``),
       and the loop bench at every corner (rows ``lock_typical``,
       ``lock_corners``). The model bench at the four crossings (``make
       crossings``, doc/crossings.md), least margin 57.5 deg at ff devices,
       125 C and 1.71 V.
   * - DR-5
     - A mux of kit flip-flops changes the ring-side enable 0.69 to 0.79 ns after
       the clock at ss, against a 0.45 ns low phase, so the first and last gated
       pulses are 0.04 to 0.36 ns.
     - high
     - Each clock is gated by a latch that is transparent only while that clock is
       low, fed from a rising-edge synchroniser.
     - The bypass bench at tt, ss and ff (row ``bypass_pulse``, the clean-clone sign-off run of commit f5bb166): four
       or more ring phases each way, and one switch each way with the ring's
       duty skewed to about 45 % and 55 %. At the slow crossing (ss, -40 C,
       1.71 V; ``make crossings``, doc/crossings.md) the shortest pulse was
       419.7 ps, with the slow corner's duty devices giving 52.7 % and 42.7 %.
   * - DR-6
     - Kit AND-OR and mux cells skew a 50 % clock to 62 to 73 %.
     - high
     - The clock path is two matched inverting stages of sized transistors. Kit
       cells serve only in the synchronisers.
     - The duty bench, 20 mismatch samples at tt, ss and ff (row
       ``duty_cycle``) and at ss, -40 C and 1.71 V (row ``duty_cycle_cold``),
       and the bypass bench (row ``bypass_pulse``), in the clean-clone sign-off run of commit f5bb166.
   * - DR-7
     - In bypass with the reference stopped, or with the ring disabled, the mux
       waits for an edge that never comes and the output stays static.
     - medium
     - ref_lost clears the reference side and enable low clears the ring side at
       once.
     - The bypass bench cases ``stopped_reference``, ``to_disabled_ring`` and
       ``disabled_ring`` (row ``bypass_pulse``, the clean-clone sign-off run of commit f5bb166). The stopped-reference
       case first failed on the logic, whose bypass pin was launched from the
       frozen reference domain. The pin now follows the CTRL register while
       ref_lost is high (logic bench case ``bypass_reference_lost``).
   * - DR-8
     - The ref_lost flag reaches the outside through two pclk flops, up to 64 ns
       late at 50 MHz.
     - high
     - ref_lost leaves the logic as a pin straight from its fb-domain flop.
     - The logic bench case ``reference_loss`` times hold and ref_lost at the
       pin around the behavioural loop (row ``logic_bench``). The refloss bench
       times the logic's ref_lost pin on the transistor core with the logic
       co-simulated, after a rising and after a falling last edge (row
       ``reference_loss``, the clean-clone sign-off run of commit f5bb166).
   * - DR-9
     - The monitor arms only after lock is declared, 40 to 75 minutes a corner on
       transistors.
     - medium
     - With the band override set the sequencer skips the wait and the search. The
       bench starts at its own lock voltage with a 16-cycle window.
     - The refloss bench, whose monitor arms 0.5 to 0.7 us into each run. In
       the clean-clone sign-off run of commit f5bb166 its run folders took 8.4,
       8.4 and 16.6 minutes at tt, ss and ff, with two ngspice runs side by side.
   * - DR-10
     - The first bench budgets came to 364 CPU-minutes, and the compare bench alone
       needed 35 to 39 minutes.
     - medium
     - Loop benches start from the preset lock point with the phase error as their
       initial condition, and mismatch samples run as short decks.
     - The whole ``signoff run`` in CI, whose CPU time by bench CI now prints
       (RB-14 gives the latest table). Not met: ``.ci/run`` on a clean clone of
       commit 30caf4e took 414 CPU-minutes and 67 minutes on 8 cores, and that
       of commit b3cfa3c 302 CPU-minutes and 48 minutes on another machine. Before
       it, ``.ci/run`` on a clean clone of commit
       f5bb166 took 45 minutes on 8 cores, against the 30-minute aim. The spec part of
       ``signoff/pll.toml`` took 34 minutes (2026 s), its three planted faults 7 more
       (435 s), and ``signoff/steering_divider.toml`` with the fourth about 2.5. The bench runs add up
       to 257 minutes, each counted from the first to the last file of its run
       folder. The longest are refloss at ff (16.6 minutes, with two ngspice runs side
       by side), compare (10.5 to 15.5 minutes a corner), bypass (11.1 to 15.2), the
       loop (11.8 to 12.9) and the model (8.0 to 9.8).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 8 34 9 27 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - With Kvco 30 % high at the slow corner the loop gain is about 1.95 times
       nominal and the margin about 52 deg, but the pump had no trim input, so only
       the model could apply the trim.
     - high
     - The charge pump takes trim0 and trim1 (12.5 % an LSB) through pll_core.
       The logic must choose the trim per band, and the model must use only pump
       currents simulated at those codes.
     - The logic takes each band's trim from a table that
       ``model/trim_table.py`` writes from the model bench's runs at tt, ss
       and ff, and LOCK can override it (logic bench case ``band_override``).
       The model bench measures the pump at every trim code and uses the
       table's code for each band (row ``phase_margin``).
   * - R2-2
     - No bench ran the transistor dividers at the search frequencies or in the
       0.8 GHz mode, so a divider that miscounts at 0.8 GHz and 125 C would pass
       every row.
     - high
     - The divider bench runs phase_splitter, steering_divider and divider45 at
       0.5, 0.8, 1.05 and 1.6 GHz with both values of five, and requires exact
       counts. One transistor loop runs with N = 8.
     - The divider bench at tt, ss and ff (row ``divider_counts``), and the
       loop bench with N = 8 at tt (row ``lock_n8``).
   * - R2-3
     - Once the divider is drawn, its schematic loses its wire capacitors, so a
       loop that still includes the schematic runs with no wiring at all.
     - medium
     - Once drawn, pll_core must include the extracted divider in every
       transistor loop bench, and those figures are labelled extracted.
     - pll.toml names the drawn divider's layout, so every bench that holds it
       (loop, loop8, compare, refloss, bypass, model and divider) simulates its
       extraction, in the clean-clone sign-off run of commit f5bb166 (rows
       ``lock_typical``, ``lock_corners``, ``lock_n8``, ``model_agreement``,
       ``reference_loss``, ``bypass_pulse`` and ``divider_counts``).
   * - R2-4
     - One CTRL write of bypass = 1 and enable = 0 can clear the ring side of the
       mux at once, 100 ps after a rising edge, giving a 100 ps output pulse.
     - high
     - When bypass is selected, the logic keeps the core's enable high until the
       mux has closed the ring side.
     - The logic holds enable for four reference cycles after bypass rises
       (logic bench case ``bypass_enable``), and the bypass bench's case
       ``bypass_enable_low`` writes both at once on transistors (row
       ``bypass_pulse``, the clean-clone sign-off run of commit f5bb166).

Review of the first loop
------------------------

The first transistor loop was read block by block, and its benches were rerun
at the corners and at crossings of the specification's ranges.

.. list-table::
   :header-rows: 1
   :widths: 8 34 9 27 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RL-1
     - After a slow supply ramp, or enable at a full supply, the bias sat at
       1.2 uA instead of 20 uA at tt, -40 C, 1.71 V, because the kick joined
       both diodes at a voltage below the sense transistor's threshold.
     - high
     - The start-up senses the core's own current through a resistor and a NOR
       with the disable, so the kick releases only once the core conducts. The
       loop and vco benches were rerun at tt with the new bias.
     - The bias bench with the charge pump and ring as loads, both start cases,
       at tt, ss and ff with -40, 27 and 125 C and 1.71 and 1.89 V (row
       ``bias_startup``).
   * - RL-2
     - The top band at ss was 3.5 % over the row on a 2 fF wire estimate, and
       missed it with the ring's estimates doubled.
     - medium
     - Wire estimates from a floor-plan sketch of the bank, with the lengths in
       the ring's netlist, and narrower switches on the upper bits, whose
       junctions loaded the ring.
     - The vco bench at every corner (row ``range_high``), and the vco bench
       at ss with every wire estimate of ring and ring_bias doubled (row
       ``range_high_wires``, ``make vco-wires``).
   * - RL-3
     - The divider bench stopped at 1.6 GHz while the ring reaches about
       1.9 GHz at ff with code 0 and vctrl at vdd.
     - medium
     - The ring's own top frequency at the corner is a divider case.
     - The divider bench, cases ``top_div4`` and ``top_div5`` (row
       ``divider_counts``), on the extracted divider, and the drawn divider
       alone with the same cases (row ``divider_alone`` in
       ``signoff/steering_divider.toml``).
   * - RL-4
     - The 0.8 GHz mode locked on transistors at tt only.
     - medium
     - The N = 8 loop runs at every corner.
     - The loop8 bench at tt, ss and ff (row ``lock_n8``). At ff it first
       settled 52 ps early, outside the lock window, until the pump's switches
       were made to break within 100 ps.
   * - RL-5
     - The vco bench ran past its six-minute time-out with many runs sharing
       the cores.
     - medium
     - The vco bench runs fewer settling and probe cycles where no figure moves,
       and every bench's time-out is at least three times its longest wall
       time on 8 fully busy cores (clean-clone run of commit 399bc8d).
     - The whole ``signoff run`` in CI, whose per-bench times are recorded in
       its report.
   * - RL-6
     - Noise of the bias and of the ring's mirrors reached the ring's current
       unfiltered, for about 21 ps of jitter at tt.
     - high
     - The ring's floor current has its own diode and an RC filter far below
       the crossover, with a fast-settle gate across the resistor while preset
       is high. The vctrl path runs its V-to-I at three times the current, and
       the bias core is longer. The floor's share of the ring's current rose to
       about 80 % rather than falling, because the floor is now filtered and a
       smaller floor would have raised Kvco. The model carries every device
       that sets the ring's current through the ring's measured sensitivity to
       its bias nets.
     - The model bench at every corner (row ``jitter``), whose phase-noise plot
       shows that path apart.


Review of the built specification
---------------------------------

The built design was read once every row of the specification was met, and the
ring was rerun with its filtered floor across process, temperature and supply.

.. list-table::
   :header-rows: 1
   :widths: 8 34 9 27 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RB-1
     - An off clamp leaked into the ring's 10 Mohm floor filter when hot, so
       the floor that the transmission gate held at its diode during the
       search relaxed over about 50 us to 185 mV away, and the ring ran 9.1 %
       slower than the search had counted at ff, 125 C and 1.71 V.
     - high
     - The clamps sit on the floor diodes, and the filters are 530 kohm and
       1.5 pF (about 200 kHz), so no leakage path reaches a filtered node and
       the floor relaxes within a few microseconds of preset's release.
     - The floor bench at tt, ss and ff with -40, 27 and 125 C and 1.71 and
       1.89 V (row ``floor_settling``), and outside CI at sf and fs (``make
       floor-process``), with the settled state checked once over three time
       constants (bench ``floor_long`` at ff) and the transistor loop held for
       three time constants from the search's floor state at ff, 125 C and
       1.71 V (``make hold``, run ``build/hold`` on commit f5f8b20, schematic
       with the extracted divider): lock held for 2.5 us after settling in
       395 ns, vctrl stayed 291.5 mV inside the window, and the filtered
       nodes moved 0.04 and 0.41 mV. The 2.5 us settled run at ff read
       0.156 % against the short bench's 0.296 % there (``make floor-long``).
       The vco bench and the model's ring runs start the floor from its own
       operating point, where the loop runs it.
   * - RB-2
     - Margin, crossover and the noise transfers came from a continuous loop
       with a half-period delay, while the compare bench held only the
       discrete step response to the transistors. On the tt parameters the
       two gave 68.7 and 61.1 deg of least margin.
     - medium
     - One discrete loop, the charge landing on C2 at each reference edge and
       the filter and ring running freely between edges, gives the gain
       G(e^jwT), the margin and crossover over every lockable band, both
       ratios and both pump directions, the noise rejection and the step
       response.
     - The compare bench at every corner (row ``model_agreement``), and a test
       that the step response computed from G(z) alone equals
       ``step_response`` on a recorded tt corner to under 1e-9 of the step.
   * - RB-3
     - The ring's white device noise was read at 10 MHz, far below f0 and its
       harmonics, where it folds.
     - low
     - A second frozen-point ``.noise`` sweep reads n f0 for n = 1 to 15, and
       each harmonic is weighted by the ISF's Fourier coefficients. At tt the
       folded level is 1.028 times the old reading.
     - The model bench's jitter breakdown at every corner (row ``jitter``),
       and tests that a flat spectrum gives the old cycle mean and a cosine
       ISF folds only the noise at f0.
   * - RB-4
     - The band that set the least margin locked within 50 mV of a typed
       window edge, where neither the pump current nor the ring's gain was
       measured.
     - medium
     - The pump's up and down currents are measured at every trim code over
       vctrl and at every lockable band's lock voltage, the ring at 50 mV
       either side of every lock voltage, the window as the widest span around
       vdd/2 where every code's up and down currents stay within 5 % of their
       mid-rail values, and the preset time constant from both window ends.
       On these inputs band 31 at ff locked at 1.60 V, 15 mV inside the
       measured window, where the ring's gain falls to 79 MHz/V, and kept
       53.1 deg. C1 rose from 16 to 20 pF, which moves the filter's zero
       from about 660 to 530 kHz.
     - The model bench at every corner (row ``phase_margin``).
   * - RB-5
     - Each write flipped a toggle that the reference domain copied without
       an acknowledge, so two writes before the reference ran or while it was
       lost restored the toggle and both were lost, and the bypass pin moved
       to the sequencer's copy about four reference cycles late.
     - high
     - CTRL, BAND and LOCK cross as one copy by request and acknowledge, and a
       new copy carrying the latest values goes only once the last is
       acknowledged. The bypass pin follows the register from ref_lost until
       ref_lost has fallen and nothing is in flight. A write now reaches the
       pins about 75 ns after its access phase.
     - Logic bench cases ``writes_before_reference``,
       ``writes_while_reference_lost`` and ``bypass_write_before_return``
       (row ``logic_bench``). On the logic before the fix the first two
       failed, and the third glitched at the writes 20 and 40 ns after the
       reference's return; its five writes before the return did not glitch
       in this bench. The bypass bench at every corner (row
       ``bypass_pulse``).
   * - RB-6
     - The monitor sampled the reference toggle in four flops, so with the
       compare path's input 300 ps behind the sampling flop's, a 15 %
       reference slowdown while armed raised ref_lost with the reference
       present.
     - high
     - The reference domain counts its edges in two Gray bits, one fb flop
       samples them on the falling edge of fb, and every decision is taken
       from that sample and its copy a cycle older. The pump is held at the
       first falling edge of fb at which the registered pump samples show a
       request, which keeps the hold at once. The flag now comes about one fb
       cycle later than before.
     - Logic bench case ``reference_slowdown`` at six starting phases with the
       300 ps lead made by the bench (row ``logic_bench``), and the refloss
       bench at every corner (rows ``reference_loss`` and ``holdover``).
   * - RB-7
     - A restart in the middle of a search left the old search counting, so a
       restart written at 4450 or 4460 ns ended in tracking on the stale code.
     - medium
     - The band search runs only while the sequencer is in the search state
       and aborts when it leaves it, and only the search that was started can
       end it.
     - Logic bench case ``restart_sweep``: 98 restarts from 450 ns before to
       30 ns after the end of a search in 10 ns steps at two pclk phases (row
       ``logic_bench``). On the logic before the fix 2 of the 98 ended on the
       wrong band.
   * - RB-8
     - All three clocks were asynchronous groups and fb was timed at 10 ns,
       while the search drives fb to about 280 MHz at N = 8.
     - medium
     - fb is timed at 3.5 ns (the ring's top of 2.23 GHz at ff over 8), up and
       down have a 1 ns bound to their own sample flops, each bus crossing is
       bounded by the shorter of its clock periods, and false paths go only
       into synchronisers' first flops.
     - The flow rows ``flow_setup``, ``flow_hold`` and ``flow_violations``.
       The first attempts missed setup by 0.74 and 0.48 ns
       (doc/failures.md).
   * - RB-9
     - The loop bench failed only on lines that start with "Error", so after
       "Timestep too small" and "simulation(s) aborted" wrdata wrote the
       partial data, and an abort in the last 20 to 30 reference cycles
       still printed locked, a spur and a power figure.
     - high
     - Every bench fails on ngspice's abort messages and when its data end
       before the run's stop time. Refloss, whose runs end on purpose when
       the logic's finish signal rises, accepts that interrupt only with the
       finish signal high in the last sample.
     - A pytest case for each bench's reader (loop, vco, floor, bias, cp,
       divider, duty, refloss, bypass, the model's characterisation and the
       compare bench) with an aborted log and a short data file.
   * - RB-10
     - The bypass bench found pulses at vdd/2 crossings only, so a dip from
       1.8 to 1.0 V for 150 ps left no crossing and read as one long pulse.
     - medium
     - Edges with hysteresis at 20 and 80 % of the supply, and a pulse ends
       only once the output reaches the other level.
     - A pytest case on a generated output waveform with that runt
       (``tests/cases/bypass_runt.csv`` and its generator), which fails the
       pulse check.
   * - RB-11
     - The 0.8 GHz loop ran until lock only, so its spur was never computed,
       and the duty cycle was measured at 1.0 GHz only.
     - medium
     - loop8 runs the settle time and 30 locked reference cycles and prints
       its spur and power, and the duty8 bench runs the duty bench with its
       target at 0.8 GHz.
     - Rows ``reference_spur_n8`` and ``duty_cycle_n8`` at tt, ss and ff.
   * - RB-12
     - The refloss runs took 40 ps steps, 25 a ring cycle, and the holdover's
       baseline was the mean over ten periods of a loop still pulling in.
     - medium
     - 20 ps steps, the loop started at its lock point with the logic
       tracking, and the holdover measured against N times the reference.
       ``doc/failures.md`` gives the figures before and after.
     - Rows ``reference_loss`` and ``holdover``.
   * - RB-13
     - The duty bench's search trials read three cycles of the ring's
       start-up, and its 2 % lock check tested that trial, not the duty run.
     - medium
     - Trials are read once the ring has settled, the last trial goes on as
       the duty run, and the duty run's own frequency must lie within 2 % of
       its target.
     - Rows ``duty_cycle``, ``duty_cycle_cold`` and ``duty_cycle_n8``.
   * - RB-14
     - A clean-clone ``.ci/run`` took about 400 CPU-minutes of benches and 11
       minutes of faults, 70 minutes on 8 cores, past what a 2-core machine
       can run in CI's 120 minutes.
     - medium
     - Each bench prints its own CPU time, and CI prints the sign-off's CPU
       time by bench and fails if a run's time cannot be read. Refloss and
       bypass start at their lock point instead of acquiring lock, the duty
       runs stop once the ring has settled and go on from their last trial,
       the vco points probe their own periods and run the gain points in one
       deck, and the model's noise transients run with KLU. Three cuts were
       dropped because they moved figures: ending the closed loop once its
       windows were full (spur 4 to 6 dB worse), a step margin of 1.05 in
       the loop (settling 50 ns later), and fewer ring points in the model
       (lock time at ff moved). At the same time refloss and bypass went from
       25 and 40 to 50 steps a ring cycle.
     - ``.ci/run`` on a clean clone. Not met: the run of commit 30caf4e took
       414 CPU-minutes (409 in the sign-off's runs) and 67 minutes on 8 cores,
       against 240 and 40, and its longest run was a bypass corner with 21.1
       CPU-minutes. Its CPU table, in minutes: compare 58.1, bypass 57.1, loop
       54.4, model 45.2, loop8 41.1, refloss 35.4, duty 19.4, vco 16.1, duty8
       13.2, divider_alone 12.8, divider 10.0, floor 7.8, flow 6.3, logic 4.4,
       vco_wires 3.2, bias 1.6, cp 0.3, and the faults 22.5 (pump 10.4, logic
       5.7, band bits 3.4, divider 3.0). On that machine a bench took 1.4 to
       1.8 times as much CPU time with every core busy as alone (loop at tt
       17.9 against 8.8 CPU-minutes), so the run of commit b3cfa3c on another
       machine, 302 CPU-minutes, is not comparable with it. Since that run the
       loop benches find their band by bracketing the target (14 % less CPU
       time alone at tt), the duty runs do the same (27 % less a run), the
       compare bench measures only the searched band (6 % less), and two
       faults rerun one corner instead of three. Every row's figure stayed the
       same to the digits that the README gives. With the drawn ring in
       every bench that holds it, the run of commit 4bd76b3 took 453
       CPU-minutes in the sign-off and 79 minutes, with bypass at 76.6 and a
       longest run of 27.5. The open item stands in ``signoff/pending``.

Review of the plan beyond the specification
-------------------------------------------

The plan for the drawn ring and the frequency-locked fallback was read before
either was built. RP-3 comes from the second reading of the repair plans and
changes FB-3, so it stands beside it.

.. list-table::
   :header-rows: 1
   :widths: 8 34 9 27 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - FB-1
     - A pulse of the 70 µA pump timed in 10 ns reference periods moves the
       ring by 1.5 to 4.1 counts of a 256-cycle window, so a one-count error
       always overshoots, and a long pulse leaves the pump's window.
     - high
     - A fallback current of about 4.2 µA of its own, steered between vctrl
       and the dump node, switched for a whole number of divided clocks per
       count from a table per band and ratio (``rtl/fll_table.svh``, from
       ``model/fll_table.py``) that keeps the gain per window between 0.3 and
       0.9 at tt, ss and ff. One band, 21 at N = 8, spreads its gain five times between
       tt and ff and keeps its gain under 0.9 instead (0.17 to 0.85).
     - The cp bench's packet trains at both ends of the window, the logic
       bench's ``fll_dither_drawn_*`` cases on the drawn ring's slowest and
       fastest corner with the count dithered by one, the rows
       ``fll_window_error`` and ``fll_mean_error`` (model with the logic at
       every corner) and ``fll_step`` (one correction on transistors with the
       logic co-simulated, at every corner).
   * - FB-2
     - The fallback acts only through the pump, so a forced entry during the
       wait, or an end code that cannot reach the target, would hold the
       output off frequency with fll_active set.
     - high
     - Entry only from a completed search. After eight windows of one sign
       without the error falling to half, the fallback steps one band toward the
       target and presets vctrl. At an end code it sets ``cal_fail`` and
       ``out_of_range``.
     - The logic bench's ``fll_force_wait``, ``fll_force_search``,
       ``unreachable_*``, ``end_code_*``, ``retry`` and ``fll_sweep_*`` (DR-2's
       ring sweep in the fallback, 222 points).
   * - FB-3
     - With the monitor armed only in lock, a reference lost in the fallback
       left a correction on with no end.
     - high
     - The monitor's ``ref_lost`` ends a packet at once, by gating the
       fallback pins and clearing the packet counter. The window of the loss
       is discarded, and a returning reference restarts through a new search.
     - The logic bench's ``fll_stop_correction``, ``fll_stop_window`` and
       ``fll_reference_gap``.
   * - RP-3
     - Arming only once a count lies within two left the pull-in after entry
       unwatched, and a packet timed in reference periods stays on when the
       reference stops.
     - high
     - The monitor arms at the end of the first window whose error is under
       64 of 256, and each packet is counted in divided edges, which keep
       running when the reference stops.
     - The logic bench's ``fll_stop_first_correction`` and
       ``fll_stop_after_step``.
   * - FB-4
     - With the ring split into the leaf cells ring and ring_bias, a noise
       characterisation that looks for the whole current path inside one cell
       stops on the missing cell or ends at the ring's ports, dropping the
       floor filters, V-to-I, mirrors and bias. The drawn ring also renames
       its devices and keeps only labelled nets.
     - high
     - The characterisation flattens the vco level's two instances into one
       cell before it traces the path, and the drawn ring labels o1 to o3,
       sp1 to sp3, sn1 to sn3 and ta.
     - ``tests/test_characterise_noise.py``: every transistor and resistor of
       ring_bias is kept as a current-path source, on the schematic and on a
       ring renamed as an extraction would, and the model bench's jitter by
       source on the extracted ring at every corner (row ``jitter``).
   * - FB-5
     - The top band at ss was 1.254 GHz with wire estimates, so a drawn ring
       slower than about 0.84 of that misses the range row.
     - high
     - One stage column was drawn and extracted first. In a development run
       three copies of its extraction ran the top band at ss at 1.181 GHz,
       0.94 of the schematic with its estimates, so the ring was drawn whole
       without resizing, and the layout key landed once the extracted ring
       held 1.162 GHz there (``signoff run signoff/ring.toml``).
     - The vco bench on the extracted ring at every corner (rows
       ``range_high``, ``range_low`` and ``band_overlap``), ``range_high_wires``
       with the extracted capacitance to the substrate scaled by 1.3, and the
       ring's own row ``ring_top`` in ``signoff/ring.toml``.

Review of the drawn ring and the repairs
----------------------------------------

The drawn ring, the repaired floor, the new logic and the discrete model were
reviewed once the ring was drawn. The items below are those that the duty
repair covers. The others of this review are not repaired yet and stand in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 8 34 9 27 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RD-1
     - On the extracted ring the output duty read up to 57.1 % at ss (sample
       3) and down to 46.2 % at ss, -40 °C and 1.71 V. Its spread came from
       minimum nfet_01v8 devices between o3 and the pin (the tap buffer, the
       mux's gates and the driver's first stages), whose threshold sigma the
       kit's short and narrow channel factor sets at 35 to 44 mV.
     - high
     - Both tap inverters' nfets are LVT (about half the threshold sigma of a
       standard nfet of the same size, and the same load on the ring nodes),
       the tap's second inverter nfet is 2 µm, the mux's gates on the ring
       path are twice as wide, the driver's first stage three times and its
       second twice. The tap's second pfet (2.3 µm) re-centres the duty.
       Sigma over 20 samples at ss fell from 1.72 to 0.86 points, and 1.86 to
       1.11 points cold (clean-clone CI run of commit b84eb55).
     - Rows ``duty_cycle``, ``duty_cycle_cold`` and ``duty_cycle_n8`` at 20
       mismatch samples each (doc/failures.md gives each step's sigma).
   * - RP-1
     - Four times the area on the tap's first inverter and its dummies adds
       5 to 7 fF to each ring node and can take the top band at ss and the
       ``range_high_wires`` row under 1.05 GHz.
     - high
     - The tap's first inverter keeps its size and its dummies match it, so
       the ring nodes carry the load they had. Its nfet is LVT instead of
       wider. Only devices that do not load the ring nodes were widened.
     - The vco, vco_wires and ring_top rows, rerun with the duty rows: top
       band at ss 1.163 against 1.162 GHz before, ``range_high_wires``
       1.125 against 1.124 GHz (clean-clone CI run of commit b84eb55).
