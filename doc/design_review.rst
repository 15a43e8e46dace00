Design review
=============

The plan was reviewed against the specification before design work began, by working concrete
cases through it by hand. A second reading of the plan added four cases later. Each row gives the
failing case, its severity, the fix taken (or the reason for none) and the run that covers it.
Rows are in the configurations signoff/jamrel.toml (the specification's) and
signoff/jamrel_review.toml (our own).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ff_hot the bias start-up injector and the power-down clamps form a path from vdd to
       vss for all of power-down, several uA against the 200 nA limit.
     - serious
     - The injector has its own series switch driven by the inverse of pd, and its kick
       signal is a NOR with pd.
     - powerdown bench at ff_hot (powerdown_current); startup bench at every corner
       (bias_startup); planted fault bias_startup_switch.
   * - R2
     - pd powers the logic and releases its reset at the same instant, and the clock gate can
       give a runt first pulse, so flops start in arbitrary states.
     - serious
     - The clock generator synchronises the fall of pd with two flops, passes clk through a
       latch-based gate, and releases rst_logic at the second falling edge of clk_logic, about
       0.48 us after the enable edge.
     - chain bench, enable 25 ns into a high clk phase; clkgen bench (first_phase_full,
       first_logic_clock_full, phases_in_order).
   * - R3
     - The dump resets the integrator through vdump, a node of tens of kOhm, so a bit's
       charge carries into the next.
     - serious
     - The integrating capacitor (2.9 pF since the first change, 5 pF in the plan) floats
       between vint and vdump and the dump switch shorts it locally. vdump is a source follower, because the integrated charge returns through it.
     - chain bench, the 1 to 0 and 0 to 1 decisions; detector bench (residue_mv).
   * - R4
     - A decision integrated during start-up is counted when a bitclk rise falls on the
       enable edge.
     - serious
     - The logic holds dump for 43 cycles and arms its edge detector two cycles later (9 us
       at 5 MHz), and raises valid with the first decision integrated after that.
     - chain bench (valid before the first decision counts as an error).
   * - R5
     - The next block's gate-bias resistor loads each N-path node and cuts the gain and
       rejection by 2.6 dB.
     - serious
     - Rout is budgeted with every resistor on the node, and the detector loads stage 2 like
       a stage input.
     - stage bench (stage1_gain, stage2_gain, rout1_kohm, rout2_kohm); rejection bench.
   * - R6
     - The signal at the squarer was 5 dB short with a narrow threshold window, so a 1 after
       a 0 decodes as 0 at tt.
     - serious
     - 5 kOhm of degeneration, a squarer driven near 0.55 of its tail, and the threshold set
       so that both worst transitions keep 50 mV on the integrator.
     - chain bench at every corner (decode), with the integrator margin printed for each bit.
   * - R7
     - The noise estimate left out the loads, Rcm and Rb.
     - minor
     - 5 kOhm of degeneration at the same current, and lvt input devices for their low
       flicker noise.
     - noise bench (input_noise, a stretch row).
   * - R8
     - The non-overlap gap doubles at ss_cold, and the clock's duty cycle unbalances the
       paths.
     - minor
     - The gap is an RC delay of res_high_po, 2.6 ns at tt and 4.0 ns at ss_cold.
     - clkgen bench (non_overlap, non_overlap_tt); the model's record at 45%, 50% and 55%
       clock duty (make records).
   * - R9
     - Detuning was missing from the rejection budget, which then misses the stretch 40 dB
       at ff_hot.
     - minor
     - Under 50 fF on each output node besides the mixer, and Cn of 0.8 pF a path (two
       cross-coupled 1.6 pF capacitors a stage since the third revision).
     - rejection bench at ff_hot; nodecap bench on the extracted filter
       (output_node_capacitance, unmet and open).
   * - R10
     - Budget lines for the clock generator, the logic and the chain bench's run time were
       low.
     - minor
     - Lines raised, the logic runs at 5 MHz with 15 flops, and no planted fault reruns the
       chain bench.
     - power bench (active_power), powerdown bench, CI's own time.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The squarer's output depends on the carrier's phase, and the tail of a 1 lasts into a
       following 0, so a 0 after a 1 decodes or fails with the phase, and one phase is tried.
     - serious
     - dump is held until about 2.5 us after each bit edge, so the tail is not integrated,
       and the threshold is set for the 7.5 us window.
     - chain bench at 37 degrees (decode); detector_margin bench at the detector's worst
       phase over 30 seeds at every corner; the chain at 82 degrees, 45 degrees further, over
       five mismatch seeds at every corner (decode_mismatch, make decode-mismatch, recorded).
   * - S2
     - Only one filter stage is drawn and extracted, so a fault in the wiring between the two
       stages or along the phase lines would pass every row.
     - serious
     - The drawn block is jamrel_filter, both stages with their inter-stage and phase wiring,
       and its extracted netlist serves the rejection, model and chain benches.
     - DRC, LVS and extraction of jamrel_filter, and the rejection and filter benches on its
       extracted netlist; the chain, power, noise, cmfb and model benches run it too.
   * - S3
     - The DC gain within a stage amplifies the input pair's offset, so at ss_cold one output
       sits high enough to turn its mixer switch off.
     - serious
     - vcm is 0.6 V instead of 0.75 V and the switches are lvt, so Ron stays under 3 kOhm at
       200 mV above vcm at ss_cold.
     - stage bench (switch_ron, switch_ron_offset); the filter bench over five mismatch
       seeds at ss_cold (rejection_mismatch). The output common mode itself strayed by up to
       600 mV at 3 sigma in the first cut, which the review did not foresee; the servo of
       the first change brings it within 150 mV (common_mode_mismatch).
   * - S4
     - A supply ramp with pd already low leaves the clock generator and the logic without a
       reset, so valid can rise at once with a random dout.
     - serious
     - A power-on reset in the clock generator, ORed with pd for every flop and latch, that
       draws no current once charged.
     - clkgen bench (power_on_reset_held, power_on_phase_order).

Review of the first change
--------------------------

The first change runs the logic in co-simulation in the chain, adds a power bench with the
logic in transistors, draws both filter stages as one block (jamrel_filter), and adds rules for
the output common mode and the detector under mismatch. Its review found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The output common mode strays up to 600 mV at 3 sigma at ss_cold, and the fast loop
       cannot take out 150 mV with 45 degrees of margin, because its only load is the small
       output node.
     - serious
     - A slow servo (jamrel_servo) compares each stage's sense node with vcm and moves the
       node that Rb returns to, at most 30 mV either side of the replica through a 60 kOhm
       return. The fast loop keeps its share.
     - cmfb bench over 30 seeds at every corner (common_mode_mismatch); servo bench
       (servo_phase_margin, servo_settling_stage1, servo_settling_stage2); cmfb bench
       (cmfb_phase_margin).
   * - C2
     - With one vcm pin on the drawn filter, the cmfb bench would drive both stages' loops
       and its phase margin would mean nothing.
     - serious
     - jamrel_filter has vcm1 and vcm2, tied in the top netlist, and both sense nets are
       labelled in its top cell.
     - cmfb bench on the extracted filter, which drives vcm2 alone.
   * - C3
     - A two-cycle dump leaves the filters' tail in the next bit, and the squarer's offset
       eats what margin is left.
     - serious
     - dump stays high for 10 cycles (2 us) after each bit edge, and margin comes from the
       integrator's swing (2.9 pF in place of 5 pF) rather than from quad area.
     - detector_margin bench over 30 seeds at every corner (one_after_zero_low_gain,
       zero_after_one_high_gain); chain bench margins.
   * - C4
     - The plan's runs add up to about 390 CPU minutes, more than CI can carry in 45 minutes
       on 8 cores.
     - minor
     - The chain runs ctrl in Icarus, CI keeps what the specification's check needs and a
       few seeds, and longer sweeps are make targets with recorded results. The benches
       run the extracted filter with its fingers merged, with KLU.
     - CI's own time (42 minutes on a clean clone) and each bench's time, in the README.
   * - C5
     - A bridge with a band between its two thresholds reports an unknown on every edge,
       which Icarus counts as an edge, so the hold would end early.
     - minor
     - Each bridge has one threshold at half the supply.
     - chain bench (dump_release, the time from the enable edge to the first fall of dump).
   * - C6
     - The rejection figure cannot see a tone at exactly 5.000 MHz from clock feedthrough,
       which beats with the carrier.
     - minor
     - The filter bench also prints the 5.000 MHz output with no input, referred to the
       input.
     - filter bench on the extracted filter (clock_tone). The first drawing missed it
       (0.159 mV); the second, with the two sides mirrored, gives 0.0027 mV.
   * - C7
     - The noise budget's terms add to 29.9 nV/rtHz, not 27, and the first cut measured 36.
     - minor
     - None in this change. The stretch row needs more input gm than the power budget
       leaves.
     - noise bench (input_noise, a stretch row).

Review of the built design
--------------------------

With every row met on the first drawing of the filter, the built design was read again: its
netlists, benches and layout, its documents against its logs, and runs outside CI on cases
that the benches do not hold. The findings D1 to D10 changed the filter stages, their bias and
the benches. A reading of those changes by hand then added E1 to E5.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The cmfb bench read the loop gain as H/(1 - H) from vcm2 to the sense node. Two loops
       share that node, so H at DC was 1.12 at ss_cold, and the printed margins belonged to
       no loop. Stage 1's loops were not measured.
     - serious
     - Each loop of each stage is broken at one point where a low impedance drives a high
       one (the error amplifier's output for the fast loop, the servo's mirror for the
       servo) and measured by double injection with the other loop closed, in both servo
       gears. The old bench's figures and the new ones on the same design are in the
       failure notes.
     - cmfb bench at every corner (cmfb_phase_margin, servo_phase_margin), over 30 seeds
       (cmfb_margin_mismatch) and at the crossed corners (make crossed); cm_step bench in
       the worst seeds (cm_step_overshoot, cm_step_ringing).
   * - D2
     - Each phase had its own capacitor, so the filter passed 10 MHz 6 dB below the carrier
       and each stage amplified its DC offset by about 19.
     - serious
     - The cross-coupled mixer: two 1.6 pF capacitors a stage, C0 on ph0 and ph2 and C1 on
       ph1 and ph3, each plate seeing both outputs in turn.
     - filter bench on the extracted filter (rejection_10mhz); stage_offset over 30 seeds at
       every corner, checked against a short transient (stage_offset_running).
   * - D3
     - vcm spread from 0.533 to 0.69 V over the corners, which starved the error amplifier's
       tails at the low end and the switches at the high end.
     - serious
     - vcm from a PTAT current into a resistor above a PNP's VBE, near 0.55 V; the error
       amplifier is a PMOS pair on its own split tails.
     - stage bench (vcm_spread) at the locked and crossed corners; error_tail bench over 30
       seeds (error_tail_margin).
   * - D4
     - The servo returned into replica_gate, which also set the loads and the error
       amplifier's tails, so half its gain cancelled.
     - serious
     - The servo trims the input devices' own gate bias, which only it drives; the loads and
       the error amplifier have their own replica.
     - cmfb bench (servo loops); servo bench (servo_settling_stage1, servo_settling_stage2).
   * - D5
     - A strong input leaves the filters' tail in the next symbol, so a 0 after a 1 fails
       above about 15 mV.
     - serious
     - flush empties both stages' capacitors at the start of every dump (E1). Decoding from
       2 to 200 mV is not shown yet.
     - Not covered yet. The input-range benches are still to be built.
   * - D6
     - A tone 2 MHz above, 30 dB over the signal, left 26 mV for a 0 after a 1 at ff_hot.
     - serious
     - None yet.
     - Not covered yet. The interference benches are still to be built.
   * - D7
     - The power bench averaged the hold, not decoding.
     - serious
     - It averages one whole symbol from the first fall of dump, with 1011 at the input and
       ctrl's cells in transistors.
     - power bench (active_power).
   * - D8
     - The powerdown and startup benches drove pins from ideal sources.
     - minor
     - Every pin through a source impedance.
     - powerdown and startup benches.
   * - D9
     - The documents gave figures from older runs, and the model's committed parameters
       were not checked.
     - minor
     - Each figure names its run. CI compares the committed parameters at tt with those
       that its model bench writes.
     - README and datasheet against CI's log; .ci/run (model/compare_params.py).
   * - D10
     - The 2 mV sensitivity keeps about 2.5 dB of room at ss_cold, set by the threshold.
     - minor
     - None. The input-range work must not take this room.
     - Not covered yet. The model's record of sensitivity covers tt only.
   * - E1
     - A threshold or dump that follows the last level cannot give the input range, because
       the squarer saturates from about 6 mV.
     - serious
     - A plate-to-plate switch across each capacitor, closed by ctrl's flush for the first
       cycle of every dump.
     - logic bench and reset test (flush against the RTL's counts); chain bench
       (first_flush, decode). The range rows are not built yet.
   * - E2
     - A servo at a fifth of the fast loop cannot settle within the hold.
     - serious
     - The servo runs fast through the hold and ctrl's gear output slows it at a fixed
       count (36 cycles of clk_logic, about 7.8 us after the enable edge).
     - cmfb bench in both gears; servo bench (the settling rows and the gear's step).
   * - E3
     - With vcm held to 40 mV the switches still reach 6.4 kOhm at the top of the swing at
       ss, 1.62 V, 85 C.
     - serious
     - vcm near 0.55 V, the common-mode rule at 50 mV, and Ron read at the top of the
       swing.
     - stage bench (switch_ron) at the locked and crossed corners; cmfb bench
       (common_mode_mismatch, common_mode_mismatch_stage1).
   * - E4
     - With the phases static an operating point keeps the stage's full DC gain, a state the
       running mixer never reaches.
     - serious
     - The operating-point and AC benches of the common mode and offset hold ph0 and ph2 on
       together.
     - cmfb, stage_offset and error_tail benches; stage_offset_running with the phases
       running.
   * - E5
     - The range and interference chains would take CI past 45 minutes.
     - minor
     - The range and interference rows are to run on short benches. The chain over
       mismatch seeds is a make target.
     - CI's time in the README. The short benches are not built yet.
   * - F1
     - At ss_cold, in one of twelve mismatch samples, stage 2 settles after dump falls and the
       floating detector gates read the first 1 as 0.
     - serious
     - None yet; three attempts in the failure notes.
     - first_symbol bench; make decode-mismatch.
