Design review
=============

The plan was reviewed before design work, after the first transistor loop and after the first
runs at the corners, by reviewers who had no part in it and who worked concrete cases by hand.
Each finding below was fixed in the plan. The last two columns name the test or run that covers
it and whether that exists in the project yet.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 20 9

   * - 
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Built
   * - R1
     - rsil spread and temperature move the band grid by -33 % at ss_hot and +46 % at ff_cold, so
       a 1.6 to 5.0 GHz ring misses 4.0 GHz hot and 2.0 GHz cold.
     - high
     - Five band bits, band 0 at most 1.8 GHz at ff_cold and band 31 at least 4.4 GHz at ss_hot,
       both at v_i = vmid. The extracted ring is held to the same targets.
     - ``ring`` bench at every corner (range_low, range_high, band_overlap, calibration_floor,
       calibration_ceiling). Extracted ring later.
     - schematic yes, extracted no
   * - R2
     - Band search counts at vmid while the range rows credit the window edges, so at ff_cold and
       N = 16 the search ends at band 0 and flags a failure that range_low does not see.
     - high
     - Rows at vmid (calibration_floor, calibration_ceiling). At band 0 or 31 the loop is closed
       anyway, and cal_fail is set only if lock does not follow within 16 lock windows.
     - ``ring`` bench rows, and cocotb cases for an end-band lock and for a reference that no band
       fits.
     - yes (``ring`` rows, cocotb cases in tests/logic/)
   * - R3
     - Half a band step, the offset of V_min and a one-count tie put the lock point up to 0.69 V
       from V_min, where the self-tracking pump's boost leaves 33 to 47 degrees of margin.
     - high
     - 32 bands spanning three steps each, W = 256, V_min within 0.1 V of vmid, C_I = 20 pF, the
       zero at a sixth of the crossover, margin budgeted at the worst lock point.
     - model rows phase_margin_n16 and phase_margin_n32, ``pump`` bench rows pump_minimum and
       pump_square_law.
     - yes (model at tt, ss_hot, ff_cold: 59.0 to 71.7 degrees, doc/results/model_*.txt)
   * - R4
     - A resistive vmid of several kilohms in series with R_P costs 14 to 26 degrees of margin.
     - high
     - Emitter-follower buffer below 100 ohm up to 10 MHz while carrying +-1 mA, its impedance fed
       to the model.
     - ``make vmid`` (vmid impedance at 1 and 10 MHz), then the model and model_agreement. At tt
       the schematic gives 21.8 ohm at 1 MHz and 20.9 ohm at 10 MHz (doc/results/vmid_impedance_tt.txt).
     - yes (model uses z_vmid_1mhz_ohm at every corner)
   * - R5
     - Closed-loop bandwidth is about 1.6 times the crossover and exceeds 6 MHz at ff_cold.
     - high
     - Crossover centred at 2.5 MHz, K I_P R_P held within +-35 % over corners, both bandwidth and
       crossover reported.
     - model rows bandwidth_low, bandwidth_high, crossover_low, crossover_high.
     - yes (bandwidth 3.10 to 4.64 MHz over tt, ss_hot, ff_cold)
   * - R6
     - Follower level shifting into sg13_lv puts 1.45 V on lv devices or starves them at slow,
       cold and 3.3 V, so fb stops and the search runs to band 31.
     - medium
     - cap_cmim coupling into a self-biased sg13_lv stage, with no DC path from 3.3 V to an lv gate.
     - ``make divider`` (highest frequency counted and highest lv terminal voltage), at tt now and
       at the corners and crossings later. The highest sg13_lv terminal voltage is 1.297 V at tt
       and 1.228 V at ss_hot, both under their limits (doc/results/divider_chain_*.txt).
     - tt and ss_hot yes, ff_cold not run
   * - R7
     - The first PFD comparison after wake can be off by 0.4 to 7.6 ns, with relock near the limit.
     - medium
     - Every divider stage resettable, dividers released on a reference edge and PFD, pumps and C_I
       on the following falling edge.
     - transistor wake of the whole IP at N = 16, 24 and 32 at every corner (rows wake_first_error,
       wake_window_margin, wake_phase_good), relock rows with the controller's lock detection, and
       a cocotb check of the order of the controls.
     - yes, one phase a corner. A wake at ss_hot dropped lock; with the dividers' 1.2 V reset,
       rest states and a faster tspc_divm, the bounded first compare lies at least 17.6 ps inside
       the window (note "Wake first error").
   * - R8
     - A change of N while running never relocks.
     - medium
     - A write of N, or a loss of lock, starts recalibration.
     - cocotb case that changes N while locked.
     - yes
   * - R9
     - The longest runs overrun CI.
     - medium
     - Transistor loop of about 1 us under 20 CPU minutes a corner, lock judged from the measured
       phase error, the ripple run a make target.
     - CPU time printed by the ``loop`` bench (loop_cpu_s) and recorded by ``make loop``. The
       settling run and the ten-cycle run take 1142 s and 670 s at tt, over the aims
       (doc/results/loop_runs_tt.txt).
     - yes, CPU aim not met
   * - R10
     - A divider that drops pulses at the highest band that search visits reads as a slow
       oscillator and drives the search to band 31.
     - medium
     - Each divider stage counts to the highest visited frequency plus 10 %, and the counter holds at
       least 10 bits.
     - ``make divider`` against the ``ring`` bench frequencies at the same corner. At tt (schematic) band
       31 runs 7.64 GHz at vmid in the ``ring`` bench and the chain counts to 9.0 GHz.
     - tt yes, corners no

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 20 9

   * - 
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Built
   * - S1
     - With a dead pump the ring runs up to half a band step off. Windows of 64 reference cycles then
       count 31 or 32, so lock is asserted while the loop slips a cycle every 35 reference cycles.
     - high
     - lock_detect also requires the reference and fb edges to stay within about 1 ns of each other
       through all four windows, and drops lock when they do not.
     - cocotb cases with a dead pump and with a reference 2 % beyond band 31.
     - yes
   * - S2
     - After calibration at 27 C the rsil drift of +3100 ppm/K slows the ring by about 9 MHz/K, so
       14 to 27 K of warming uses up the tuning range of v_i and lock is lost mid-burst.
     - medium
     - Change band in lock when v_i nears either window edge, slower than the loop responds.
     - model cases that ramp temperature in lock and across standby.
     - no (the in-lock band change is not built)
   * - S3
     - If fb2 stops, no count reaches the reference domain, so locked stays high or band search
       waits for ever.
     - medium
     - Time each window out in the reference domain and take a missing count as zero. Hold a write of
       N made in standby until wake.
     - cocotb cases with fb2 stopped in lock and a write of N in standby.
     - yes
   * - S4
     - msel was undefined, so the controller, tspc_divm and bias_gen could each decode it
       differently and N = 32 would give 2.5 GHz.
     - medium
     - msel is M - 4 in every block (see Blocks and ports).
     - ``make tspc`` checks the ratio of all five codes and ``make vmid`` prints the pump references
       for M = 4 to 8. ``make msel`` (benches/logic/msel.py) takes the codes from the RTL into the
       transistor blocks and gives ratios 4 to 8 with no failure at tt (doc/results/msel_tt.txt).
     - yes

Review of the first loop
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 20 9

   * - 
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Built
   * - D1
     - The loop has no operating point at ff_cold, and bias_gen needs solver aids everywhere but
       tt, because the self-biased core has a zero-current state with the pumps attached.
     - high
     - A start-up in bias_gen that leaves only the working state, shown by a transient from a
       supply ramp with no shunt, gmin or nodeset aid at every corner and crossing.
     - ``make startup`` (benches/startup/startup.py): every current within 0.33 % of its settled
       value at 3 us at every corner and crossing (doc/results/startup_*.txt). The loop bench's
       runs now power up from zero (F1), and its ten-cycle run reaches its stop at ff_cold
       (design note "Power-up start: a preset that never let go").
     - start-up yes, loop at ff_cold runs, its figures not yet recorded
   * - D2
     - K_I is twice the plan, so the zero moves toward the crossover and the margin at ff_cold
       falls to 48 to 52 degrees.
     - high
     - Halve pump_st's floor mirrors and keep K_I (doc/design_notes/pump_st-half-floor.rst).
     - model rows pm_n16 and pm_n32 at every corner: 59.0 to 71.7 degrees.
     - yes
   * - D3
     - The static phase error at ss_hot is 77 ps of 100 ps, because level_up's ratioed output
       makes up and dn unequal.
     - high
     - level_up with its output stage driven from its latch, up and dn matched within 20 ps, and
       a 50 ps design target.
     - ``make level_up`` and the sign-off row level_up_match: delay_mismatch_ps at most 12.1 ps
       at every corner and crossing (doc/results/level_up_*.txt). static_phase_error at every
       corner.
     - level_up yes. At tt the settling run gives 1.9 ps, and at ff_cold 4.3 ps in a run that
       stopped later (doc/design_notes/loop-proportional-charge.rst). ss_hot has no operating
       point.
   * - D4
     - The ring restarts hundreds of nanoseconds after ring_en, because ring_bias slews its
       compensation capacitor with 12 uA.
     - high
     - Keep the replica loop biased in standby and gate only the ring's tails.
     - Transistor wake run (python/errclk/wake.py, benches/wake/wake.py), used by the model's
       relock rows.
     - The restart figures (2.34 ns at tt, 1.81 ns at ff_cold, 3.39 ns at ss_hot) came from the
       earlier seeded wake runs and have not yet been taken again from the power-up start (F1).
   * - D5
     - Band 31 at ss_hot has 12 % of headroom, and extracted rings on this kit run at 0.45 to
       0.8 of their schematic.
     - medium
     - Take each node's estimated wiring out of its cap_cmim before drawing, and redesign a drawn
       ring that falls short.
     - ``ring`` rows on the extracted ring, and the drawn ring's own configuration
       (``signoff/errclk_ring.toml``, row drawn_ceiling).
     - yes. The extracted ring runs at 0.90 to 0.98 of its schematic, which no longer carries a
       wire estimate (``make ring-ratio``). Against the first cut with its estimate, band 0 at vmid
       is unchanged at tt (1.02 against 1.01 GHz) and band 31 is 12 % faster (8.58 against
       7.64 GHz), so the top has gained headroom.
   * - D6
     - C_I's bottom plate on vss lets 30 mV of 1 MHz ripple on vdd move the ring by about 21 MHz.
     - medium
     - Refer C_I to vdd.
     - Supply-ripple make target.
     - C_I on vdd in spice/loop_filter.spice yes, ripple run no
   * - D7
     - The whole transistor loop costs 20 to 40 CPU minutes a corner, and the static phase error
       was read while the integral path still settled.
     - medium
     - Two runs: a settling run with a behavioural oscillator and dividers, and ten cycles on
       transistors. Fewer devices in tspc_divm (doc/design_notes/tspc_divm-device-count.rst).
     - ``loop`` bench (benches/loop/loop.py loop, python/errclk/settling.py) prints the CPU of
       each run.
     - yes at tt, CPU over the aims (1142 s and 670 s,
       doc/design_notes/loop-runs-cpu.rst)

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 20 9

   * - 
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Built
   * - E1
     - A reference 2 % beyond band 31 counts 31 or 32 a window, so lock is asserted while the
       clock slips. Lock after wake comes late, and a stopped ring starts a recalibration.
     - high
     - Lock on 64 cycles of phase_good from the PFD, loss of lock on fb2 slip or failed phase
       cycles, lock_detect frozen in standby (doc/design_notes/pfd-phase-good.rst,
       rtl/lock_detect.sv).
     - cocotb cases in tests/logic/: references beyond band 31 and below band 0, a dead pump,
       standby and wake.
     - yes
   * - E2
     - Both pumps take 0.2 to 0.6 us to re-bias after wake, so the first comparisons put
       unbalanced charge on C_I.
     - high
     - Keep the pump bias lines alive in standby and gate only the steering.
     - Both pumps in the transistor wake run, used by the model's relock rows.
     - Both pumps are in the wake run, which now powers up from zero (F1). Its figures at the
       corners are not yet recorded.
   * - E3
     - Halving the v_i pfets for D2 leaves a band two steps wide and band 31 at ss_hot below
       4.4 GHz.
     - medium
     - Halve pump_st's floor mirrors instead, not the ist reference
       (doc/design_notes/pump_st-half-floor.rst).
     - ``pump`` bench rows and the model's margin rows.
     - yes
   * - E4
     - Five time constants of the zero cost 140 to 209 CPU minutes of the whole transistor loop.
     - medium
     - Set the run length from the measured zero, and let the settling run's stand-in make fb.
     - ``loop`` bench: settling_zero_mhz 0.409 and settling_static_from_us 1.945 at tt
       (doc/results/loop_runs_tt.txt).
     - yes
   * - E5
     - The vmid filter capacitor on vss lets vmid carry half the supply ripple.
     - low
     - Put the divider's filter capacitor on vdd with its pole below 0.1 MHz.
     - Supply-ripple make target.
     - 20 pF on vdd with a 55 kHz pole in spice/bias_gen.spice yes, ripple run no

Review of the corners, the model and the drawn ring
---------------------------------------------------

The figures below come from the bench runs recorded under doc/results, on the schematic blocks
with the extracted ring_osc wherever a run holds the ring.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 20 9

   * - 
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Built
   * - F1
     - The loop, wake and spur decks found their operating point at some corners only from a seed,
       a retry or a preset moved by 0.13 mV. At ff_cold the whole deck gave NaN on most nodes in
       the first Newton step, while every block alone solved.
     - high
     - One start for every deck of more than one block (python/errclk/start.py). The supplies ramp
       from zero and the controls are held as the controller holds them in reset, so no operating
       point is solved. Every node that floated in reset or standby gets a defined state from a
       device of its own block.
     - Every run prints how far its transient reached and its CPU time, and the table of decks
       (doc/results/runs.rst) collects them. tests/test_start.py checks the ramps, the holds,
       the presets' release and every refusal.
     - yes. The start, its step cap (benches/behavioural/step_limit.va) and the defined states
       are built: xpark_sink and xpark_source in both pumps, xpark_dis in level_up, xnpark and
       xppark in loop_filter, xp_1x to xp_4x and xp_1n to xp_4n in tspc_divm (xp_x and xp_n in
       tspc_div2), a narrower xm1np in cml_to_cmos, and a bleed around every tail switch of
       cml_div2. No bench seeds, retries or nudges a run. The wake and
       ten-cycle decks reach their stop at tt, ss_hot and ff_cold (design note "Defined states
       in reset and standby"). The other decks at the corners and crossings are not yet in the
       table of decks.
   * - F2
     - A standalone ``op`` ignores ``.ic``, so the spur and vmid decks left v_i at 0.039 V at tt,
       3.06 V at ss_hot and 0.004 V at ff_cold instead of at vmid.
     - high
     - v_i and c_pi are held at vmid through the loop filter's force gate during the power-up, and
       v_i is printed beside every figure that depends on it.
     - ``spur`` bench (vi_from_vmid_mv, which stops the bench beyond 10 mV) and ``ring`` bench
       (vmid_v with the v_i of every figure taken at vmid, which stops the bench beyond 10 mV).
     - yes. The spur bench sets v_i through the force gate and reads it within 0.1 mV of vmid at
       tt, ss_hot and ff_cold (doc/results/spur_*.txt). The ring bench takes vmid from bias_gen's
       own operating point at the corner into a bench source rather than through the force gate,
       to keep the pumps and the loop filter out of its walks, and prints it beside each figure
       (design note "Ring bench walk").
   * - F3
     - Each pulse of the proportional pump returns up to 745 uA into vmid, which had only about
       32 fF of its own, so vmid moved from 1.59 to 1.88 V at tt and v_p followed it.
     - high
     - Six 5.0 pF cap_cmim tiles from vmid to vdd in bias_gen (xcvmid1 to xcvmid6), with the
       buffer's impedance rechecked and fed to the model.
     - ``make vmid`` (benches/bias/vmid_impedance.py: pulse_max_mv, zvmid_1mhz_ohm and
       zvmid_10mhz_ohm), and the row vmid_excursion of the project's configuration
       (loop.vmid_excursion_mv, at most 20 mV in the ten-cycle run).
     - yes. A 745 uA pulse of 0.5 ns moves vmid by 10.4 to 12.7 mV at every corner and crossing
       on the schematic (doc/results/vmid_impedance_*.txt). In the ten-cycle run vmid moves by at
       most 3.8 to 4.0 mV at tt, ss_hot and ff_cold (doc/results/loop_runs_*.txt).
   * - F4
     - One twelve-parameter fit of the extracted ring missed its own checks at ss_hot (the gain
       of the 3.0 GHz band 11.5 % off) and at ff_cold (a check point 1.53 % off), which stopped
       the model and loop benches there.
     - high
     - A table of measured ring runs at each corner (python/errclk/ring_table.py), in which the
       model interpolates. A figure that would need a point outside the table stops with an
       error.
     - ``model`` bench at every corner. tests/test_ring_table.py, and
       test_a_lock_point_outside_the_table_fails in tests/test_model.py.
     - yes. The model bench runs to its end on the table at tt, ss_hot and ff_cold
       (doc/results/model_*.txt).
   * - F5
     - The ring tails sit at a Vce of 2.2 to 2.4 V and ring_bias's xqf and xqrt at 2.37 V
       (2.53 V at ff_cold), above the kit's 1.6 V warning for npn13G2.
     - medium
     - An sg13_hv nmos cascode or a resistor drop above each HBT tail, the replica's too, so that
       no npn13G2 sees more than 1.5 V, and the ring drawn again.
     - A row of the project's configuration for the highest npn13G2 Vce in the ring, ring_bias,
       divider and buffer benches.
     - no (open as hbt_vce in the pending list)
   * - F6
     - The extracted ring swings 0.15 to 0.18 V peak to peak against the replica's 0.35 V, since
       the replica sets the swing at DC only, which raises the ring's share of the jitter.
     - medium
     - Hold the swing at speed, and budget the jitter at 4 ps at the worst corner.
     - ``ring`` bench (swing in every band it runs, swing_min_v and swing_max_v) and the jitter row.
     - partly. The ring bench prints the swing at every corner, 0.137 to 0.187 V over tt, ss_hot
       and ff_cold (doc/results/ring_*.txt). The swing at speed and the 4 ps budget are not built.
   * - F7
     - The reset pulse reaches the pumps as 415 ps, and at ss_cold level_up needs 489 ps to rise
       and 798 ps to fall, so short pulses do not pass and both pumps stay on for about 1 ns.
     - medium
     - A faster level_up at ss_cold, with the on time at the pumps within 250 +- 100 ps. Replaced
       by G4.
     - ``make level_up`` at every corner and crossing.
     - partly. The level_up bench prints rise_ps, fall_ps, up_on_ps, dn_on_ps, pump_overlap_ps and
       narrowest_pulse_ps at every corner and crossing (doc/results/level_up_*.txt). The faster
       level_up is not built.
   * - F8
     - The output buffer bench looked its supply up by corner name and stopped with KeyError at
       four crossings.
     - medium
     - Every bench takes supply and temperature from the corner that sign-off passes.
     - ``make outbuf`` at the four crossings.
     - yes. benches/outbuf/outbuf.py reads SIGNOFF_VDD under sign-off, and its results at the four
       crossings are in doc/results/outbuf_*.txt.
   * - F9
     - Three benches characterised the extracted ring at each corner and the faults reran the model
       bench, so CI took 147 to 165 CPU minutes against 150.
     - medium
     - Each bench runs only the bands it needs, the fault that must move a model row is aimed at
       a short bench that the model reads, and CI prints its CPU time.
     - CI's wall and CPU time, printed at the end of .ci/run.
     - partly. .ci/run prints both times and a table of the CPU time of every bench
       (scripts/run_table.py). The ring bench walks one powered-up ring through its windows, the
       ring table runs stepped decks, the pump bench leaves its transients to ``make pump``, and
       the fault pump_st_output_mirrors fails the pump bench's row pump_st_floor. CI is still over
       its 150 CPU minutes (``ci_cpu_time`` in the pending list).
   * - F10
     - At ss_cold the divider chain counts correctly only to 6.0 GHz while band 31 runs 7.26 GHz,
       so a search that visits it would run on to band 31.
     - medium
     - Every divider stage counts correctly to the highest band that search can visit at its
       corner plus 10 %, at every corner and crossing.
     - ``make divider`` and ``make tspc`` against the ring's band at the same corner.
     - partly. The tspc and divider benches take their check frequency from a ring run at their
       own corner. tspc_divm still falls short at tt and ss_cold (design note "tspc_divm and the
       chain at the drawn ring's top band").

Review of the plan revised for F1 to F10
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 20 9

   * - 
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Built
   * - G1
     - A start that shunts every node hides bias_gen's zero-current state, and the start-up row,
       which compares each current with its own settled value, passes a die that stays dead.
     - high
     - A row on the lowest bias share (at least 40 %), and a start-up case that begins in the dead
       state with no shunt and must reach the working state.
     - ``make startup`` (benches/startup/startup.py, bias_share_min_pct) and the row
       startup_bias_share, at tt, ss_hot and ff_cold in CI and at the crossings by hand.
     - yes. The dead case pulls pgate and punit to vdd during the ramp, checks both pump references
       below 1 % of design before it lets go, and reaches the working state at all seven corners
       and crossings. The lowest share is 62.8 % at ss_cold (doc/results/startup_*.txt, schematic
       blocks with the extracted ring tails).
   * - G2
     - A table that stops outside its points stops the model in the no-fit and beyond-range cases
       and in the first comparisons of a cold start, which move v_p by up to 0.93 V.
     - high
     - Bands 0 and 31 are run at three v_i. A state outside the table holds the nearest measured
       value and is counted, and only a margin, crossover, relock or lock-point figure stops on it.
       K_I and K_P for the margin rows come from a +-50 mV pair at the lock point at N = 16 and 32.
     - test_band_31_short_of_the_reference_drives_v_i_to_the_rail_and_sets_cal_fail in
       tests/test_coldstart.py, the rail and pair cases of tests/test_ring_table.py, and the cocotb
       no-fit and beyond-range cases.
     - yes (python/errclk/ring_table.py and the ring table of python/errclk/model.py)
   * - G3
     - A table of every band with three v_i and two v_p for each chosen band is 107 to 122 runs a
       corner, about 57 CPU minutes more in CI.
     - high
     - The table holds only what the model reads: the bands that search visits at vmid, the found
       band and its upper neighbour at three v_i, the chosen band at two v_p, and bands 0 and 31
       at three v_i. Every ring run powers up from zero and measures a few cycles.
     - test_build_runs_only_what_the_model_reads in tests/test_ring_table.py, the ``model``
       bench's ring_runs, ring_decks and ring_cpu_s, and CI's CPU time.
     - yes. The table takes 53 to 70 points in 6 or 7 stepped decks, 362 to 439 CPU s a corner
       (design note "Ring table CPU time and stepped ring decks", doc/results/model_*.txt).
   * - G4
     - The on time at the pumps is the reset pulse plus level_up's stretch, 308 to 694 ps over the
       corners, so F7's window cannot be met by shortening the reset delay.
     - medium
     - level_up's fall and rise delays match within 100 ps at every corner and crossing, and the
       on time lies between the time both pumps need to reach full current at ff_cold and 400 ps
       at ss_hot.
     - A row of the project's configuration from the level_up bench at every corner, with the
       crossings recorded.
     - no. The level_up bench already prints rise_ps and fall_ps, whose difference
       is 252 ps at tt, 415 ps at ss_hot and 160 ps at ff_cold (doc/results/level_up_*.txt).
   * - G5
     - The force gate can set v_i only to vmid, so a ten-cycle run started there drifts about
       4.8 ns and does not start in lock.
     - medium
     - The deck presets v_i and c_pi and lets go of them before its sequence starts. The force gate
       stays for the decks that need vmid.
     - ``loop`` bench (settling_vi_start_v, ten_cycle_vi_start_v and ten_cycle_fb_edges), which
       stops when v_i starts more than 5 mV from its preset.
     - yes (python/errclk/settling.py and python/errclk/wake.py). Both loop runs start within
       1 mV of their preset at tt, ss_hot and ff_cold, and the ten-cycle run counts 10 fb edges
       against 10 reference edges (doc/results/loop_runs_*.txt).
