Design failures
===============

Each note gives the symptom, its cause, the fix and the run that showed it. Runs are
`signoff sim` of one bench at one corner, on the schematic, unless a note says otherwise.

Bias: vdump far above its window
--------------------------------
Symptom
   vdump sat at 1.33 V at tt, above the 1.05 V that the integrator's swing allows at ss_cold.
Cause
   The vdump follower was a plain pfet_01v8. At 1 uA its Vsg is about 1 V, far more than the
   0.5 V that the first cut assumed.
Fix
   A pfet_01v8_lvt follower with its body on its source. Its Vsg falls with temperature while
   the resistor tap rises, so vdump stays between 0.76 and 0.93 V over the corners.
Run
   ``signoff sim signoff/jamrel.toml startup --corner tt`` (vdump_v = 1.334 before, 0.847 after).

Bias: core current 14% low
--------------------------
Symptom
   1.0 uA was wanted per branch and 0.857 uA came out at tt.
Cause
   The 4:1 core runs in moderate inversion, where the Vgs difference is larger than ln(4) n Ut.
Fix
   Rs shortened from 55 um to 47 um of res_high_po.
Run
   ``signoff sim signoff/jamrel.toml startup --corner tt`` (ib_ua = 0.857 before, 1.004 after).

Control logic: first counted edge close to the arming time
----------------------------------------------------------
Symptom
   In an Icarus run of jamrel_ctrl with a 45-cycle hold, the edge detector armed 0.4 us before
   the first counted bitclk rise was seen, so a reset released 0.4 us later would have missed
   bit 0.
Cause
   The 9 us hold was counted from reset release, which itself comes about 0.6 us after the
   enable edge, and the synchroniser adds two to three clock cycles.
Fix
   The hold is 43 cycles and arming takes two more, 9 us in all at 5 MHz, which leaves about
   0.8 us of margin.
Run
   Icarus simulation of rtl/jamrel_ctrl.sv with reset released 0.65 us after the enable edge
   (a scratch testbench, not kept; the logic bench is still to come).

Bias: vcm overshoot after enable at ff_hot
------------------------------------------
Symptom
   vcm rose to 1.32 V about 0.3 us after the enable edge at ff_hot, against 0.73 V final, and
   the filter stages' outputs followed it.
Cause
   The start-up injector (0.42/1) pulled the pmos gates far down while the sense node was still
   charging its 72 fF, so every mirror ran at several times its current for a few hundred ns.
Fix
   A weaker injector (0.42/4) and a 32 fF sense capacitor. The peak is now 0.76 V and the core
   settles faster (0.38 us instead of 1.42 us at ff_hot).
Run
   ``signoff sim signoff/jamrel.toml startup --corner ff_hot`` (vcm_peak_v = 1.319 before,
   0.759 after), with the real stages, detector and comparator as loads.

Filter stage: outputs latched near vss
--------------------------------------
Symptom
   Both outputs sat at 56 mV at tt.
Cause
   A 3/2 load mirrored from a 0.5/2 diode gave 2.28 uA instead of 3.75 uA. The kit's
   narrow-width effect breaks ratios between devices of unequal width.
Fix
   Every mirrored device is built of identical fingers (nmos 0.6/0.35, fixed loads 0.5/4,
   common-mode loads 0.5/0.5).
Run
   Operating point of one stage at tt, run by hand with ngspice (scratch deck, not kept).

Filter stage: output node capacitance
-------------------------------------
Symptom
   78 fF on each output node besides the mixer, 17 fF of it the Miller capacitance of the
   next stage's gate.
Cause
   No cascode on the input devices, a large switch, and Rb in one piece.
Fix
   Cascoded inputs, Rb and Rcm in four segments and a 2.5/0.15 switch. The node still carries
   63 fF against the 50 fF rule, so the row stays open.
Run
   ``signoff sim signoff/jamrel_review.toml stage --corner tt`` (cout1_ff = 63.3).

Filter stage: common-mode loop with 7 degrees of phase margin
-------------------------------------------------------------
Symptom
   The cmfb bench gave 7 degrees at tt.
Cause
   The mirror and sense poles sat below the loop's 15 MHz unity gain.
Fix
   540 kOhm of degeneration in the error amplifier (loop gm near 6 uS) and short mirror
   fingers. 75 degrees at tt, 57 at ss_cold.
Run
   ``signoff sim signoff/jamrel.toml cmfb --corner tt``.

Filter stage: common-mode loop dead at ss_cold
----------------------------------------------
Symptom
   The output common mode sat 301 mV below vcm at ss_cold.
Cause
   An nmos error amplifier with vcm at 0.533 V starved its tails.
Fix
   An lvt 16/1 pair in deep weak inversion.
Run
   ``signoff sim signoff/jamrel.toml cmfb --corner ss_cold``.

Filter stage: noise 44.5 nV/rtHz
--------------------------------
Symptom
   The noise estimate was 44.5 nV/rtHz at tt, with 16.7 nV/rtHz of flicker noise at 5 MHz
   from the regular nmos input devices.
Cause
   The kit's flicker noise for nfet_01v8 is high even at 5 MHz.
Fix
   lvt input devices, replica and sinks (36.0 nV/rtHz). The stretch row of 30 nV/rtHz is still
   missed. The input device's thermal noise alone is 15.9 nV/rtHz per side.
Run
   ``signoff sim signoff/jamrel.toml noise --corner tt``.

Filter stage: outputs at the rail after enable
----------------------------------------------
Symptom
   For about 2 us after the enable edge the outputs went to the rail and kicked stage 2, which
   then took 8 to 10 us to settle.
Cause
   The loads came up before the input gates, which charge through Rb and Cc.
Fix
   The load sink's gate follows the replica through a matching RC, so both come up together
   (settled in about 7 us).
Run
   Enable transients of two stages at tt, run by hand with ngspice (scratch decks, not kept).

Filter stage: mixer switch Ron at ss_cold
-----------------------------------------
Symptom
   2.82 kOhm with the output 200 mV above vcm at ss_cold, against 3 kOhm.
Cause
   A 2 um lvt switch.
Fix
   2.5 um (2.15 kOhm).
Run
   ``signoff sim signoff/jamrel_review.toml stage --corner ss_cold``.

Clock generator: flops out of reset set
---------------------------------------
Symptom
   rst_logic was released 1.4 ns after pd fell and ph1 came first.
Cause
   The master latch cleared through a NOR, so it held a 1 while the clock was high.
Fix
   The master clears through a NAND driven by the inverted reset.
Run
   ``signoff sim signoff/jamrel_review.toml clkgen --corner tt`` (rst_release_us = 0.00136,
   enable_phase_order = 0 before the fix).

Clock generator: gap too small
------------------------------
Symptom
   1.33 ns of non-overlap at tt.
Cause
   60 um of res_high_po in the delay.
Fix
   250 um, giving 2.57, 3.97 and 1.81 ns at tt, ss_cold and ff_hot.
Run
   ``signoff sim signoff/jamrel_review.toml clkgen`` at each corner.

Clock generator: over its current line
--------------------------------------
Symptom
   6.66 uA at tt against a 4.8 uA line.
Cause
   A non-overlap window gate switching at 20 MHz, and synchroniser and reset-counter flops
   clocked all the time.
Fix
   Each phase is gated by the undelayed clock and the divider runs on an RC-delayed copy, and
   the synchroniser and counter clocks stop once their work is done (5.54 uA, of which the
   phase and logic-clock loads take 4.05 uA).
Run
   ``signoff sim signoff/jamrel_review.toml clkgen --corner tt`` (run_current_ua).

Clock generator: simulation abort at ss_cold
--------------------------------------------
Symptom
   BSIM4 stopped with "Pclm is not positive" at ss, 0 C.
Cause
   pfet_01v8 and pfet_01v8_hvt at W = 0.42 um with L of 8 um or more.
Fix
   W = 0.55 um for the power-on reset's long devices.
Run
   Direct ngspice runs of the clock generator at ss_cold (scratch decks, not kept).

Comparator: 6 mV of hysteresis
------------------------------
Symptom
   The flip point was +4.5 mV on the up-ramp and -1.5 mV on the down-ramp without mismatch.
Cause
   The NAND latch loaded the StrongARM outputs with a capacitance that depends on its state.
Fix
   Equal inverter buffers between the StrongARM and the latch.
Run
   ``signoff sim signoff/jamrel.toml comparator --corner tt --samples 0``.

Detector: 0 bits ended near zero
--------------------------------
Symptom
   A 0 ended near 0 mV instead of about -100 mV.
Cause
   The ithr port was not connected inside the detector.
Fix
   The mirror's diode node is the ithr port.
Run
   ``signoff sim signoff/jamrel_review.toml detector --corner tt``.

Detector: squarer in triode at ss_cold
--------------------------------------
Symptom
   The upper quad left saturation at ss_cold.
Cause
   pfet_01v8 needs 1.0 to 1.2 V of Vsg at 0.2 uA in strong inversion, so a 3/12 mirror put its
   diode node at 0.42 V.
Fix
   A mirror in weak inversion.
Run
   ``signoff sim signoff/jamrel_review.toml detector --corner ss_cold``.

Detector: 131 mV residue at ss_cold
-----------------------------------
Symptom
   The integrator kept 131 mV after a dump at ss_cold.
Cause
   Near 0.82 V both a pfet (1 V threshold) and a body-biased nfet are off.
Fix
   An lvt nfet dump switch.
Run
   ``signoff sim signoff/jamrel_review.toml detector --corner ss_cold`` (residue_mv).

Detector: offset of the squarer is first order
----------------------------------------------
Symptom
   With no signal the integrator drifted 31 mV sigma over a 0 bit (30 seeds at tt).
Cause
   A Gilbert cell's output carries half its tail current times the upper quad's mismatch.
   The plan took it as second order.
Fix
   3/1 quad devices (17 mV sigma). The worst seed's transitions still keep 46 to 50 mV.
   The extra gate area doubles the load on stage 2 (41 fF per side against 20 fF), so the
   case stays open.
Run
   ``signoff sim signoff/jamrel_review.toml detector --corner tt --samples 30``.

Bias: threshold current four times too high
-------------------------------------------
Symptom
   The detector needs ithr at 0.056 of ibd, and the bias delivered 0.25.
Cause
   The bias was written before the detector's tail current was known.
Fix
   18 units in series (56 nA at tt).
Run
   Operating point of the bias with diode loads, run by hand with ngspice (scratch deck,
   not kept), then ``signoff sim signoff/jamrel_review.toml detector`` at each corner.

Chain: the logic's state jumped at a clock edge
-----------------------------------------------
Symptom
   In the chain at tt, valid rose before the first decision, dump stayed high over most bits,
   and three bits were wrong. A run of the clock generator, power gate and logic alone showed
   every flop of the logic clearing in one 1.3 ns time step at a falling edge of clk_logic,
   with rst_logic low and vdd_logic at 1.76 V.
Cause
   Trapezoidal integration at reltol 1e-3 with steps of up to 10 ns. The same run at reltol
   1e-4, or with Gear integration at 1e-3, keeps every flop's state.
Fix
   The chain and powerdown benches use Gear integration at reltol 1e-3.
Run
   ``signoff sim signoff/jamrel.toml chain --corner tt`` (bit_errors = 3, valid_early = 1),
   and the same logic blocks alone for 14 us, run by hand with ngspice three ways (scratch
   decks, not kept).

Bias: start-up over 3 us at ss_cold
-----------------------------------
Symptom
   With the real blocks as loads the bias took 3.19 us to settle at ss_cold, against the
   3 us row.
Cause
   The 18-unit series stack that made ithr put about 1.2 pF more gate capacitance on the
   mirror line.
Fix
   ithr comes from one 1/16 pmos, with the same ratio over corners (0.055 to 0.057) and a
   sixteenth of the gate area. Start-up is 0.93 us at ss_cold.
Run
   ``signoff sim signoff/jamrel.toml startup --corner ss_cold`` (settle_us = 3.188 before,
   0.930 after).

Chain: the logic's state still jumped with Gear integration
-----------------------------------------------------------
Symptom
   With Gear integration at reltol 1e-3 the chain at tt still failed three bits: dout and
   valid rose together 4.48 us into the run, during the hold, and dump stayed high over bit 0.
   The analog path was right (a 0 ended 77 mV below vdump and a 1 206 mV above). The same
   deck stopped at 6 us kept every flop's state, so the jump depended on the time steps taken.
Cause
   The kit's standard-cell netlists give no drain or source junctions, so some internal nodes
   of the flops carry almost no capacitance and the solution can jump between states over one
   long step.
Fix
   The generator of the logic's netlist adds junction areas and perimeters to every transistor
   of the kit cells it copies, by the PDK's rule of thumb (0.29 um of diffusion per side).
Run
   ``signoff sim signoff/jamrel.toml chain --corner tt`` (bit_errors = 3, valid_early = 1),
   and the same deck cut to 6 us at four integration settings, run by hand with ngspice
   (scratch decks, not kept).

Filter stage: output common mode far from vcm under mismatch
------------------------------------------------------------
Symptom
   Over 30 fixed-seed mismatch samples at tt the stage-2 output common mode sat between
   -516 and +278 mV from vcm (206 mV sigma), and in two samples the common-mode loop had no
   gain left at all.
Cause
   The replica and the load sink are two 0.6/0.35 lvt fingers each. Their threshold mismatch
   moves the input devices' current and the fixed loads' current together on both sides,
   by about 0.45 and 0.4 uA sigma, and the loop takes up only a quarter of the load current
   with 8 to 22 dB of DC loop gain.
Fix
   Not found yet. Giving the loop half of the load current (10 fingers in place of 5, with the
   fixed loads cut to 10) left the DC loop gain where it was, because the short common-mode
   loads set the output resistance, and cut the phase margin at ss_cold to 39 degrees, so it
   was taken back. Larger replica and sink devices at the same current density would cost
   about 6 uA per stage, which the active power limit does not leave. The row
   common_mode_mismatch stays open.
Run
   ``signoff sim signoff/jamrel_review.toml cmfb --corner tt --samples 30`` (mean and 3 sigma
   from -637 to +599 mV); the half-share attempt with ``signoff sim signoff/jamrel.toml cmfb``
   at each corner (phase margin 53, 39 and 55 degrees).

Rejection measurement: window one sample short
----------------------------------------------
Symptom
   The unit test with a known 40.00 dB ratio read 40.03 dB.
Cause
   The DFT window was chosen by comparing sample times with its ends, so rounding in the time
   column could leave it one sample short, and the 5.02 MHz tone leaked into the 7 MHz bin.
Fix
   The window is counted in samples from its start.
Run
   ``make test`` (tests/test_posts.py, test_rejection_post_known_answer).

Chain: the hold counter skipped counts
--------------------------------------
Symptom
   With junctions on the kit cells and Gear integration at reltol 1e-3, the chain at tt still
   failed three bits on a clean clone. A run of the same deck at tt with the counter's flops
   saved showed the hold counter step 4 to 7, 9 to 11, 15 to 17, 19 to 21 and 24 to 27, so
   the hold ended 1.4 us early. The logic blocks alone, with the same settings, counted
   correctly; the two runs differ in the analog blocks and so in the time steps taken.
Cause
   Each skip is a flop that took the value that its own or a neighbour's new output gave,
   that is, a race through the flops within one time step at a rising edge of clk_logic.
   The step control did not watch the cells' nodes: ngspice takes reltol times the larger of
   a node's charge and chgtol as the charge tolerance, and the default chgtol of 10 fC is
   more than the 1 to 3 fC on a standard-cell node. The cut runs below show that a finer
   charge tolerance removes the skips; this reading of the step control was not traced in
   ngspice's source.
Fix
   The chain bench sets chgtol to 1 fC. The same 9 us cut at tt then counts without a skip,
   as it also does with trapezoidal integration at reltol 1e-4 and with chgtol at 2 or 3 fC.
   The whole chain run then takes 110 to 113 minutes of one core in place of 40, and every
   corner decodes.
Run
   The chain deck at tt cut to 9 us, run by hand with ngspice with each count bit saved, at
   Gear 1e-3 (five skips), Gear 1e-3 with chgtol 1 fC (none) and trapezoidal 1e-4 (none)
   (scratch decks, not kept); CI's ``signoff run signoff/jamrel.toml`` before the fix
   (decode_tt: 3 bits); after it, ``signoff sim signoff/jamrel.toml chain`` at tt, ss_cold
   and ff_hot and ``signoff sim signoff/jamrel_review.toml chain --corner tt --at phase=82``
   (bit_errors = 0 in each).

Detector: worst transitions under 50 mV over mismatch
-----------------------------------------------------
Symptom
   Over 30 seeds the worst 0 after a 1 at the high level kept 43.1 mV below vdump at tt, with
   two seeds under 50 mV. A 3.5 pF integrator alone left ff_hot at 40.9 mV, four seeds short.
Cause
   The quad's offset is first order, and at ff_hot a second, systematic part adds to it. The
   ithr side of the quad sits at 1.12 V and the vint side at 0.77 V, so the ithr side carries
   about 15 nA more (30 nA net into vint). During a 0 the vint side's source falls to 0.55 V
   and the device nears triode.
Fix
   A 2.9 pF integrator, which scales margin and offset together, Rlevel2 cut from 250 to
   180 kOhm to lower the quad's gates, and ithr raised by 7% (0.060 of a bias unit). The
   quad keeps its 3/1 devices and its load on stage 2. A 1.5/2 quad of the same area cut the
   drain offset to 21 nA but lost 8% of the signal and was taken back.
Run
   ``signoff sim signoff/jamrel_review.toml detector_margin --corner C --samples 30``: worst
   zero_margin_high 43.1 mV at tt before, 40.9 mV at ff_hot with 3.5 pF, and after the fix
   81.4, 81.1 and 67.2 mV at tt, ss_cold and ff_hot; worst one_after_zero_low 83.9, 62.8 and
   97.1 mV.

Detector margin bench: a threshold step read as a product
---------------------------------------------------------
Symptom
   The new margin bench read 481 mV for a 1 after a 0 at the low level, against 97 mV from
   the full detector bench.
Cause
   On a B-source line, ngspice read ``{high - low} * ...`` as high minus (low times the rest),
   so the envelope sat at the high level before its step.
Fix
   The difference is its own parameter (``.param rise={high-low}``).
Run
   ``signoff sim signoff/jamrel_review.toml detector_margin --corner tt --samples 0``
   (481 mV before, 97.30 mV after, against 97.38 mV from the detector bench on the same
   netlist).

Servo: the fast loop lost its margin
------------------------------------
Symptom
   The first servo (360 kOhm return, nothing on its output) cut the fast loop's margin from
   110 to 49 degrees at tt, and to 37.3 to 58.6 degrees over 30 seeds.
Cause
   The servo stayed near unity gain up to the fast loop's crossover at 4 to 7 MHz.
Fix
   1 pF on the servo's output. With it the fast loop kept 63.6 to 89.2 degrees over the same
   seeds on the schematic.
Run
   ``signoff sim signoff/jamrel_review.toml cmfb --corner tt --samples 30``.

Servo: slow recovery after the enable edge
------------------------------------------
Symptom
   With a 180 kOhm return, a 0.25 uA tail and 1 pF, stage 2 settled 12.5 us after the enable
   edge at ss_cold, past the 9 us hold.
Cause
   The replica's 1 uA had to charge the new capacitor, and the return lagged, so stage 1 swung
   to a rail and kicked stage 2's gates through the coupling capacitors.
Fix
   A 90 kOhm return and a 0.5 uA tail (9.78 us), then 2 pF in the loads' delay so that the
   loads come up with the input devices (8.22 us). An RC filter on the servo's sense input,
   a capacitor to replica_gate and an RC-delayed tail were each tried and dropped.
Run
   ``signoff sim signoff/jamrel_review.toml servo --corner ss_cold`` (schematic).

Servo: 27 degrees of margin on the extracted filter at ff_hot
--------------------------------------------------------------
Symptom
   With the 90 kOhm return, the servo kept 68.3, 66.7 and 66.4 degrees on the schematic, and
   44.6, 63.3 and 27.5 degrees on the extracted filter at tt, ss_cold and ff_hot.
Cause
   The servo crosses unity near 0.5 MHz, above the Rb Cc pole at 0.44 MHz, and the extracted
   parasitics added about 24 degrees of lag at the crossing at tt. The node that adds it
   was not found.
Fix
   A 60 kOhm return: 62.8, 75.4 and 46.1 degrees extracted. It costs settling time at
   ss_cold, 9.62 us for stage 2 against 9 us (8.65 us with 90 kOhm). A 75 kOhm return gave
   35.0 degrees at ff_hot and 9.16 us. The settling row stays open.
Run
   ``signoff sim signoff/jamrel_review.toml servo --corner tt,ss_cold,ff_hot`` on the
   extracted filter with each return.

Chain: 38 minutes with ctrl in co-simulation
--------------------------------------------
Symptom
   With ctrl in Icarus and the default charge tolerance, the chain at tt still took 37 CPU
   minutes (Gear, reltol 1e-3), against a target of 25.
Cause
   The step was held by the clocks' edges, about 1,760 time points a microsecond, and by the
   10 ns default largest step. A larger trtol changed nothing.
Fix
   Trapezoidal integration with steps of up to 50 ns: 32% less CPU over the first 14 us with
   the integrator within 0.1 mV of Gear's, and 24 CPU minutes for the whole run.
Run
   The chain deck cut to 14 us, run by hand with ngspice (scratch decks, not kept): 7.2 CPU
   minutes with Gear, 5.5 trapezoidal, 4.9 trapezoidal with 50 ns steps; then
   ``signoff sim signoff/jamrel.toml chain --corner tt`` (37.0 and 24.3 CPU minutes).

Layout: pfets without an n-well, and merged straps
--------------------------------------------------
Symptom
   The first extraction shorted vdd, outp and outn to the substrate. Once that was mended,
   LVS counted 36 lvt nfets against 32 and 24 pfets against 22.
Cause
   The pfet groups had no n-well. Where a net was both a gate and a source or drain (the
   dummies and the diode loads) the script merged its straps.
Fix
   An n-well for each pfet group, and separate gate and source-drain straps.
Run
   ``signoff extract signoff/jamrel_filter.toml``.

Layout: first DRC run
---------------------
Symptom
   418 met3 spacing errors in KLayout's deck, two n-well tap errors and 92 latch-up tap
   distance errors in Magic, then two met3 minimum-area errors.
Cause
   Via pads on a 0.7 um track pitch, taps too far apart, and a one-pin vcm track too short.
Fix
   Pads as wide as the track, a tap at most every 14 um, and a least track length.
Run
   ``signoff run signoff/jamrel_filter.toml --only drc``.

Layout: degeneration resistor read at half its length
-----------------------------------------------------
Symptom
   After the path array moved over the resistors, LVS read xdegen_p as 10.25 um long
   instead of 20.5.
Cause
   The array's met2 crossed the met2 that joined the resistor's bars, and shorted them.
Fix
   The join runs on met1 under the bars.
Run
   ``signoff run signoff/jamrel_filter.toml --only lvs``.

Layout: a planted phase swap that LVS cannot see
------------------------------------------------
Symptom
   A planted fault that crossed stage 2's ph1 and ph3 lines passed LVS.
Cause
   Swapping two whole paths only renames them, so the circuit is the same and no fault.
Fix
   The planted layout fault draws the lower row of capacitor halves in the same orientation
   as the upper row, which LVS catches.
Run
   ``signoff run signoff/jamrel_filter.toml --only faults``.

Extracted filter: output node and clock tone over their limits
----------------------------------------------------------------
Symptom
   The extracted filter puts 118.5 fF on a stage-1 output besides the mixer (63.2 fF on the
   schematic with its estimated wire loads), against 50 fF, and gives 0.159 mV at exactly
   5.000 MHz referred to the input, against 0.1 mV.
Cause
   The output straps run the length of the l = 4 um load rows and across the mixer, about
   three times the schematic's estimate. The clock tone was not traced; the outputs' wiring
   is unequal (s1p 92.7 fF and s1n 85.8 fF of extracted capacitance), which turns the
   switches' charge injection into a differential tone.
Fix
   None yet. Both rows stay open.
Run
   ``signoff sim signoff/jamrel_filter.toml filter nodecap --corner tt`` (with the 90 kOhm
   servo return).

CI: 92 minutes on 8 cores
-------------------------
Symptom
   CI's whole run on a clean clone took 5,497 s and 540 CPU minutes, against the 45 minutes
   that the project allows itself. The chain took 39 to 41 CPU minutes a run on the extracted
   filter and the rejection bench 22 to 25.
Cause
   Three things, found in a 6 us cut of the chain at tt. Magic writes each finger of the
   filter's transistors as a device of its own (278 transistors where the schematic has 98
   groups), and the dummies as well. ngspice's default solver spent a quarter of the run
   factoring the matrix. The clock generator's 229 transistors are evaluated at every
   iteration, switching or not. Eight cuts run at once took 1.3 times the CPU of two, so CI's
   figures are inflated by the load as well.
Fix
   The macro's benches simulate the extraction with its fingers merged (layout/merge_fingers.py,
   m and mult set to the count, dummies dropped), which signoff accepts as an extraction of the
   cell. Every configuration sets KLU, which factored the cut's matrix about four times faster.
   The chain and filter benches set device bypass. The three mismatch seeds of the chain now
   run at the second carrier phase, so one set of runs serves both cases, and the rejection
   over mismatch runs on the filter bench. The chain at tt then took about 25 CPU minutes
   without bypass and 21 with it (margins 131.6 and 132.7 mV, integrator within 5 mV), the
   rejection bench 10 (38.902 dB, as before), the filter bench 3.8 (from 10.6, figures
   equal to four digits) and the power bench 10.3 (58.72 uW, as before). CI's whole run on a
   clean clone then took 2,450 s.
Run
   The cut, by hand with ngspice on the decks that signoff wrote (scratch, not kept); then
   ``signoff sim signoff/jamrel.toml chain --corner tt --samples 0`` with and without bypass,
   ``signoff sim signoff/jamrel.toml rejection --corner tt``, ``signoff sim
   signoff/jamrel.toml power --corner tt`` and ``signoff sim signoff/jamrel_filter.toml filter
   --corner tt``; then ``.ci/run`` on a clean clone.

Layout: output node capacitance and clock tone, second drawing
---------------------------------------------------------------
Symptom
   With the first drawing, 118.4 fF on a stage-1 output besides the mixer and 0.159 mV at
   5.000 MHz referred to the input, both at tt.
Cause
   The stage outputs ran in the bottom rows of the channel between resistors and
   transistors, so every drop from the devices crossed the whole channel. The two sides
   were not mirror images: the outp strap of one load row sat 0.16 um from the pbias poly
   ends (3.1 fF on s1p against 1.4 fF on s1n), the common-mode resistor chain gave s1n the
   sense bar as a neighbour, and the pd drops ran 0.5 um from the s1p drop. The clock tone
   came from the ph0 feed 4.2 um above stage 2's Cn plate, 0.39 fF onto s1n against 0.05 fF
   onto s1p, which turns the phase edges into a differential tone.
Fix
   Three drawings, each checked by DRC, LVS and the nodecap bench at tt. First, both outputs
   on the channel's top rows, the next stage's coupling capacitor raised to meet them, and
   the p and n straps of switches, cascodes, clamps and loads on one shared strap row
   (108.7 fF). Second, the same strap order in both load rows, the common-mode resistors
   mirrored about their sense end, and no drop beside their output drops (103.0 fF, wiring
   imbalance 6.9 down to 2.2 fF, 0.145 mV). Third, a vdd strip above each Cn at the same
   distance as the hold plate below Cp, so the phase feed couples 0.034 and 0.050 fF onto
   the two sides (103.0 fF, 0.0027 mV, rejection 40.09 dB). The node stays over its limit:
   with every wiring capacitor removed the extracted devices give 41.7 fF, and stage 2's
   coupling capacitor bottom plate adds about 10 fF, so the limit needs a change of the
   circuit and stays open.
Run
   ``signoff run signoff/jamrel_filter.toml --only drc,lvs,pex`` and ``--only faults``, and
   ``signoff sim signoff/jamrel_filter.toml nodecap --corner tt`` and ``filter --corner tt``
   after each drawing (on Magic's unmerged extraction).

Model: the integrator's 1s at half the chain's
----------------------------------------------
Symptom
   The model's first cut decoded the chain bench's 1011 at tt, but its integrator ended the
   1s at 148, 129 and 153 mV, where the chain (transistors, extracted filter) ends them at
   294, 220 and 263 mV. Its 0 (146 mV below vdump) was close to the chain's 135.
Cause
   The model took stage 2's output resistance from an AC run with the detector dumping. The
   detector's four gate-restore paths (1 MOhm each, seen through the 0.5 pF couplers) load
   stage 2 only while dump is high: 279 kOhm differential against 368 kOhm while it
   integrates, about 2.4 dB of gain. A steady staircase into the detector alone moved its
   integrator within 3 nA of what the model's squarer table gives, which ruled out the
   squarer.
Fix
   The filter's AC runs are made in both detector states (while integrating, the restore
   switches are open and each gate keeps its DC level through a 1 kH inductor), and the
   model's stages switch between the two sets of node values with dump. The model's 1s then
   end at 283, 236 and 284 mV and its 0 at 145 mV.
Run
   ``signoff sim signoff/jamrel.toml model --corner tt`` (margins 147.9, 145.9, 129.5 and
   152.9 mV before, 283.2, 144.8, 236.0 and 283.5 after), beside ``signoff sim
   signoff/jamrel.toml chain --corner tt --samples 0``; the staircase check by hand with
   ngspice on the model bench's netlists (scratch, not kept).

Model bench: device bypass moved the extracted gain
---------------------------------------------------
Symptom
   The extracted filter's in-band gain at tt, with the clock generator making the phases,
   read 30.475 dB in the model bench and 31.035 dB in the same deck run outside it.
Cause
   The bench's run had KLU from the configuration and device bypass from the deck. With
   bypass off the same deck gave 31.038 dB at reltol 1e-3 and 31.042 dB at 1e-4, both with
   KLU, so bypass together with KLU took 0.56 dB off this run.
Fix
   The gain run sets no bypass. It also drives the phases from pulses at the clock
   generator's measured gap (the model's clock generator makes the same phases from a 50%
   clock), which keeps its cost near the filter bench's: 30.995 dB, 0.097 dB from the model.
   The chain bench's integrator moved by 1 to 5 mV with bypass and the filter bench's
   figures not at all when bypass was set (Design failures, "CI: 92 minutes on 8 cores"), so
   those benches keep it.
Run
   ``signoff sim signoff/jamrel.toml model --corner tt``; the three variants of its gain deck
   by hand with ngspice on the bench's netlists (scratch, not kept).

Common-mode loops: margins that belong to no loop
-------------------------------------------------
Symptom
   The cmfb and servo benches read the loop gain as T = H/(1 - H), with H the response from
   vcm2 to stage 2's sense node. H at DC came out at 1.12 at ss_cold, which no stable single
   loop gives, and the margins they printed (47.9 to 65.9 degrees over the corners and 13.8 in
   the worst of 30 seeds at ss_cold for the fast loop, 46.0 to 74.6 for the servo) belong to
   no loop.
Cause
   The identity holds only for one loop whose reference enters exactly as its feedback does.
   Both loops sense the same node, and the servo's current also moves replica_gate, which sets
   the loads and the error amplifier's tails.
Fix
   The cmfb bench now breaks each loop of each stage at one point where a low impedance drives
   a high one (the fast loop at the gates of the common-mode loads, the servo at the gate of its
   output device) and combines a voltage and a current injection there (Tian's method), with
   the other loop closed and ph0 and ph2 held on. Measured this way, the landed design (the
   per-path mixer on the second drawing, extracted) has no pair of loops that both cross
   unity. With the servo closed the fast loop is in weak positive feedback at DC (about
   -25 dB at 180 degrees) and rises through unity only near 3 to 5 MHz, and only in stage 1.
   The servo stays below unity everywhere with the fast loop closed. Its gain is about
   -1.9 dB at DC. The worst-of-all figure is therefore printed at no corner and in no seed.

   .. list-table::
      :header-rows: 1
      :widths: 28 18 18 18 30

      * - Loop, with the other closed
        - tt
        - ss_cold
        - ff_hot
        - ss_cold, 30 seeds
      * - stage-1 fast loop: unity gain, margin
        - 3.65 MHz, 94.9 deg
        - 2.94 MHz, 100.1 deg
        - 4.45 MHz, 90.4 deg
        - crosses in 26 seeds: 1.99 to 3.54 MHz, 83.3 to 131.4 deg
      * - stage-2 fast loop
        - no crossing (peak -3.0 dB)
        - no crossing (-4.1 dB)
        - no crossing (-2.4 dB)
        - crosses in 2 seeds: 2.85 and 3.15 MHz, 144.7 and 113.4 deg
      * - stage-1 servo
        - no crossing (peak -1.4 dB)
        - no crossing (-0.9 dB)
        - no crossing (-1.4 dB)
        - crosses in 5 seeds: 0.28 to 0.35 MHz, 99.0 to 115.2 deg
      * - stage-2 servo
        - no crossing (peak -1.9 dB)
        - no crossing (-1.8 dB)
        - no crossing (-1.9 dB)
        - crosses in no seed
      * - fast loop gain at DC (stage 1)
        - -24.6 dB
        - -27.0 dB
        - -25.0 dB
        - -48.4 to -10.5 dB
      * - cmfb_phase_margin, old bench
        - 65.9 deg
        - 47.9 deg
        - 65.3 deg
        - 13.8 deg worst
      * - servo_phase_margin, old bench
        - 62.5 deg
        - 74.6 deg
        - 46.0 deg
        -

   The stage-2 output common mode over the same 30 seeds, with ph0 and ph2 on, was -100.6 to
   +44.4 mV from vcm (stage 1: -115.5 to +65.4 mV). The landed servo has no gear, so both
   settings gave the same figures. The loops are being redesigned, and the rows
   cmfb_phase_margin, servo_phase_margin and cmfb_margin_mismatch stay open until then.
Run
   The new cmfb bench on the landed tree (ba15a99), built with ``make build``, its extracted
   filter given the flush and gear pins that the bench expects (unconnected):
   ``signoff sim signoff/jamrel.toml cmfb --corner C`` at tt, ss_cold and ff_hot, and
   ``--samples 30`` at ss_cold, 11 s of CPU a sample.

Common-mode loops on the cross-coupled mixer, before the new servo
------------------------------------------------------------------
Symptom
   On the schematic with the cross-coupled mixer (the servo's gear not yet built), the cmfb
   bench prints no worst margin at any corner or in any seed, the common-mode rows miss 50 mV,
   and a 5 mV step on stage 2's reference overshoots by up to 102% at ss_cold.
Cause
   The loops are those of the landed design (see "Common-mode loops: margins that belong to no
   loop"). Neither servo reaches unity gain with the fast loop closed, and stage 2's fast loop
   stays below unity with the servo closed. A loop that stays just under unity near half a
   turn of phase still rings, which is what the worst step seeds show. The replica and sink
   mismatch still sets the common-mode error.
Fix
   None in these benches. The bias, error amplifier and servo are being redesigned, and the
   rows stay open until the new circuit is measured.

   .. list-table::
      :header-rows: 1
      :widths: 40 20 20 20

      * - Figure (schematic)
        - tt
        - ss_cold
        - ff_hot
      * - stage-1 fast loop, nominal: unity gain, margin
        - 6.69 MHz, 96.5 deg
        - 5.00 MHz, 105.9 deg
        - 8.55 MHz, 91.4 deg
      * - peak gain of stage 2's fast loop and of the servos, nominal
        - -3.7; -1.5 and -1.9 dB
        - -4.7; -1.1 and -1.8 dB
        - -3.3; -1.5 and -1.9 dB
      * - loops that cross unity over 30 seeds, worst margin
        - stage-1 fast in 30, stage-1 servo in 2; 81.2 deg
        - stage-1 fast in 26, stage-1 servo in 7; 82.9 deg
        - stage-1 fast in 30; 79.6 deg
      * - stage-2 output common mode at 3 sigma, mV
        - -115.9 to +103.8
        - -168.4 to +132.7
        - -105.5 to +101.2
      * - step overshoot, worst of 30 seeds
        -
        - 102.2% (five seeds over 20%)
        - 0.56%
      * - worst output against vcm over 30 seeds (80 mV)
        - 111.5 mV
        - 216.5 mV
        - 95.8 mV
      * - worst cascode margin and switch Ron at the top of the swing
        - 150.0 mV, 0.81 kOhm
        - 10.4 mV, 1.75 kOhm
        - 226.9 mV, 0.69 kOhm

   A transient with the phases running (sample 1 at each corner) put the outputs' means within
   3.5 mV of the operating point with ph0 and ph2 on. It also showed a common-mode kick at each
   phase edge, up to 0.1 V down on the stage-1 outputs and 0.19 V up on the stage-2 outputs at
   ff_hot, which decays in about 20 ns and which the headroom estimate does not include.
Run
   ``signoff sim signoff/jamrel.toml cmfb --corner tt,ss_cold,ff_hot --schematic``,
   ``signoff sim signoff/jamrel_review.toml cmfb --corner tt,ss_cold,ff_hot --samples 30
   --schematic``, the same for cm_step at ss_cold and ff_hot and for stage_offset, and
   stage_offset_running with ``--samples 2`` at each corner.

Layout: plate tracks of the cross-coupled mixer out of balance
---------------------------------------------------------------
Symptom
   On the first drawing of the cross-coupled mixer, the extraction gave stage 1's plate a0
   21.2 fF to vss against 25.7 fF on b0, and 13.1 fF from a0 to a1 against 4.3 fF from b0
   to b1.
Cause
   The mixer channel packed the four plate tracks by the left-edge rule, so b0 ran beside
   the vss track and a0 beside a1, each for about 95 um, and the tracks had unequal spans.
Fix
   Fixed rows in the mixer channel: each capacitor's two plate tracks run side by side
   between vss tracks, and all four span the same length. The plates then carry 29.2, 27.2,
   28.0 and 29.0 fF to vss (a0, b0, a1, b1), 3.90 fF from a0 to a1 against 3.87 fF from b0
   to b1, and 9.0 fF from a0 to b1 against 10.2 fF from b0 to a1, which the array's own
   wiring sets.
Run
   ``make extract``, with the coupling capacitors of the extraction summed by net (a scratch
   script, not kept).

Layout: output node capacitance and rejection, cross-coupled mixer
-------------------------------------------------------------------
Symptom
   The drawing of the cross-coupled mixer put 104.9 fF on a stage-1 output besides the mixer
   at tt, against 50 fF, and the filter bench's rejection at ff_hot was 37.10 dB, against
   the 40 dB stretch row.
Cause
   With every wiring capacitor on s1p and s1n taken out of the extraction, the node still
   carries 63.0 fF from its devices and the next stage's gate. Of the wiring, 22 fF goes to
   vss, about 10 fF of it the bottom plate of stage 2's coupling capacitor (Magic gives a
   lone 22.2 um MIM 9.9 fF on its bottom plate and 3.2 fF on its top plate), 4.9 fF to vdd
   and 4.7 fF to the other output, which the differential test current counts twice. The
   long straps of the 0.5/4 loads hold most of the rest. The rejection above the centre
   follows the node through the detuning.
Fix
   Three attempts, each checked by DRC, LVS and the nodecap bench at tt. First, the plate
   tracks between vss tracks (104.9 fF, rejection 37.13 dB at ff_hot). Second, no drop of
   another group beside an output drop, which pushed the mixer right and lengthened the
   output tracks (106.0 fF), taken back. Third, the flush switches beside the array instead
   of in the switch row, which made each stage 8 um narrower (103.8 fF, 37.13 dB). The rows
   stay open, because the limit needs a change of the circuit: turning the coupling
   capacitors over would move about 6.7 fF off each node, and the rest needs smaller
   devices on it.
Run
   ``signoff run signoff/jamrel_filter.toml --only drc,lvs`` and ``signoff sim
   signoff/jamrel_filter.toml nodecap --corner tt`` after each drawing, ``filter --corner
   ff_hot`` after the first drawing and the first and third attempts; the node without its
   wiring by hand with ngspice on the nodecap bench's netlist (scratch, not kept).

Layout: phase feed and gear beside the input gates
--------------------------------------------------
Symptom
   The drawing of the cross-coupled mixer gave 0.0067 mV at 5.000 MHz referred to the input
   at tt, where the four-path drawing gave 0.0027 mV (the schematic gives under 1e-8 mV).
   Its extraction also showed 104 aF from gear onto each stage's gate_p and none onto
   gate_n.
Cause
   The phase feed ran 1.5 um above the vdd rail, over stage 2's input column, and put 9.6,
   5.5 and 3.5 aF from ph0, ph1 and ph2 onto stage 2's gate_n and nothing onto its gate_p.
   gear rose to the spine beside the vss and pd drops and crossed gate_p's track.
Fix
   The phase feed 7.5 um above the vdd rail, where no phase couples to any gate node (at
   4.5 um ph0 still gave 3.5 aF and the tone was 0.0044 mV), and gear rises between the
   first two resistor groups, where it couples only to gate_bias, which both sides share.
   The tone is then 0.0028 mV at tt and 0.0029 mV at ff_hot.
Run
   ``make extract`` with the coupling capacitors summed by net (a scratch script, not kept),
   and ``signoff sim signoff/jamrel_filter.toml filter --corner tt`` after each change.

Power bench: the active power row read the hold
-----------------------------------------------
Symptom
   The power bench gave 58.8 uW at tt, while the chain bench, with ctrl's cells left out,
   read 66.3 uW while decoding.
Cause
   The bench averaged the supply from 4 to 7 us after the enable edge, inside the start-up
   hold, with dump held high and no input. That is not the macro's busiest state: the
   detector, the comparator and ctrl's dump counter all do more once symbols are decoded.
Fix
   The bench now runs the chain's 1011 pattern from 10 us after the enable edge and averages
   the supply over one whole symbol from the first fall of dump (13.6 us after the enable
   edge), ctrl still in its cells' transistors. The run to 24.3 us took 37 CPU minutes with
   Gear and 10 ns steps, so it takes trapezoidal integration with 50 ns steps, which gave the
   same power within 0.6% in 11 minutes.
Run
   ``signoff sim signoff/jamrel.toml power --corner tt --schematic`` on the cross-coupled
   mixer before the stage core changed: 65.61 uW (Gear), 66.02 uW (trapezoidal).

Benches: ideal sources on the macro's pins
------------------------------------------
Symptom
   The powerdown bench tied inp and inn to ideal sources, and the startup bench fed pd of its
   ramp case, the filter inputs and the held control pins straight from sources and rails.
Cause
   Both benches were written before the rule that every pin is fed through a source impedance.
Fix
   The inputs go through 5 kOhm per side and pd and every held control pin through 1 kOhm.
Run
   ``signoff sim signoff/jamrel.toml powerdown --corner ff_hot --schematic`` (2.10 nA, 2.07 nA
   before) and ``startup --corner tt`` and ``ss_cold`` (0.46 and 0.92 us, as before).

Rejection bench: the clock divider raced in the simulator at ff_hot
-------------------------------------------------------------------
Symptom
   With the cross-coupled mixer, the rejection bench gave 6.4 dB at ff_hot on the schematic
   filter and 1.9 dB on the extracted one, although the filter bench, with its phases from
   bench sources, gave 37 dB.
Cause
   The clock generator's divide-by-two flop skipped or doubled a toggle every few cycles, so
   ph0 and ph2 were no longer half a period apart. The bench ran at the default charge
   tolerance (10 fC), and over 5 ns steps the step control did not watch the flops' inner
   nodes, the same trap that the logic's standard cells showed. The same run of the landed
   tree, with one capacitor per path, also skipped toggles, so its 36.2 dB at ff_hot was
   taken on a racing clock: the per-path mixer forgives an odd cycle, while the
   cross-coupled one needs ph0 and ph2 exactly half a period apart. The clkgen bench runs at
   the default tolerance with 2 ns steps and did not race.
Fix
   chgtol 1 fC in the rejection bench, which gave 36.24 dB at ff_hot in 11.4 CPU minutes.
   The chain bench now prints the largest error of any ph0 cycle from 200 ns, held to 2 ns
   (row phase_period), so a divider that races there is caught.
Run
   A cut of the rejection bench at ff_hot saving the divider's I and Q: I rose at 727, 1027
   and 1227 ns (200 ns apart but one cycle missing) at the default tolerance, and every
   200 ns with chgtol 1 fC. ``signoff sim signoff/jamrel.toml rejection --corner ff_hot`` on
   the first drawing of the cross-coupled mixer: 36.24 dB.

Bias: vcm spread over the corners
---------------------------------
Symptom
   vcm read 0.533 V at ss_cold and 0.731 V at ff_hot, and 0.53 to 0.73 V over the locked and
   crossed corners, against about 40 mV either side of its nominal.
Cause
   vcm was the beta multiplier's current through a resistor string. The current's I R is
   free of the resistor's spread but rises with temperature (the core runs between weak and
   moderate inversion), and it moves with process and supply as well.
Fix
   vcm is a PTAT current into Rb plus the vertical PNP's VBE through Rc, with the ratio of the
   two resistors set by a least-squares fit over the eight corners: 0.544 to 0.558 V. The old
   string stays for vdump's tap, so vdump moves by less than 1 mV. With a whole unit in the
   vcm branch and another in the PNP the power bench read 1.8 uW more at tt, so each takes
   half a unit and the resistors are twice as long.
Run
   Operating points of the bias cell at the eight corners (a scratch bench run through
   ``signoff sim --schematic``, not kept); ``signoff sim signoff/jamrel_review.toml stage``
   at each locked corner (vcm_mv = 551.6, 544.1 and 558.2).

Servo: an integrator alone cannot charge the input couplers
-----------------------------------------------------------
Symptom
   A servo that set gate_bias only through its own integrator, with the hold capacitor
   returned to the replica so that gate_bias would start at the replica's level, would need
   tens of microseconds after enable.
Cause
   Stage 1's couplers sit between the source's 0.9 V common mode and gates that start at vss,
   so about 1.1 pC must reach the gates through gate_bias, and through the hold capacitor only
   the servo's tail current (tens of nA, set by a crossing near 300 kHz) can carry it.
Fix
   gate_bias is a diode-connected input replica fed from ibias, which charges the couplers in
   about a microsecond, and the servo trims that replica's current with two extra fingers
   whose gate is the integrator's output.
Run
   A hand calculation from the couplers' charge and the servo's current; this variant was not
   simulated.

Servo: fast gear with no phase margin
-------------------------------------
Symptom
   Double injection at the servo's mirror, with the fast loop closed, gave 1 to 12 degrees of
   phase margin in the fast gear at tt, ss_cold and ff_hot, crossing at 190 to 330 kHz.
Cause
   On top of the integrator's 90 degrees the stage's common-mode path adds about 80 degrees by
   300 kHz, most of it from Rb and Cc (a pole near 0.44 MHz between gate_bias and the input
   gates) and from the next stage's couplers on the outputs.
Fix
   A resistor in series with the hold capacitor (420 kOhm with 2 pF, a zero near 190 kHz):
   74 to 81 degrees in the fast gear and 87 to 92 in the slow one at the three corners.
Run
   Double-injection decks (AC at each break with the other loop closed) on the schematic
   filter at tt, ss_cold and ff_hot, built from ``signoff sim --schematic`` runs (scratch,
   not kept).

Servo: gear change by steering the tail
---------------------------------------
Symptom
   With the slow gear made by steering most of the tail current past the pair, the stage-2
   output common mode spread over -118 to +110 mV (mean and 3 sigma, 30 seeds, ss_cold) in
   the slow gear, against -44 to +41 mV in the fast one.
Cause
   The steered currents and the source units that balance them mismatch by a few nA, and in
   the slow gear that error is divided by a third of the transconductance.
Fix
   Neither gear changes a current. The slow gear opens a switch between two split tails and
   leaves 1.4 MOhm of degeneration between them, and the mirror fingers grew to 3/2: -35 to
   +31 mV in the slow gear and -16 to +14 mV in the fast one at ss_cold.
Run
   Operating points of the filter with ph0 and ph2 held on over 30 seeds at each locked
   corner in each gear (a scratch bench through ``signoff sim --schematic --samples 30``).

Servo: gear change kicked the outputs
-------------------------------------
Symptom
   At the gear change the stage-2 output common mode jumped by 35 to 190 mV and took more
   than a microsecond to come back (tt and ss_cold).
Cause
   Three attempts each put charge where the loop amplifies it. Switches that moved output
   fingers and source units off integ dumped about 0.5 fC into a node that the zero resistor
   isolates from the hold capacitor, so the trim fingers' gate dipped by 27 to 43 mV for
   tens of ns. Dividing every unit current with a source resistor left the pair's tail node
   lagging the source units by a few fC, and the units' gate capacitance pulled pbias, and
   with it the loads, by 10 mV.
Fix
   The split-tail degeneration above: no current and no node near integ moves. The step is
   1 to 2.5 mV at tt and ff_hot.
Run
   The servo bench on the schematic at tt, ss_cold and ff_hot after each attempt
   (stage2_gear_shift_mv, and the waveforms of integ, gate_bias and pbias from a scratch copy
   of the bench).

Servo: stage 2 rang after enable
--------------------------------
Symptom
   Stage 2's output common mode swung rail to rail twice after the enable edge and settled
   at 10 to 17 us at ss_cold and tt.
Cause
   Stage 1's output rose from vss while its loads and input gates raced, and each swing
   reached stage 2's gates through its couplers. Stage 2's outputs then sat at a rail for a
   microsecond or two while its integrator wound up, and overshot. The race went the other
   way at ss_cold, where pbias (30 load fingers on a 1 uA sink) came up last, and the
   servo's units, once fed from their own diode, woke up before the loads.
Fix
   The load sink follows its replica through 360 kOhm and 0.5 pF, the input replica takes its
   current from ibias directly, and the servo's units take their gate from pbias through
   200 kOhm, so the servo wakes up with the loads: stage 2 settles at 5.7, 8.5 and 3.9 us at
   tt, ss_cold and ff_hot.
Run
   The servo bench on the schematic at tt, ss_cold and ff_hot after each change.

Filter stage: stage 2's fast loop near unity over a decade
----------------------------------------------------------
Symptom
   Over 30 seeds at ss_cold, stage 2's fast common-mode loop (servo closed, slow gear) crossed
   unity anywhere from 0.44 to 5.5 MHz, so in one seed the slow servo came within a factor
   of three of it.
Cause
   Above 0.8 MHz the detector's input resistors load stage 2's outputs, and with 540 kOhm of
   degeneration the error amplifier left the loop gain within a few dB of unity from 0.5 to
   5 MHz.
Fix
   380 kOhm of degeneration: stage 2's loop crosses at 3.3 to 7.7 MHz over the eight corners.
   270 kOhm crossed higher still but left stage 1's loop 47 degrees in its worst seed at
   ff_hot.
Run
   Double-injection decks over 30 seeds at each locked corner (scratch, as above).

Servo: stage 2 settles late in some seeds
-----------------------------------------
Symptom
   Over 30 seeds the stage-2 output common mode settles after 9 us in 18 seeds at ss_cold
   (6.7 to 11.5 us) and in 3 seeds each at tt and ff_hot (worst 10.5 us), while every corner
   meets 9 us without mismatch.
Cause
   The start-up race between the loads and the input gates depends on the replicas'
   mismatch. Where stage 1 dips and then overshoots, its integrator winds up, and the swing
   reaches stage 2's gates through the couplers while stage 2 is still coming up.
Fix
   Not found yet. Three attempts at ss_cold over the same 30 seeds moved nothing: no RC on
   the load sink (stage 2 at 7.2 to 11.9 us), a 1.6 pF hold capacitor for a faster fast gear
   (7.5 to 11.6 us), and 800 kOhm in the servo's unit filter so that its current ramps up
   later (7.5 to 12.3 us). The settling rows hold at the nominal corners; the seeds stay open.
Run
   ``signoff sim signoff/jamrel_review.toml servo --schematic --samples 30`` at tt, ss_cold
   and ff_hot, and at ss_cold after each attempt.

Layout: the new stage core on the old placement
-----------------------------------------------
Symptom
   The first drawing of the new stage core (separate replicas, PMOS error amplifier,
   integrating servo) failed Magic's and KLayout's DRC: poly resistor to diffusion (poly.9),
   licon and li rules around x = 130 um of each stage, and MIM spacing to unrelated met3
   (capm.11) at the left of the core. LVS then reported vss and pd shorted.
Cause
   The servo's resistors (1.4 MOhm of gear degeneration, the 420 kOhm zero and the unit
   filter) made the resistor row about 45 um longer, so it ran under the flush switches,
   which sit right of the path array at the resistor row's height. The servo's 2 pF hold
   capacitor, drawn as one 31.4 um square in the input column, came within 1 um of the
   capacitor over the resistors.
Fix
   The path array stands far enough right that the flush switches clear the resistor row,
   and the hold capacitor is two 22.2 um squares stacked under Cp, which netgen merges into
   the schematic's one. The block grew from 354.2 by 122.2 um to 422.2 by 135.2 um.
Run
   ``signoff run signoff/jamrel_filter.toml --only drc,lvs`` before and after.

Filter bench: the stages starved after the bias change
------------------------------------------------------
Symptom
   On the drawing of the new stage core the filter bench gave 22.0 dB of in-band gain at tt
   (31.9 dB expected) and 36.4 dB of rejection.
Cause
   The bench feeds jamrel_filter from ideal-looking sources set to the bias cell's values at
   tt, and those were still 1 uA a stage and vcm at 0.6 V. The new bias cell sends 2 uA a
   stage (1.5 uA for the input replica and 0.5 uA for the load replica) and makes vcm at
   0.552 V. The nodecap bench had the same sources.
Fix
   2 uA and 0.552 V in both benches, the bias cell's values at tt from the startup bench.
Run
   ``signoff sim signoff/jamrel_filter.toml filter --corner tt``: 21.96 dB and 36.42 dB
   before, 31.93 dB and 39.83 dB after.

Servo: stage 2 settles after 9 us at ss_cold on the extracted filter
--------------------------------------------------------------------
Symptom
   On the extracted filter the stage-2 output common mode settles within 20 mV at 10.25 us
   after the enable edge at ss_cold (8.33 us at tt and 7.89 us at ff_hot in CI's run),
   against 9 us. On the schematic the same corner gave 8.5 us.
Cause
   At ss_cold pbias, which biases the loads, the error amplifier's tails and (through its
   unit filter) the servo, comes down last: it stays at vdd until 2.5 us after the enable
   edge and settles at about 4 us, while the input replica has set the input gates by
   3.5 us. For about a microsecond the input devices conduct with the loads, the fast loop
   and the servo all off, so stage 1's outputs fall to 10 mV, then overshoot to 0.94 V as
   the servo, wound up, catches them. That swing reaches stage 2's gates through the
   couplers and holds stage 2's outputs at the top rail from 7 to 9.5 us. The extraction's
   wiring on pbias and on the coupler plates makes the race longer than on the schematic.
Fix
   Not found. Two more attempts at ss_cold on the extracted netlist, both worse: no delay on
   the load sink's gate (11.29 us) and half its capacitor (11.03 us). The row stays open.
   Keeping the error amplifier and the servo on a bias that does not wait for pbias, or
   holding the input replica until pbias is down, are the next things to try.
Run
   ``signoff sim signoff/jamrel_review.toml servo --corner ss_cold`` and the same deck with
   the load sink's capacitor edited in the extracted netlist.

Common-mode step: one overshoot, no ringing
-------------------------------------------
Symptom
   After a 5 mV step on stage 2's reference with a 20 ns edge, the output common mode
   overshoots by up to 40.95% (ff_hot, seed 10), 29 of 60 runs over 20%.
Cause
   The overshoot is one hump about 120 ns after the edge, which decays in about 60 ns and
   swings back past the final value by at most 3.75% of the step. It comes from the
   reference's own fast path into the error amplifier and the servo's zero, not from a loop
   that rings: the same seed with a 200 ns edge overshoots 10.3% in the fast gear and 6.7% in
   the slow one, and both loops keep 58 degrees or more of margin in every seed.
Fix
   The step bench also prints the swing back past the final value after the first peak, which
   is what a ringing loop shows (about 5% at 45 degrees of margin), held to 5% (row
   cm_step_ringing, met). The overshoot row stays open.
Run
   ``signoff sim signoff/jamrel_review.toml cm_step --corner ss_cold,ff_hot --samples 30``,
   and seed 10 at ff_hot with a 200 ns edge by hand.

Filter stage: input noise, three attempts
-----------------------------------------
Symptom
   The first stage's input-referred noise at 5 MHz is 37.1 nV/rtHz at tt on the extracted
   filter (36.1 on the schematic), against the stretch 30 nV/rtHz.
Cause
   The input devices, the 5 kOhm degeneration and the PMOS loads each give a share of about
   the same size, so no one change reaches 30.
Fix
   Three changes tried on the schematic at tt, each alone: the input pair doubled to 20
   fingers a side at the same current (35.4 nV/rtHz), degeneration halved to 2.5 kOhm
   (32.4), and the loads at L = 8 um (34.3). The last two together gave 30.2 and all three
   29.4. None is taken: they double the input pair's gate load on the previous output node,
   already over its capacitance limit, raise each stage's gain by about 2 dB, which moves
   the detector's level, and slow pbias, which already comes up last at ss_cold (see
   "Servo: stage 2 settles after 9 us at ss_cold on the extracted filter"). The stretch row
   stays open.
Run
   ``signoff sim signoff/jamrel.toml noise --corner tt --schematic`` on copies of the stage
   with each change.

CI: 64 minutes on 8 cores
-------------------------
Symptom
   CI's run of the tree that brought the cross-coupled mixer and the new loop benches took
   3,847 s on a clean clone, against the 45 minutes that the project allows itself. The
   macro's configuration alone took 2,879 s.
Cause
   The loop benches added about 110 CPU minutes to our own configuration: the cmfb bench at
   33 s a seed over 93 runs, the step bench over 60 runs of 16 s, and the operating-point
   benches over 90 seeds each. In the cmfb bench each of the 16 AC runs solved its operating
   point from nothing and needed gmin stepping every time (16,092 Newton iterations in all at
   tt). The three chain runs over mismatch seeds, about 60 CPU minutes, ran beside the
   macro's three. The drawn filter's configuration ran at low priority behind them all,
   layout checks first.
Fix
   cmfb.py solves the operating point once, writes it with ngspice's wrnodev and gives it to
   the AC runs as nodesets: 90 iterations in all, 15 s a seed at tt instead of 33, and every
   figure equal to four digits. The step bench ends 14 us after the step instead of 30 (over
   the 120 records of the previous runs, overshoot within 0.13 points and swing back within
   0.04 points of the longer record). The filter bench runs the tones first and skips the run
   with no input where a row reads rejection alone (the five mismatch seeds). The stage bench
   takes steps of up to 5 ns (gains within 0.02 dB at tt, a fifth less CPU), and the power
   bench sets device bypass (74.69 against 74.74 uW at tt). The chain over mismatch seeds
   leaves CI for its make target, as the plan has it, with five seeds at every corner in
   place of three at tt. The drawn filter's configuration now runs at normal priority on two
   cores beside the macro's six.

   The rejection and detector margin benches set device bypass too (38.989 against 39.014 dB
   at tt, a seventh less CPU; margins within 0.25 mV at ss_cold and ff_hot, a quarter less),
   and the macro's configuration starts all eight of its longest runs at once, after CI's
   second run of this tree took 2,800 s with the rejection bench at ff_hot starting 20
   minutes in. Bypass was dropped from two benches. In the stage bench it left both stages at
   1.7 uA instead of 13 (gains of -15 dB at tt), and in the comparator bench it moved one of
   30 seeds at ss_cold by half a step of the ramp (3.77 against 3.39 mV). Looser transient
   tolerances (trtol 14, vntol 10 uV) left an 8 us cut of the chain within 5% of its CPU,
   because its steps are set by the switching edges, not by the truncation error.
   CI's runs of this tree then took 2,800 s and, with the eight longest runs together and
   bypass in the two benches, 2,502 s (324 CPU minutes).
Run
   ``signoff sim signoff/jamrel.toml cmfb --corner tt`` before and after; the step bench's
   records of the previous runs truncated by hand; ``signoff sim`` of the stage, power,
   comparator (30 seeds at ss_cold), detector_margin and rejection benches at one corner with
   and without bypass; an 8 us cut of the chain at tt with each tolerance, by hand. CI's run
   of the present tree is given in the README.

Benches: options lost at reset
------------------------------
Symptom
   With its two runs swapped, the filter bench's tones at tt gave 31.868 dB of gain, 39.783 dB
   of rejection and 60.936 dB at 10 MHz, against 31.933, 39.829 and 60.535 dB before, in about
   half the CPU.
Cause
   ngspice's reset, which follows alterparam, reads the netlist again and brings back its
   options. The tones' run came after a reset, so it ran with the netlist's options from the
   configuration, not with the reltol 1e-3 and device bypass that its comment gave. The step
   bench set reltol 1e-5 once, before the reset in its loop, so its runs never had it either.
Fix
   The filter bench runs the tones first, with its options in effect, and sets them again
   after the reset before the run with no input. At ff_hot the tones then gave 36.927 dB
   (36.93 before) and 57.1 dB at 10 MHz (58.1). The clock tone read 0.0048 mV at tt and
   0.0093 mV at ff_hot against 0.0029 and 0.0031 mV with the runs in the old order, all far
   under the 0.1 mV row; which is nearer the circuit was not traced. The step bench sets no tolerance of its own
   and says that it runs at the netlist's. The cmfb bench alters the gear's source in place
   instead of using alterparam and reset.
Run
   ``signoff sim signoff/jamrel_filter.toml filter --corner tt`` on both orders and at ff_hot
   in the new one; a small deck by hand that prints reltol before and after a reset.

Detector: the 0 after a 1 under 50 mV at ff_hot
-----------------------------------------------
Symptom
   In CI's run of the tree with the new bias cell, the detector margin bench put the 0 after a
   1 at the high level 32.3, 40.6 and 41.2 mV below the threshold in 3 of 30 seeds at ff_hot
   (32.2, 40.7 and 41.2 mV with device bypass in the bench),
   against 50 mV (worst 55.4 mV at tt and 63.2 mV at ss_cold). With the old bias cell the
   worst seed at ff_hot kept 67.2 mV.
Cause
   Not traced. The nominal run at ff_hot gives 129.8 mV with either bias cell, so the mean is
   not what moved. Over the 30 seeds at ff_hot the margin's mean is 121.3 mV and its sigma
   42.3 mV, against 130.6 and 34.1 mV with the old bias cell. The new cell has more devices, so
   every seed draws the detector's mismatch afresh, and whether the wider spread comes from
   the new cell's mirrors (ithr and the squarer's tail) or from the new draws was not
   separated. The zero-input current is first order in the upper quad's mismatch, which sets
   most of the spread.
Fix
   None yet, and the row stands on the open list. The 1 after a 0 at the low level keeps
   82.8 mV in its worst seed (ss_cold), so a higher threshold would move the two worst cases
   towards each other, at a cost to sensitivity, which the chain over mismatch already shows
   tight at ss_cold (43.7 mV for the first 1). More integrator swing, as the plan has it,
   scales both margins. The stand-in for stage 2's output in this bench still has the
   filters' tail after a 1, which flush now removes in the chain, but the tail is worth
   little here: the detector bench's nominal run at ss, 1.62 V, 85 C (make crossed) gives
   140.1 mV for a 0 and 138.1 mV for a 0 after a 1 at the high level.
Run
   CI's run (``.ci/run`` on a clean clone); ``signoff sim signoff/jamrel_review.toml
   detector_margin --corner ff_hot`` over 30 seeds on the commit before the new bias cell and
   nominally on both.

Common-mode loops: met with the new bias, error amplifier and servo
-------------------------------------------------------------------
Symptom
   The rows that the loops of the landed design missed (cmfb_phase_margin, servo_phase_margin,
   cmfb_margin_mismatch, common_mode_mismatch and its stage-1 row, and stage_offset with its
   cascode and switch rows) stood on the open list while the circuit was redesigned.
Cause
   See "Common-mode loops: margins that belong to no loop" and "Common-mode loops on the
   cross-coupled mixer, before the new servo".
Fix
   The new stage core (vcm from a PTAT current and a PNP's VBE, a PMOS error amplifier on its
   own split tails, separate input and load replicas, and an integrating servo on the input
   devices' own gate bias with a gear) meets them all on the extracted filter in CI's run.
   The worst loop margin at the locked corners is 68.0 degrees nominally (stage 1's fast loop
   at ff_hot, 5.76 MHz) and 58.1 degrees over 30 seeds (the same loop, ff_hot). Each servo
   crosses at 0.10 to 0.42 MHz, under a tenth of its fast loop. Stage 2's output common mode
   stays within -30.4 and +24.0 mV at 3 sigma, stage 1's within -39.0 and +23.4 mV, each
   output within 27.5 mV of vcm, the cascodes keep 115 mV and the switches 1.06 kOhm at worst.
   The rows are off the open list.
Run
   CI's run (``.ci/run`` on a clean clone): the cmfb bench nominally at the three corners and
   over 30 seeds at each, and stage_offset over 30 seeds at each.

Records: the chain over mismatch and the crossed corners
---------------------------------------------------------
Symptom
   The chain over five mismatch seeds at each corner had never been run, and make crossed had
   not been run on the present drawing. Run now, the chain decodes every bit of all 15 runs,
   but at ss_cold the first 1 after the hold ends 43.7 and 46.5 mV above the threshold in two
   seeds, under the detector's 50 mV rule. make crossed meets every row at the five crossed
   corners but one: stage 2's common mode settles at 10.84 us at tt with high resistors and
   capacitors, against 9 us.
Cause
   The settling miss is the start-up race of pbias (see "Servo: stage 2 settles after 9 us at
   ss_cold on the extracted filter"). The first 1's margin at ss_cold was not traced; the
   detector margin bench, which holds the 50 mV rule over 30 seeds, gives 82.7 mV at worst
   for a 1 after a 0 there.
Fix
   None. Both stand on the open list (servo_settling_crossed, decode_mismatch_margin), and the
   record of the chain over mismatch leaves the open list, as it has now been run.
Run
   ``make decode-mismatch`` and ``make crossed`` on this tree.

Decode: the first 1 after the hold reads 0 at ss_cold under mismatch
---------------------------------------------------------------------
Symptom
   Over twelve mismatch samples of the chain at ss_cold (1011 at 2 mV, 82 degrees, extracted
   filter), the first 1 after the start-up hold ends 36.1 mV under the threshold in one sample,
   which decodes it as 0, and 8.0 mV above it in another. The second sample keeps only 15.9
   and 14.5 mV on its later 1s.
Cause
   Two causes, separated by rerunning both samples with more nodes saved and with their
   netlists edited. In the first sample stage 2's output common mode is still 0.9 V above vcm
   1.6 us before dump falls and comes down through vcm after it. The detector's gates float on
   their coupling capacitors while dump is low, so they follow that swing and sit 0.15 to
   0.25 V under their levels through the first symbol, and the squarer's tail leaves
   saturation. The start-up race of pbias winds up the servos, and over mismatch the current
   that the replicas set and the current of the loads differ by 2.05 uA sigma a stage (both
   outputs, schematic, servo held), against the 2.5 uA that the fast loop can take. Most of
   it comes from the load replica and its sink, one finger and a pair whose error the fixed
   loads repeat 7.5 times. Stage 1 then settles on its servo, and each of its moves reaches
   stage 2's gates through the couplers. In the second sample stage 1 runs at 3 uA a side and
   its gain is 2.7 dB under that of a third sample. With the bias cell's mismatch removed the
   same sample keeps 61.4 mV on its first 1 and 82.9 and 76.4 mV on its later ones, so the
   bias cell's current error is the main part. Its unit current has 6% sigma at ss_cold over
   30 seeds, and a 1's squared signal goes roughly with the cube of it.
Fix
   Not found. Three attempts, none landed:

   1. The detector's gates returned to their levels through 800 kOhm all the time, in place
      of 1 MOhm during dump, and the bias cell's devices at twice the area (unit sigma 4.4%,
      start-up 1.52 us at ss_cold, the threshold device lengthened to keep its ratio). Over
      twelve samples at ss_cold three first 1s read as 0 (-37.8, -11.3 and -4.0 mV). The
      gates' level nodes are dragged by stage 2's swing and recover only on the detector's
      bias current, and the resistors cost 10% of a 1 after a 0 in the detector margin bench.
   2. The load replica and its sink as stacks of two fingers (1.08 uA sigma of the difference)
      and the common-mode loads at half the load current. With the first attempt's detector
      and bias, on the schematic with the extraction's node capacitances added, the first
      symbol's gate offset stays under 14.4 mV in all 30 seeds at each corner, but the fast
      loops then cross at 8.8 to 12.1 MHz with 32 to 44 degrees of margin at tt and ff_hot,
      against 45.
   3. The added half of the common-mode loads behind 500 kOhm and 1 pF, so that it does not
      act at the fast loop's crossing. The fast loops keep 77 to 98 degrees at tt and ss_cold
      (one reads -70.9 degrees at ff_hot, not traced), but the gate offset passes 30 mV in 8
      of 30 seeds at ss_cold (221 mV at worst). With seven or eight of the twenty load
      fingers on the fast loop instead, 2 and 0 seeds pass 30 mV, at nominal margins of 53 to
      57 and 43 to 48 degrees at ff_hot.

   The first symbol's gate offset (first_symbol bench) and the chain's first 1 stand on the
   open list.
Run
   The twelve runs at ss_cold of ``make decode-mismatch`` on this tree and on the first
   attempt; the chain's decks of the two samples rerun by hand with more nodes saved and with
   the bias cell's devices at mult=10000; the first_symbol bench over 30 seeds and the cmfb
   bench nominally, on scratch copies of the schematic with the extraction's node capacitances
   added.
