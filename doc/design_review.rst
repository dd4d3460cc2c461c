Design review
=============

The plan was reviewed by reading, before any circuit was built, and again later by a second reading
of the plan against the specification. Each finding below was a concrete failing case. The table
gives the case, its severity, the fix now in the design and the sign-off row or bench run that
covers it. Rows named in the last column are in ``signoff/pelbuck.toml`` or in the locked table.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Error amplifier input pair out of headroom at slow_cold with VREF = 0.9 V, because both
       inputs sat at 0.9 V.
     - Serious
     - FB = VOUT/4 and SS = VREF/2, so the inputs stay within 0 to 0.45 V; lvt input pair;
       offset budget of 4 mV (3 sigma) because the divider multiplies it by 4.
     - ``erramp_common_mode`` (slow_cold), ``regulation``, ``regulation_mismatch``
   * - Modulator gain moving with absolute R and C (0.79 to 1.32 of typical), which took the
       phase margin at slow_hot down to 22 to 35 deg.
     - Serious
     - Ramp amplitude 0.25 x VIN held by a servo against a VIN/4 divider; crossover lowered to
       0.7 MHz; GBW of at least 40 MHz at the slow corners.
     - ``ramp_gain`` at every corner, ``loop_stability``, ``erramp_stability``
   * - Width advantage at 1.2 V, 50 mA only 1.5 to 1.9 points at slow_hot with the first Ron
       targets.
     - Serious
     - Ron targets of 0.40 ohm (PMOS) and 0.28 ohm (NMOS); light-load budget kept at slow_hot.
     - ``width_advantage``, ``width_advantage_slow_hot`` (reported at 3.5 points)
   * - CPU budget counted benches, not runs, so a sign-off took at least 47 minutes on 8 cores.
     - Serious
     - Per-run budget; heavy shortened and started from an operating point; dead-time bench
       kept to 132 ns.
     - CPU time per run in the README
   * - PWM latch losing its set pulse at slow_cold, because the comparator still held reset
       when the set pulse ended.
     - Serious
     - Comparator reset blanked during the clock pulse; set on the pulse's trailing edge; pulse
       longer than ramp discharge plus comparator recovery.
     - ``pwm_one_pulse`` (slow_cold, 40 cycles)
   * - VIN present while VDD is absent: level-shifter latches power up at random and a switch
       can turn on.
     - Serious
     - Supervisor in the VIN domain forces every shifter to its off side and holds the
       sequencer in reset until VDD and VIN are both up.
     - ``supply_sequencing`` (VIN first and VDD first, mismatch samples)
   * - Restart into a charged output: the synchronous NMOS rings the output down before SS
       catches up; an offset can start DRIVE at 100% duty.
     - Serious
     - Low side held off until the first high-side pulse after drv_en; VC held below the ramp
       base until ss_release.
     - ``startup_prebias_time`` (10.38 us at slow_hot, not met, in ``signoff/pending``),
       ``startup_prebias_overshoot``, ``startup_time``
   * - Soft-start too slow at the slow corners (9 to 10 us with tau = 1.2 us).
     - Minor
     - tau = 1.0 us at typical, 1.2 us bias wait, 7 us SOFTSTART count.
     - ``startup_time`` at every corner
   * - Dead-time detectors unable to trip at 0.5 V from either rail with thick-oxide devices.
     - Minor
     - Detectors trip at a threshold from each rail; the released chain's delay covers the rest
       of the swing; the bench measures the gap at abs(VGS) = 0.5 V.
     - ``dead_time``, ``dead_time_mismatch``
   * - Bias start-up bench too short for a 100 us supply ramp.
     - Minor
     - 40 us ramp in the requirement and in the bench.
     - ``bias_startup``
   * - Load-step ring ratio passing a loop with 22 deg of margin.
     - Minor
     - Phase margin measured by injection in the switching loop.
     - ``loop_stability``
   * - Line-step bench filtering the input edge: 50 mohm with 4.7 uF gave a 235 ns time constant,
       so the VIN pin rose only 56 mV in the 100 ns of the source edge.
     - Serious
     - The line-step bench leaves the 4.7 uF out; the row checks the pin's own edge.
     - ``line_step``, ``line_step_edge`` (VIN pin 3.3 to 3.6 V within 100 ns)
   * - Start-up with 25% width selected: one segment cannot carry the soft-start inrush at
       slow_hot, so the integrator winds up and the output overshoots.
     - Serious
     - The sequencer enables all four segments from DRIVE until halfway through SOFTSTART, when
       the inrush has fallen below a tenth of its start, and then applies the selected width, so
       that the change settles before PGOOD.
     - ``startup_quarter_time``, ``startup_quarter_overshoot`` (50 mA, the load that 25% width
       is meant for)
   * - drv_en left in the 1.8 V domain while the break-before-make logic runs from VIN, and
       segments enabled during BIAS, before the comparator is biased, so that a clock pulse can
       set the latch with nothing to reset it.
     - Serious
     - drv_en reaches the dead-time block through its own level shifter with force_off; the
       sequencer holds every seg_en low in OFF and BIAS, so no segment is on while drv_en is low.
     - ``segments_follow_drive`` (reset and enable-order test, 25% width), ``supply_sequencing``

Review of the first build
-------------------------

The first build, with every block on transistors, was reviewed by reading its netlists and
benches, by re-running its heavy and line-step benches with their waveforms kept, and by a whole
sign-off on a slower machine. The revised plan was then read again against the build.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Steady-state benches not settled at their corner: the line step at slow_cold started
       21 mV above its settled level and read its own tail as 21.4 mV of deviation.
     - Serious
     - Each bench starts from levels settled for its corner, width, load and VIN
       (``make settled-levels``), prints its drift, and the line step fails when its level moves
       by more than 2 mV.
     - ``line_step`` at every corner; ``drift_mv`` of heavy, light, linestep and loop
   * - Efficiency refused by its own stored-energy rule (0.1% of the delivered energy) at
       slow_cold and at light load.
     - Serious
     - Efficiency = E_load / (E_VIN + E_VDD - dE) over a fixed 20-period window, with dE printed;
       a row fails above 1% of E_load or 3 mV of drift.
     - ``efficiency_full``, ``efficiency_light``, ``width_advantage``; known-answer cases with a
       known dE
   * - A line step lifting the ramp base by 15 mV, through the 5.7 kohm base resistor.
     - Minor
     - The base is held by a follower that sinks the ramp and target currents; faster V-to-I
       path.
     - ``ramp_base_shift``, ``ramp_input_lag``, ``line_step``
   * - Start-up into a pre-biased output winding the integrator (10.38 us at slow_hot).
     - Serious
     - SS follows FB until release, and VC and C1 start near the level the output's duty cycle
       needs.
     - ``startup_time``, ``startup_prebias_time`` (1.1 V), ``startup_prebias_high_time`` (1.7 V)
   * - Loop margin known only to about 10 deg, from a window inside the settling tail.
     - Serious
     - The tail is fitted and removed; the tones' phase scatter is printed and subtracted; the
       tones (10 mV) are demodulated from the difference of runs without and with them.
     - ``loop_stability``, ``loop_margin_less_scatter``
   * - The ramp's V-to-I amplifier and peak servo, both feedback loops, not shown stable.
     - Minor
     - A phase margin for each loop of the ramp, and the servo's overshoot after a kick.
     - ``ramp_converter_stability``, ``ramp_base_stability``, ``ramp_servo_stability``
   * - Whole sign-off near CI's limit on a slower machine, and start-up runs past the 30-minute
       single-run limit there.
     - Serious
     - Settled starts and shorter full-loop runs; merged fingers in the extracted stage;
       ``minutes`` on every long bench.
     - The README's CPU table and the CI log
   * - Gate resistance of wide fingers lost in a capacitance-only extraction.
     - Serious
     - NMOS fingers of 50 um; each gate's poly resistance computed from the drawing and added at
       the level above; the dead-time detectors sense beyond it.
     - ``dead_time``, ``dead_time_mismatch``, the gate-edge figure of the deadtime bench
   * - Metal resistance charged alike at both widths by lumped resistors at the stage's ports.
     - Serious
     - Each segment has its own VIN, SW and PGND ports, joined at the level above through its
       computed strap resistance.
     - ``width_advantage`` at every corner on the extracted stage
   * - A verdict that changed from one run to the next: two extractions of one drawing differ in
       the order, terminal order and seventh digit of their capacitors, and the simulator's step
       noise turned that into a millivolt of drift, so the light run at fast_hot failed its
       stored-energy rule in one sign-off and passed in the next.
     - Serious
     - The merged extraction is written in one canonical form. The heavy runs at 3.3 V, the light
       runs and their settling runs use a relative tolerance of 1e-4, and the settled levels
       were made again at that tolerance.
     - The extraction writer's known-answer test (``tests/run_scripts.py``), ``make spread``,
       ``light_drift``, ``efficiency_full``, ``efficiency_light``
   * - Two conditions of use missing from the README: the 400 kohm load on VREF, and a load that
       sinks current.
     - Minor
     - Both are stated in the README.
     - Documents only
