Design review
=============

The plan was reviewed twice before design work, by reviewers who had no part in it and worked
concrete cases by hand. No circuit was simulated in either review. Each fault below was checked
against the plan's numbers, and its fix is part of the design. The last column says whether the
test or run that covers the case exists in this repository yet; a case whose part is not built is
also listed in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 20 6

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Exists
   * - DR-1
     - serious
     - A binary search over monotonic bands ends on a band that brackets the target, not the
       nearest one. At ss and N = 16, band 1 counts 31 and band 0 counts 38, so the search keeps
       band 0 (18 % off) and calibration fails although band 1 was 3 % off.
     - After the three steps the logic counts the neighbour on the other side of the target and
       keeps the nearer count.
     - Logic bench cases with the target at 1.01 times one band's middle and 0.99 times the next,
       counts 31 to 33, and the fastest band too slow. The planted fault
       ``tests/faults/logic_no_neighbour_count.patch`` drops the neighbour's count, and 5 of the
       10 logic tests then fail.
     - yes
   * - DR-2
     - serious
     - Equal 16-cycle counts cannot see a loop stuck 2 to 4 % off, so lock would be reported for a
       loop that never locks in phase.
     - A pulse-width lock detector (``pll_lockdet``, about 1 ns) sets ``phase_error``. Lock needs
       32 clear cycles and counts within 16 ± 1. The model's lock time is the later of the lock
       bit and the phase error staying under 150 ps.
     - Logic bench with the model held 1 % and 4 % off and with the pumps disabled, and the
       ``lockdet`` transistor bench at every corner.
     - yes
   * - DR-3
     - serious
     - Every UP pulse speeds the ring by about 30 % while it lasts. A divider rated only to the band
       edge drops edges, fdiv looks slow and the loop latches at the top of the band.
     - The divide-by-2 and counter are rated to the ring's fastest at each corner (band 0, fast
       end of the window, proportional pump on).
     - ``divider.miscounts`` at every corner, driven by the ring itself at its fastest (band 0,
       fast end of the window, UP held) and slowest, every N (divider bench in ``signoff run``).
       Ten reference cycles of the whole transistor loop from band 0 at the window's fast end with
       the reference up to 15 ns ahead run in their own bench, ``ten_cycle``, with
       ``signoff sim`` and outside any row: 16 ring periods in every fdiv period, the first one
       0.93 of the free run's, ring up to 1598 MHz at tt (10.67 ns offset). Earlier runs inside
       the divider bench read 0.90 and 0.93, 1200 and 2179 MHz at ss and ff.
     - yes
   * - DR-4
     - serious
     - Settling measured about zero turns a 55 to 60 ps static phase error into a 21 to 23 %
       settling disagreement between model and transistors.
     - Settling and overshoot are measured about the run's own final value, the mean of the last
       25 cycles.
     - ``tests/test_loop_measure.py``: a damping-1 response offset by ±60 ps settles in 527 ns,
       as it does with no offset.
     - yes
   * - DR-5
     - serious
     - A search for the offset of zero net charge returns a point inside a dead zone, so removing
       the reset delay moves no figure.
     - The pump bench sweeps net charge against offset over ±200 ps in 10 ps steps at the
       window's ends and middle, and the model will use the whole curve.
     - Pump bench sweep, which the model reads for its jitter and spur rows. The planted fault
       ``tests/faults/pfd_no_reset_overlap.patch`` removes the reset delay and lets the reset blank
       UP and DN, which leaves a dead zone of about 90 ps at tt; ``model.random_jitter_rms_ps``
       then reads 21.4, 25.5 and 17.9 ps at tt, ss and ff against 12 (fault runs of
       ``signoff run``). The spur model reads the net charge at the operating point only, so the
       dead zone makes the spur read lower, not higher.
     - yes
   * - DR-6
     - serious
     - A 15 % margin over 800 MHz on the wired schematic covers an extraction loss to 0.87 only,
       while rings in this kit extract at 0.45 to 0.8 of the bare schematic.
     - Band 0 must reach 1.07 GHz at ss on the wired schematic until the ring is drawn.
     - Ring bench at ss (``ring.band_high_mhz``). The extracted ring waits for the layout.
     - partly
   * - DR-7
     - serious
     - The whole transistor loop has about 400 transistors and 100 to 150 points a cycle, so a
       corner can take 30 to 45 minutes.
     - The loop runs 1.2 µs, 100 ns of the whole deck is timed at ss before the loop is closed,
       and the two-run fallback applies at any corner past 30 minutes.
     - The timed 100 ns slice in the README, and ``cpu_s`` printed by every bench.
     - yes
   * - DR-8
     - minor
     - Damping of 0.85 gives 1.6 to 1.8 dB of peaking, over the 1.5 dB budget, and the trim
       cannot move the damping.
     - Damping floor 0.95, and p is set from the worst measured K_vbp/K_vctrl.
     - Model sweep of a ±15 % and ωn ±5 % (``tests/test_model_sampled_loop.py`` and the model
       bench's ``sweep_*`` figures at every corner).
     - yes
   * - DR-9
     - minor
     - 10 % pump mismatch over a 350 ps reset pulse plus 20 ps skew gives 55 ps before random
       mismatch.
     - Reset pulse at most 250 ps at ss, skew at most 10 ps, and the pump bench takes the worst
       of the window's ends and middle.
     - Pump bench with mismatch samples (``pump.static_phase_error_ps``, ``pump.reset_pulse_ps``).
     - yes
   * - DR-10
     - serious
     - A trim chosen per N alone lets ωn grow with the band capacitance, so at N = 8 in a slow band
       the damping falls to 0.71 and peaking passes 2 dB.
     - The integral-pump trim is chosen per N and per band (``model/trim_table.py``).
     - Model rows ``bandwidth_n8`` and ``peaking_n8`` at every corner.
     - yes

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 20 6

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Exists
   * - R2-1
     - serious
     - If the logic clears ``phase_error`` during the reference's high half, UP pulses that start
       at the same edge are erased. A ring pinned 1 % slow at its band's end then reads clear for
       about 50 cycles and lock is asserted at the wrong frequency.
     - ``phase_error`` is sampled on the reference's falling edge and then cleared by a pulse
       under 1 ns into a set-dominant latch, so an error that overlaps the clear still sets it.
     - ``lockdet`` bench of ``pll_lockdet`` with this timing at every corner, for early and late
       errors of 0.5 to 15 ns.
     - yes
   * - R2-2
     - serious
     - Switch charge from the disabled slices and the dummy does not shrink with the trim code, so
       a net error of 1.5 fC is 24 ps at code 31 but 120 ps at code 6. A pump bench run at a high
       code passes while a shipped setting misses.
     - The pump bench runs at the lowest code the trim table selects as well as at code 31, and
       reports the worse static phase error, for every mismatch sample.
     - ``pump.static_phase_error_ps``.
     - yes
   * - R2-3
     - serious
     - The band search starts at reset release, but N can only be written after reset. A write of
       N during the search, or after lock, leaves the loop in a band chosen for the old N.
     - N resets to 16 and ``enable`` resets to 1, so the sequence starts at reset release. Any
       write that changes N clears lock and restarts the whole sequence from the kick, whatever
       the recalibrate-on-loss bit says, and the lock time then counts from that write.
     - Logic bench cases with N written during the search and after lock.
     - yes

Review of the first loop
------------------------

The first transistor loop was read as netlists, waveforms and bench logs, and its suspect paths
were measured again on the landed cells at tt.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 20 6

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Exists
   * - DR-11
     - serious
     - The proportional path through ``vbp`` is weak and reverses its sign: sinking from ``vbp``
       advances the ring's edges 1.0 to 1.2 ps per fC, sourcing retards them only 0.4 to 0.6 ps per
       fC and speeds the ring past about 100 µA. The first cut ran UP at p = 1 and DN at p = 0.2,
       and the loop rang on DN.
     - The proportional pump steers its current into the bias generator's sensing replica
       (``prop``), the amplifier's feedback node, so the amplifier carries it to every tail and
       ``vbp`` follows. UP and DN run at the same p.
     - ``advance`` bench at every corner: advance per fC UP and DN against pulse width at the
       window's ends and middle, monotonic, UP within 25 % of DN. The loop bench locked at every
       corner with equal ratios.
     - yes
   * - DR-12
     - serious
     - The ac-coupled output buffer gains or loses a ring edge on a 0.2 V common-mode step at
       0.4 V of swing, and its inverter at the trip point passes supply ripple into stage 4
       (0.28 %/% dynamic pushing at ss).
     - A DC-coupled differential-to-CMOS converter that rejects common mode and supply, and the
       same load on every ring stage.
     - Divider bench with the proportional pump held and pulsed at the window's ends; the ring
       bench's ``ripple_pushing_pct_per_pct`` at every corner.
     - yes
   * - DR-13
     - serious
     - Start-up was never simulated, and the bias generator has a zero-current solution.
     - A start-up bench from a ramped supply with every node at 0 and the kick as the logic fires
       it. The logic's kick and settling time must be at least twice the worst start-up.
     - ``startup`` bench at every corner (``kick_and_settle_over_startup``). The run without the
       kick is recorded in ``doc/failures.md``: the bias generator leaves its zero-current state on
       the supply ramp, and C1's settling to the hold level sets the start-up time.
     - yes
   * - DR-14
     - serious
     - The pumps' worst mismatch sample read 99.83 ps against the 100 ps row, set by the DN side
       at the lowest trim code.
     - The DN side at low codes must not move its mirror node. The trim table was also refitted,
       which raised the lowest selected code from 6 to 9.
     - Pump bench, worst of the 20 samples at the lowest selected code and at code 31, within
       the plan's 50 ps: 39.4 ps (sample 2, code 31) after the integral pump's steering was
       matched.
     - yes
   * - DR-15
     - minor
     - The hold divider draws 100 µA whatever ``hold`` says.
     - A high-threshold PMOS at the top of the string, off while ``hold`` is low.
     - ``bias`` bench (``divider_current_hold_low_na_max``) and the power row.
     - yes

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 20 6

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Exists
   * - DR-16
     - serious
     - A proportional source mirrored from ``vbn`` feeds back on itself once a pulse outlasts the
       amplifier. A held UP at p = 0.5 settles at twice the tail current and reopens the divider's
       rating.
     - Both proportional sources are copies of the replica's load with their gates on ``vctrl``,
       so a held pulse gives I_L(1 ± p). The divider's fastest run uses the ring with UP held.
     - ``advance`` bench held points and ``f_up_held_band0_fast_mhz``; divider bench fastest run.
     - yes
   * - DR-17
     - serious
     - The loop is sampled, so the continuous formula reads its bandwidth about 20 % low.
     - The model computes bandwidth and peaking on the sampled loop H(z). The damping aims at 1.05.
     - ``tests/test_model_sampled_loop.py``: a = 0.314 and b = 0.0247 give 3.86 MHz and 1.34 dB.
     - yes
   * - DR-18
     - serious
     - One linear damping from fixed-current pulses misses the proportional path's UP and DN
       asymmetry, which moves the overshoot by about 30 %.
     - The model's proportional path is the measured UP and DN advance against pulse width on the
       real chain, in a cycle-by-cycle model.
     - ``tests/test_model_cycle.py`` (13.8 % and 19.7 % overshoot for the review's two cases), and
       the loop bench's ``settling_error_pct`` and ``overshoot_error_pct`` at every corner.
     - yes
   * - DR-19
     - minor
     - With the divider cut, the hold gate's off leakage flows into ``vctrl``.
     - Leakage kept under 1 nA at ff and 105 °C.
     - ``python3 benches/bias_loop.py --temperature 105`` at ff, recorded in the README:
       0.121 nA.
     - yes

Review of the signed-off loop
-----------------------------

The third review read the signed-off design (netlists, RTL, benches and the sweeps' tables) and
ran the loop bench again at tt outside the project's own cases. Its cases came from the committed
sweep tables and the RTL.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 20 6

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Exists
   * - DR-20
     - serious
     - The band search counts with ``vctrl`` at the hold tap, 17/36 of VDD (0.911 V below VDD at
       1.71 V, 1.007 V at 1.89 V), and fails calibration when the kept count is more than 5 off
       32. At ss, 1.71 V, -40 °C band 0 runs 474 MHz at the hold level, so N = 16 counts 19 and
       fails, although band 0 reaches 884 MHz at the window's fast end.
     - The search keeps the nearest band and fails only on a zero count. The closed loop decides
       whether the band reaches: a loop that has slipped 24 fdiv cycles, or whose acquisition
       times out after 256 cycles with a held count 2 or more off, steps one band toward the
       target. Calibration fails only when band 0 rails slow or band 7 rails fast.
     - Logic bench (``make logic``): ``test_tt_locks``, ``test_ss_cold_locks``,
       ``test_ff_hot_locks``, ``test_slow_corner_locks`` and ``test_fast_corner_locks`` on the
       ring bench's tables, and ``test_ss_27c_locks`` and ``test_ff_105c_locks`` on the sweeps'
       tables, every N. All lock but N = 8 on the ff, 1.89 V, 105 °C table, where band 7 reaches
       only 453.4 MHz (listed under ``pll:spec:range_low_hot``).
       ``test_fastest_band_too_slow`` runs rings that cannot reach (band 0 short at its fast end,
       band 7 over at its slow end, a gap between bands 3 and 4) and ``test_dead_ring`` the dead
       ring.
     - yes
   * - DR-21
     - serious
     - Temperature drift after calibration leaves the kept band short of the target, and the
       logic never recovers: ACQUIRE has no time-out and a loss returns to ACQUIRE in the same
       band.
     - Acquisition times out. A loss whose slip shows a railed loop steps the band toward the
       target, and any other loss acquires again, with no register write. CTRL[7] forces a full
       recalibration.
     - ``test_drift`` in the logic bench, -40 °C table to 105 °C over 100 µs and back, at ss and
       tt, every N: every case locks again, with cycles without lock and band steps printed.
       At tt lock is lost twice (``drift-tt-lock-held`` in ``signoff/pending``).
       ``test_recalibrate_bit`` covers the forced recalibration.
     - yes
   * - DR-22
     - minor
     - ``pfd_rst`` is released on the reference's rising edge, so that edge is lost and
       acquisition starts with a DN pulse of up to 20 ns.
     - ``pfd_rst`` comes from a flop on the falling edge, so the next reference edge reaches the
       PFD. The model starts acquisition at that edge.
     - Every lock case of the logic bench checks that each release of ``pfd_rst`` lands on a
       falling edge and that the next reference edge reaches the PFD, and
       ``tests/test_model_lock_time.py`` checks the model's start. An ``fdiv`` edge can still come
       in the half cycle before that reference edge, which gave a DN pulse of 0.25 to 8.8 ns in
       20 of 36 releases.
     - yes
   * - DR-23
     - minor
     - The model rows at N = 8 and 10 are computed in the band nearest at 0.95 V, not the band the
       logic keeps, and ``trim_code_min`` is not the lowest code selected.
     - ``model/kept_band.py`` keeps the band whose frequency at the hold level is nearest the
       target, from the ring bench's tables at the corner's supply. The logic bench's expected
       band, the model bench, the loop bench and the pump bench all take it, and the pump's
       mismatch samples run at the lowest code it keeps over every corner and N (7, at ff N = 16).
     - ``tests/test_kept_band.py``; the model bench prints the kept band and code at N = 8 and 16
       at every corner, the loop bench its band and code, and the pump bench the code its
       samples ran at.
     - yes
   * - DR-24
     - minor
     - If the reference stops, ``lock`` stays 1 and nothing fires the kick when it returns.
     - A detector clocked from ``fdiv`` resets the sequencer once 48 ``fdiv`` edges pass with no
       sign of the reference, and the sequence restarts from the kick when it returns, setting a
       sticky status bit.
     - ``test_reference_loss``: the reference stopped for 4 µs while locked, lock drops 2136 ns
       after its last edge, the bit is set and the loop locks 168 cycles after it returns.
     - yes
   * - DR-25
     - minor
     - The lock-time model counts 281 cycles to hold release where the RTL takes 285, accepts one
       good 16-cycle window where the RTL needs two, and uses a 1 ns detector threshold at every
       corner.
     - ``model/logic_sequence.py`` reads the sequence's cycle counts from the RTL's parameters,
       and the model judges lock as the RTL does (32 clear samples, the last two windows good,
       the count's 3-cycle latency) with the lock detector's UP and DN thresholds measured at each
       corner (``model/lockdet_thresholds.py``, generated).
     - ``tests/test_logic_sequence.py`` and ``tests/test_model_lock_time.py``; the logic bench
       asserts that hold is released at ``hold_release_cycles()``.
     - yes
   * - DR-26
     - serious
     - Sign-off missed the specification's own worst conditions (ss, 1.71 V, -40 °C and ff,
       1.71 V, 105 °C) and had no time left to add them.
     - ``ss_cold`` and ``ff_hot`` join both sign-off configurations, paid for by cheaper benches.
     - Both configurations at five corners in the clean-clone ``.ci/run``, with every row and
       fault judged there; the misses at the new corners stand in ``signoff/pending`` with their
       figures. The README's Simulation time section gives CPU per bench, corner and fault for the
       three-corner baseline and the five-corner run, from one machine.
     - yes
   * - DR-27
     - minor
     - The drawn ring's row was listed as a ``tool:`` exception, but signoff applies its
       documented rule: an analog row holds on the extracted netlists of every cell its bench
       simulates, and the ring bench holds the undrawn bias generator and output buffer.
     - The pending reason states the design state. Drawing the bias generator and the output
       buffer closes the row.
     - ``signoff run signoff/pll_ring.toml`` with the ring, the bias generator and the output
       buffer drawn: the row is judged on their extraction and the run ends SIGNOFF PASS (clean-clone
       run of the README's Results section).
     - yes

Review of the five-corner design and of the plan for modes
----------------------------------------------------------

The fourth review read the five-corner design and the plan for power-down, bypass and the
duty-cycle corrector before they were built, and worked its cases by hand from the README's
figures and the RTL.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 20 6

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Exists
   * - DR-28
     - serious
     - The first wording of ``bypass_runt_pulses`` counted any pulse shorter than the shorter half
       period of the two clocks. At 800 MHz a ring clock at 47.3 % duty has 591 ps high pulses
       against a 625 ps half period, so a perfect switch would read about 400 runts over 40
       switchings.
     - A runt is a high or low pulse shorter, by more than 10 ps, than the shortest high or low
       time that either clock shows on its own in the same run, as the locked row words it.
     - Bypass bench at every corner (``benches/bypass_measure.py`` counts against each clock's
       own shortest pulses in the same run): 0 runts at tt, ss, ff, ss_cold and ff_hot on the
       extracted switch, the shortest pulse 7.6 ps or more above the threshold (clean-clone sign-off
       run)
     - yes
   * - DR-29
     - serious
     - If the corrector senses before the switch, the gate that drives 100 fF is outside its loop;
       if it senses after, a long bypass runs its integrator to a rail, and a return at ss_cold
       starts about 5 % off for the corrector's settling time.
     - The corrector senses clk_out after the switch at its load and holds its trim while the
       switch is not on the ring or ``pd`` is high. The switch is a leaf of its own,
       ``pll_clksel``, decided before the output buffer is drawn.
     - Ring bench with the switch and its 100 fF in every duty run, and its 800 MHz duty run
       starting in bypass, so it reads the trim's drift while held and the first 100 cycles after
       the exit. On the extracted buffer and switch: duty cycle error 0.07 to 0.44 % over the five
       corners, 48.94 to 50.28 % over the first 100 cycles after the exit, the held trim moving by at
       most 0.808 mV, and no runt at any exit (clean-clone sign-off run of 23 December from
       12:37 UTC).
     - yes
   * - DR-30
     - serious
     - A bypass switch of flops clocked by each clock deadlocks on a stopped ring: the ring-side
       flop never sees an edge after power-down or on a dead ring. In the other order, ``bypass``
       = 0 in power-down would return only once locked, and the reference would keep toggling the
       pad.
     - The ring-side flops are cleared asynchronously while ``ring_stop`` or ``pd`` is high, and
       the switch's off state holds clk_out low until lock.
     - Bypass bench: both orders of the ``enable`` and ``bypass`` writes, bypass entered and left
       on a stopped ring and on a dead one. Powerdown bench with bypass cleared: clk_out stays
       under 3 µV at every corner.
     - yes
   * - DR-31
     - serious
     - The power-down budget missed switching loads: ``clear`` toggled every reference cycle
       (about 1.7 µA at tt) and the logic's clock, with the trim table's 200 flops, kept running.
     - ``clear`` is still outside acquisition and lock, the logic gates its clock in power-down
       except for the register block, and the logic's power-down figure is given beside the
       macro's.
     - Powerdown bench at every corner, on the four extracted blocks: 0.116 µA at tt (row
       ``powerdown_current``), 0.578, 0.025, 0.002 and 21.2 µA at ss, ff, ss_cold and ff_hot. The flow's report_power on the routed
       logic in power-down: 140.2 µW at the slow corner and 184.3 µW at the fast one.
     - yes
   * - DR-32
     - serious
     - CI already missed its time aim, and the plan added about 6000 CPU s: the duty runs, the ring
       bench in more configurations and the ``at`` runs.
     - Each new bench is timed once and has its line in the README's table, the corrector is
       preset from short runs, the bypass switchings run on the switch leaf, and ``.ci/run`` stays
       within 13,500 CPU s on a quiet machine.
     - The README's Simulation time table from one clean-clone run. The clean-clone runs after the
       modes took 14,674 and 14,741 CPU s against 13,500, and the run after the model-row fault and
       the kept-band rule 16,145 s, so the budget is missed and stands in ``signoff/pending``
       (``ci-cpu-budget``).
     - yes
   * - DR-33
     - serious
     - With a manual band the loop could hang without a flag. At tt, N = 12, manual band 5 (280 to
       554 MHz) rails, ACQUIRE asks for a step that the manual band blocks, and the sequencer
       cycled ACQUIRE, SETTLE and TRIM for ever with ``cal_fail`` and ``irq`` at 0. Writing a band
       that reaches did not clear the slip.
     - A CTRL write that changes the manual band or its enable holds the ring again in the new band,
       clears the slip and acquires again, with the search first when the enable is cleared. A
       manual band that rails, by slip or by the held count after a time-out, fails calibration.
     - ``test_manual_band`` in the logic bench (tt, N = 12): band 5 fails 357 cycles after the
       write with its status bit and ``irq``, band 4 then locks in 128 cycles, a write of band 4
       clears 2 cycles of slip, and clearing the enable after another failure runs the search,
       which keeps band 3 and locks in 181 cycles. On the RTL before the fix no failure came within
       1000 cycles.
     - yes
   * - DR-34
     - serious
     - A lost reference reset the whole sequencer, whose reset sets the band to 0, the fastest. With
       ``hold`` on the ring then ran at band 0's hold level, 984 MHz at tt where N = 8 had locked
       at 400 MHz (1.75 to 3.5 times the set frequency over the corners), until the search after
       the reference returned.
     - A lost reference resets only the state, ``hold``, ``pfd_rst``, the kick and lock (and
       ``ring_on`` with them). Band, kept band and trim are cleared only by the logic's own reset.
     - ``test_reference_loss`` checks that band and trim do not change while the reference is
       stopped and compares the stand-in ring with the locked band's hold-level frequency: band 1
       and 804.7 MHz at tt, N = 16, where the RTL before the fix gave band 0 and 984.2 MHz. The
       stand-in now follows the band lines while the reference is stopped. Lock returns 168 cycles
       after the reference.
     - yes
   * - DR-35
     - serious (by hand, then one review run)
     - When the reference stops, the PFD holds DN. The proportional pump cuts the ring's current
       and the integral pump drives ``vctrl`` toward VDD, so at ss_cold, N = 16, band 0 the ring
       slows every ``fdiv`` cycle and the detector's 48 edges may never come. A review run of the
       loop bench, reference stopped after 1.2 µs, gave ``fdiv`` edge 8 at 314 ns, 16 at 764 ns
       and 24 at 1377 ns, with ``clk_out`` falling from 798 to 163 MHz. Lock would stay 1.
     - The ``fdiv`` side parks the pumps: a 3-bit Gray count of reference cycles is synchronised
       into the ``fdiv`` domain, and after 16 ``fdiv`` edges without a change a flop holds the
       PFD in reset until the count moves again. The loss still sets after 48.
     - Logic bench ``test_reference_loss_slowing_ring`` at the ss_cold stand-in, N = 16, with
       the held DN fitted to the transistor loop: park on edge 18, loss on edge 50 (2136 ns). The
       ``ref_loss`` bench at ss_cold (no row, ``signoff sim``): park on edge 19 at 973 ns with
       VDD - ``vctrl`` at 0.880 V, the ring at 443 MHz while parked, loss on edge 51 at 2131 ns.
     - yes
   * - DR-36
     - minor
     - At ff, N = 16 the shared kept-band rule keeps band 4 (28.7 counts, 3.33 from 32) over band 3
       (35.4, 3.42), but the RTL counts whole edges and gives ties to the faster band, so it keeps
       band 3 in about 72 % of calibrations. The model's rows at ff describe band 4.
     - ``model/kept_band.py`` repeats the search on whole edges with the RTL's count lengths and
       tie rule, and returns every band the logic can keep with its odds. The model's rows run in
       each and print the worst, the loop bench runs the band kept most often, and the logic bench
       accepts any band of the set.
     - ``tests/test_kept_band.py``. With the 8- and 16-cycle search counts of the shorter start
       sequence the search keeps band 3 (64 %) or band 4 (36 %) at ff, N = 16, and band 5 or 6 at
       tt, N = 8, and the model bench runs its rows in both (figures in the README's Results, from
       the clean-clone run). The logic bench's drift case at ss, -40 °C, N = 8, which kept band 0 on a tie, passes
       and is no longer a listed miss.
     - yes
   * - DR-37
     - minor
     - The first wording of the hot range row ran only at 1.89 V, but the passives weigh as much as
       the supply there: band 7 at ff, 105 °C reads 453 MHz at 1.89 V with low passives and
       350 MHz at 1.71 V with high ones.
     - ``range_low_hot`` runs at both supplies on ff (low passives) and ff_hot (high passives).
     - The ring bench at those conditions on the four extracted blocks, with the control window from
       0.7 V: 374.4 and 375.3 MHz at 1.71 and 1.89 V on ff, and 288.8 and 289.4 MHz on ff_hot, with
       at least 43.3 % of overlap (clean-clone sign-off run of 23 December from 12:37 UTC). Before the window moved, ff read 452.5
       and 453.2 MHz, a miss.
     - yes
   * - DR-38
     - minor
     - Ripple jitter left out buffer and divider: at ss_cold clk_out moved 18 to 22 ps pp open
       loop, the ring 2.2; the model gave 2.5.
     - The model gives clk_out in lock, x_out - H x_div.
     - Model bench.
     - yes
   * - DR-39
     - minor
     - Pushing was stated for one band per target; a manual band near the window's fast end pushes
       up to 0.46 %/% at ss.
     - The row names its band; vctrl and manual_band warn.
     - Documents only.
     - yes
