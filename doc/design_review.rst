Design review
=============

The plan was reviewed twice by reading, before design work. The first round looked for faults in
ordinary operation, in limits and mode changes, and in the budgets. The second round worked five
further cases through the plan. Each row gives the failing case, its severity, the fix now in the
design and the bench, row or test that covers it. The current results are in doc/review.md.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A soft-driven reset switch puts the reset zero near the loop crossover: 20 to 40 deg of
       reset margin, ringing of 1.6 full scale after a 3.5 full-scale reset.
     - serious
     - Minimum PMOS switch driven hard from VDDA in series with 1.75 MOhm of high_po, half-size
       dummy, reset pulse of 600 ns.
     - pm bench (pm_reset_deg, every corner, 0 and 70 C); recovery bench, 3.5 full scale of each
       sign (recovery_single_reset row)
   * - R2
     - Window thresholds from a fixed current through poly spread 1.1 to 2.0 full scale over the
       corners.
     - serious
     - d = (R_w/R_x) VREF with matched resistors, so only Cf moves d in full-scale units.
     - window bench, window_hold and window_reset rows with their mismatch rows
   * - R3
     - Loop gain fell from about 100 to 25 at ss cold 140 mV below the baseline; 1.5 %
       nonlinearity.
     - serious
     - Cf = 40 fF, low-Vt M1 and M9 in own wells, long undegenerated node-Y sink.
     - lin bench (inl_pct) at both window edges and the centre
   * - R4
     - One supply made any supply disturbance appear at OUT about 150 times larger.
     - serious
     - VDDA and VDDD with their own returns, benches feed both through 0.5 Ohm and 2 nH.
     - function and recovery benches with the sequencer on VDDD; enc bench prints vdda_to_sh_db
   * - R5
     - A photon that trips the window lost the race to the reset; reset steps of the counting
       sign were counted; window trips during reset or blanking were lost.
     - serious
     - 400 ns reset delay, blanking from the first clock of the pulse, level requests served at
       once during blanking and repeated while they stay set.
     - sequencer bench cases; function bench with leakage opposite to POL and a photon 1 us after
       a reset
   * - R6
     - Whole-channel transients were not budgeted and could fill the CI time.
     - serious
     - Spans capped, 16 flip-flops at most, 5 mismatch samples, faults on short benches.
     - CI prints its wall time; the README gives the timed runs
   * - L1
     - The integrating amplifier has no DC point with the switch open.
     - lesser
     - Transients start with a reset; .noise and .ac use a 1 GOhm noiseless path.
     - enc and pm benches
   * - L2
     - Reset kicks into VBN through the sinks recover with the filter's time constant.
     - lesser
     - Bias filter RC about 16 us; node-Y sink on its own filtered gate bias.
     - startup and recovery benches
   * - L3
     - The recovery baseline is the level with the leakage ramp, not VREF.
     - lesser
     - The recovery bench takes its baseline from the shaper before the event, leakage on.
     - recovery bench
   * - L4
     - The discriminator needs its own small hysteresis.
     - lesser
     - Comparator hysteresis set by sizing.
     - comp bench (hysteresis_mv, offset_mv)
   * - L5
     - The charge-gain spread of 5 % cannot be met untrimmed with a MIM Cf.
     - lesser
     - None: the stretch row stays printed as unmet.
     - charge_gain_top and charge_gain_bottom rows
   * - L6
     - A 50 kHz DC path in the enc bench reads the peak 4 % low.
     - lesser
     - 1 GOhm across 40 fF, a 4 kHz pole.
     - enc bench

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A request that stays set while VBN is still settling uses up a bounded number of retries,
       and the sequencer then stops resetting with no flag and no exit.
     - serious
     - The sequencer repeats the reset for as long as a request is present; no retry counter and
       no stuck flag.
     - sequencer bench case "request stays set"
   * - 2
     - Offsets that pass the typical mismatch rows break the one-step hold at ff hot and the
       four-step reset at ss cold.
     - serious
     - Window offset plus hysteresis limited to 6 mV at 3 sigma; the window bench applies it in
       the worst direction at every corner.
     - window_hold_offset and window_reset_offset rows
   * - 3
     - Rise time and phase margin measured on an unloaded amplifier.
     - serious
     - The rise and pm benches load OUT with the shaper, its discriminator and the window.
     - rise and pm benches
   * - 4
     - A poorly damped local loop can lift the main loop gain above unity a second time.
     - serious
     - The pm and ota benches count the unity crossings of the loop gain and fail on a second
       one. The local loops have no ports to break them at, so the local bench estimates each
       loop's margin and crossover from the closed-loop poles seen at its nodes. It found the M3
       loop at 11 deg, now compensated at Q and G4.
     - loop_single_crossing, reset_loop_single_crossing, ota_single_crossing and the
       local_loop1/2 margin and speed rows; on the extracted netlist once drawn
   * - 5
     - Releasing RST_N ends blanking before the shaper has recovered.
     - serious
     - RST_N low parks the sequencer at the start of a reset pulse, so a release is always
       followed by a full pulse and blanking.
     - sequencer bench cases "one-clock rst_n pulse" and "rst_n pulse between clock edges"
