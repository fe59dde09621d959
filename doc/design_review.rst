Design review
=============

The plan was reviewed before design work by working concrete failing cases through it. A second reading of the plan against the specification added four cases (C1 to C4), and a review of the first whole-circuit runs added R10 to R18 and three lesser findings (L1 to L3), a review of the corners landing added R19 to R22, and a review of the landing that closed the lock point and the loop gain added R23 to R26, and a review of the corners and drawn-core landing added R27 to R31. Work on those five added R32 to R36, and the landings of the flow, the logic benches and the model added R37 to R41. This table keeps each case, its severity, the fix or the reason for none, and the test or run that covers it. The detector and the integrator are drawn, and the whole-circuit runs named here simulate their extracted layouts; the reference, driver, ring and sequencer run from schematics, with the kit cells extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Charge left on the far ends of the Rref legs when the rail switches open drains onto the plates and shortens the period (about -0.9% at tt with 12 fF a side).
     - high
     - The far-end capacitance is sized against the plate capacitance so that the two terms cancel. Off dummy switches on the plates set the balance.
     - Row plate_balance (plates bench on the extracted detector, net term within 0.2% at tt, ss_cold and ff_hot, in signoff/bhisti_pd.toml and the clock configuration). Since R27 the balance is against the physical plate capacitance alone.
   * - R2
     - The plate capacitance was twice its budget, which moved the period by +0.55 to +0.6%.
     - high
     - Cref is 2 pF in two 1 pF anti-parallel halves with 90 kohm legs, and R1's balance carries the plate term.
     - The plates bench prints the extracted plate and far-end capacitance beside the terms (plate_ff, farend_ff), and the coupling that extraction adds between the plates (coupling_ff, row plate_coupling).
   * - R3
     - The period budget, summed at 1.8 V, exceeded 1% at ss, -40 C, 1.62 V with a 5 mV offset.
     - high
     - The budget is worked at 1.62 V, and the integrator's offset is held by device area (sigma about 0.7 mV in eight samples at each corner). Chopping stays the first remedy.
     - Row period_accuracy_mismatch (accuracy bench, eight fixed-seed samples at tt) and the offset_mv figure of the ota bench.
   * - R4
     - Transfer switches at the virtual ground had no gate drive at ss, -40 C, 1.62 V, so the loop gain collapsed.
     - high
     - nfet_01v8_lvt transfer switches, 16 um wide, with the input common mode at VDD/2 (see C1). At ss, -40 C, 1.57 V the switch is still close to threshold because of body effect, so the margin is thin: with the drawn detector and integrator 93.8% of the sample moves there and 87.3% at ss, -40 C with low R and C, where the sample is large and the OTA slews (runs/crossings/transfer.txt, commit 7600fb0).
     - Row transfer_charge (transfer bench at tt, ss_cold and ff_hot). The 1.57 V case is in ``make crossings``.
   * - R5
     - A replica leg that draws its own mismatch makes the reference move with the sample.
     - high
     - The bench's replica leg and Cref halves carry the detector's sizes with mult raised to 10000, so they draw no mismatch and the sample's own mismatch counts as error.
     - The known-answer test in the measurement's tests (one leg 1% high moves the period figure by 0.50%) and the replica tests, which check the sizes against the detector's netlist.
   * - R6
     - The lock bench ended at the start-up limit, and the tone started before the loop had settled.
     - medium
     - The lock bench runs 26 us from the start of a 10 us supply ramp, judges settling against its final window (16.5 to 22 us), and fails the measurement if the frequency settles inside that window; a kick at 22 us gives the loop gain. The accuracy, line and tone benches start settled (R33) and the tone bench prints a zero-tone baseline before the tone.
     - Rows startup and tone_baseline, and the lock bench's drift_pct figure between the first and last eight periods of its last 10 us.
   * - R7
     - The CPU budget left out runs that CI must make.
     - medium
     - Every run is counted and the CPU time of each bench at tt and ff_hot is recorded.
     - The CPU time table under runs/ and the recorded time of a whole CI run.
   * - R8
     - A standard PMOS diode in the driver left no headroom at ss, -40 C and the tone's trough.
     - medium
     - lvt devices for the diode and header, no cascode on the input pair, and the degeneration resistor for its output resistance.
     - Row driver_headroom (driver bench at the corner's supply less 50 mV).
   * - R9
     - The pseudo-differential ring has a common-mode latched state that a slow ramp can land in.
     - medium
     - Cross-couplers sized so that the latched state's loop gain is below 1, and one forward NMOS 10% wider to break the symmetry.
     - Rows vco_latched_start and vco_ramp_start (vco bench at tt, ss_cold and ff_hot). sf, fs and the whole-circuit 1 ms ramp are in ``make crossings``.
   * - C1
     - The plates' stray capacitance, left at VDD/2 by the detect window, is connected to the integrator's inputs at every transfer. Any input common mode other than VDD/2 is pulled there within 50 to 100 us, faster than any short bench shows.
     - high
     - vcmi is VDD/2 from a matched resistor divider, so the plates and the pseudo-resistors agree, and the input pair and the transfer switches are designed for VDD/2.
     - Row input_common_mode (input common mode against vcmi, within 25 mV). Since R30 a continuous common-mode loop holds the inputs; the row is judged in the accuracy window, where the deck starts with the common mode settled (R35).
   * - C2
     - The start-up row compared the frequency with the same run's last 10 us, so a loop that never locked could pass.
     - high
     - The lock bench also measures its last 10 us against the replicas' 2 ln2 Rref Cref.
     - Row lock_reaches_reference (within 1%).
   * - C3
     - CPU ripple in step with clk_out is sampled at the same phase in every cycle, so the reset stores a fixed rail error and the loop locks to it (about 2% for 100 mVpp at 4 MHz).
     - high
     - Not fixed in this release. The remedy is a third VCO period in the detector cycle with the reset ending 180 degrees apart in alternate cycles. The exponential weighting of the detect window also leaves a fixed error from synchronous ripple, so the remedy would not remove all of it.
     - The ripple_clk and ripple_half runs in ``make crossings`` (recorded under runs/). Listed in signoff/pending.
   * - C4
     - The accuracy and tone rows are binding on extracted transistors, but the decks simulate schematics, so a layout that adds plate capacitance could ship unseen.
     - high
     - The detector and integrator are drawn in Magic, pass DRC and LVS (signoff/bhisti_pd.toml, signoff/bhisti_ota.toml), and every whole-circuit deck simulates their extracted netlists; the datasheet's source column names them.
     - Rows period_accuracy, supply_tone, ground_tone and the others of the clock configuration, whose notes name the blocks simulated from schematics.
   * - R10
     - The sequencer's toggle flip-flops raced, so the whole-circuit figures depended on the time step: missed or doubled divider steps moved the ff_hot figures and one mismatch sample by several percent.
     - high
     - Every state bit of the sequencer is a latch open in one of four 90 degree windows decoded from rising phase edges, and each loop crosses two latches whose windows never overlap. The kit cells run extracted (junctions and wiring), and the build fails if a kit cell is missing from the configuration's list. The whole-circuit benches integrate with Gear, because the trapezoidal rule still flipped a closed latch as its window closed (see the failure log).
     - Rows bad_cycles_accuracy, bad_cycles_lock, bad_cycles_line and bad_cycles_tone (detector cycles after the supply ramp that do not hold two clk_out periods, at most 0, at tt, ss_cold and ff_hot). ``make convergence`` reruns the accuracy, lock, line and tone decks at tt, ss_cold and ff_hot with the step limit halved (runs/convergence, R29). The measurement's tests plant a missed and a doubled toggle.
   * - R11
     - The level restorers have one slow edge and a duty of about 30%, so the transfer slot is 74 ns at tt, not 94 ns, and the ph0 edge that clocks the sequencer moves with VDD.
     - high
     - Each restorer is a PMOS-input comparator on the two nodes of its ring stage, so both edges regenerate at the differential crossing: duty 47.7 to 52.2% and edges of 0.3 to 0.46 ns at tt, ss_cold and ff_hot over the control range. The extra edges at fs, -40 C are gone; the stall at fs, 125 C, 1.98 V is not (listed).
     - Row vco_duty (vco bench: duty of ph0 and ph4 over five control settings, 45 to 55%). The bench also prints each ph0 edge's delay from the ring's crossing and its change per volt of VDD. The transfer bench drives slots of 0.375 and 0.25 of the corner's reference period.
   * - R12
     - The integrator's input common mode drifts with a 70 us time constant and never settles in a bench, so transfer_charge was measured at a common mode that the circuit never holds.
     - high
     - Shorted lvt dummies on the plates, clocked by xfer_b, return the transfer switches' channel charge and the rail switches' excess (31 to 37 fC a cycle before, -5 to +8 fC after on the extracted detector). A switched refresh of the input common mode brought a new case (R20) and was replaced by a continuous common-mode loop (R30).
     - Row input_common_mode (lock bench). The transfer bench runs 14 detector cycles with the input common mode free before it measures, at tt, ss_cold, ff_hot and the ss, -40 C, 1.57 V crossing.
   * - R13
     - The first period after en transferred a stale sample from Cref into Cint.
     - high
     - xfer is armed only by a latch that passes run in the detect window, so the first period after en is a reset alone and a sample is transferred only after a whole reset slot. en low clears every latch with all switches open. The restart run found that the first reset after en can still disturb the integrator (R19).
     - The restart bench (``make crossings``, tt and ff_hot, runs/crossings/restart.txt) drops en for 2 us in detect, in transfer and in reset and prints the worst detector cycle after each re-enable against the locked frequency. It is outside CI because of the CPU budget.
   * - R14
     - The accuracy window held an odd number of detector cycles, one bad cycle inside it moved the figure by several percent, and a runt on clk_out counted as an edge.
     - high
     - The accuracy, line and tone windows are trimmed to an even number of detector cycles, the accuracy bench prints the worst single cycle against the window's mean, and a clk_out pulse narrower than 5 ns inside a bench's window fails the measurement.
     - Tests in tests/test_clockmeter.py: an odd window trimmed to eight cycles, a displaced edge in both directions, a runt on clk_out, a missed and a doubled toggle, and a det edge away from clk_out.
   * - R15
     - The loop gain a detector cycle is about 1.0 with one cycle of delay, so a polarity asymmetry passes into a cycle-to-cycle alternation of 0.15 to 0.3%.
     - medium
     - Cint is 18.2 pF a side (ten 30 um MIM units, one contact each, R27). At 21.9 pF the loop gain was 0.24 to 0.37, too low at ss_cold (R24).
     - Row loop_gain (lock bench: a 0.1 pC step into the locked integrator at 26 us, and the least-squares ratio of five detector cycles' errors, loop gain 0.2 to 0.5). The measurement's tests check geometric series of known ratio in both signs. Row tone_baseline.
   * - R16
     - At ff_hot the loop locks near the bottom of its control range, where the ring swings 0.5 V and the restorers are slowest.
     - medium
     - The cause was the bias current (R23). The driver's tails carry a threshold-tracking current, and the loop locks at -0.13 V (tt), +0.01 V (ss_cold) and -0.05 V (ff_hot) in the runs recorded in runs/attempts/locked_control.md.
     - Row locked_control (accuracy bench, locked ctlp - ctln within -0.375 to +0.375 V). The lock bench prints the same figure, and the vco bench prints lock_control_v, the control at which the ring runs at 1/tref.
   * - R17
     - CI did not fit a two-core machine: about 290 CPU minutes against CI's 120-minute stop.
     - high
     - The whole-circuit runs start settled (R33) and are 9.5 us (accuracy), 26 us (lock, from a 10 us ramp), 18.5 us (line) and 26.5 us (tone), at the converged setting of R29. Clean-clone CI runs of these decks took 179.1 to 216.4 CPU minutes at eight runs at once and 165.1 at six (commit d5df8dc), within the 180-minute limit (R34, listed as ci_budget).
     - runs/ci_time.md and runs/cpu_times.md.
   * - R18
     - CPU ripple in step with clk_out shifts the locked frequency, because the reset stores the rail at the same phase every cycle (the same case as C3).
     - medium
     - Not in the specification's rows; not fixed (see C3).
     - The ripple_clk and ripple_half runs in ``make crossings``; listed in signoff/pending (ripple_at_clk_out).
   * - R19
     - With en dropped in detect or in reset, the first reset after en swung Cref by about 3.5 V against its stale sample; one plate reached -0.5 V, the off transfer switch conducted, and the first detector cycle after en ran 2.4% fast at tt. This was seen before the plate dummies and the new integrator went in.
     - medium
     - No change aimed at it. With the landed detector and integrator the restart run reads -0.15% at tt and -0.12% at ff_hot for the worst cycle after any of the three drops; a balanced or staged reset stays the remedy if it returns.
     - The restart bench in ``make crossings`` (runs/crossings/restart.txt, tt and ff_hot).
   * - R20
     - The input refresh removes Cr times the OTA offset as differential charge every ring period, so the loop locks about 2.8 offsets off zero.
     - high
     - Fixed by R30: the switched refresh is gone and a continuous common-mode loop moves common-mode current only.
     - Row period_accuracy_mismatch (eight samples at tt); runs/attempts/refresh_offset.md.
   * - R21
     - At a loop gain of 0.43 acquisition after a 1 us ramp takes about 7 us at tt, the refresh leaves a 0.3% tail with a 3.3 us time constant, and the loop's bandwidth falls near the 100 kHz tone.
     - medium
     - The driver of R23 and R24 raises the loop gain to 0.33 at ss_cold (Cint 18.2 pF since R27). The accuracy, line and tone decks now start settled (R33): the accuracy window opens 6.3 us after en, the tone's baseline 3.8 us after en, and each line window 3 us after its supply step.
     - Rows period_accuracy, tone_baseline, supply_tone, ground_tone and line_regulation at every corner (runs/attempts/loop_bandwidth.md), and the step-halving record under runs/convergence.
   * - R22
     - Magic counts metal4 over metal3 through each MIM unit as plate-to-plate capacitance, which lengthens the period and does not follow the MIM corner.
     - medium
     - Superseded by R27: the balance no longer counts this coupling, which silicon does not have, and each unit carries one contact.
     - Rows plate_balance and plate_coupling on the extracted detector.
   * - R23
     - The bias cell is a beta multiplier whose current does not follow 1/R, so the ring at control 0 ran 0.94 times 1/tref at ss_cold and 1.94 times at ff_hot. The vco and driver benches feed the driver from a stand-in that follows 1/R, and showed a spread of only 1.39.
     - high
     - The pair's tails carry the gate-source voltage of a threshold device over a res_high_po, which rises at ss, -40 C and falls at ff, 125 C against the bias cell. The block benches still use the stand-in, so their lock_control_v leaves out the bias cell's own drift.
     - Row locked_control at tt, ss_cold and ff_hot on the whole circuit; runs/attempts/locked_control.md.
   * - R24
     - With lock moved to the middle of the range, the relative VCO gain at ss_cold fell to 1.27 per volt and the loop gain there to 0.19, below its row, and the ss_cold supply tone, ground tone and line figures grew.
     - high
     - Cint cut from 21.9 to 16.4 pF a side, the tail diode split into units matching the tail devices and the header mirror at L=2, which give a loop gain of 0.34 at ss_cold.
     - Rows loop_gain, supply_tone, ground_tone and line_regulation at the three corners; runs/attempts/loop_bandwidth.md and runs/attempts/loop_gain_corners.md.
   * - R25
     - At ff_hot, under the crest of the supply tone, the latch that holds divided fell from 2.02 V to 0.08 V within one 0.3 ns step while its gate window was closed and its input steady. One detector cycle held three clk_out periods and the tone figure read 19.7%. The deck with a 0.15 ns step limit does not flip it (0.229%).
     - high
     - Fixed by R29: the whole-circuit decks run with reltol=1e-4, at which the latch holds.
     - Rows bad_cycles_tone and supply_tone at the three corners; the step-halving record under runs/convergence.
   * - R26
     - The layout rule drew a changed script over the cell that an earlier run had saved in build/layout, so a smaller Cint array was extracted with the old units still in it.
     - medium
     - The rule deletes the block's saved cell before Magic runs.
     - A clean clone builds the layouts from nothing, as in CI; doc/failures.md.
   * - R27
     - The detector's far end was balanced against 18.35 fF of metal4-over-MIM coupling between the plates that Magic extracts and silicon does not have (the capm plate, tied to metal4, lies between the two metals), so silicon would run about 0.9% faster than the runs said; Cint carried 718 fF a side of the same term.
     - high
     - Every Cref and Cint unit carries one minimum via3 contact and a 0.34 um strap (layout/mim_unit.tcl), which leaves 0.13 fF a unit against 3.07 fF for the kit's PCell at its default coverage. The plate drops keep 8 um from the other plate, and the far-end trims (MTA, MTB, W=3) balance the physical plate capacitance alone. What extraction still adds between the plates is 1.47 to 1.56 fF, 0.064 to 0.089% of the period, of which the four units' contacts are about 0.5 fF (0.026%) that silicon does not have and the rest is wiring; the runs read that much long.
     - Rows plate_balance and plate_coupling (plates bench, coupling_term_pct at most 0.1%, at tt, ss_cold and ff_hot); runs/mim_unit (one unit as the PCell and as drawn, each extracted); the loop gain read again by the lock bench (row loop_gain).
   * - R28
     - The ota bench read the integrator's margins in a switch state that never carries a transfer, and printed a common-mode phase of -442 degrees as a margin of -262 at the ss, 125 C crossing.
     - medium
     - The ota bench holds the transfer state (cm1 high, cm2 low, xfer high, benches/transfer_state.inc), takes the last falling crossing of the return ratio above the CMFB node's notch, and wraps the phase before it reads a margin. The ota_step bench steps the integrator in the same state.
     - Rows ota_phase_margin and cmfb_phase_margin at tt, ss_cold and ff_hot; runs/ota_step.md (overshoot 0.11 / 0.13 / 0.31% against margins of 88.6 / 96.8 / 87.9 deg); runs/crossings/ota.txt at the six crossings.
   * - R29
     - At reltol=1e-3 and a 0.3 ns limit a closed latch flipped within one step (tone, ff_hot) and the accuracy figure moved by up to 0.04 points with the step halved, so the CI setting was not the converged one.
     - high
     - Every whole-circuit deck takes Gear, KLU, reltol=1e-4 and a 0.6 ns step limit from benches/harness.inc; ``make convergence`` writes a copy with the limit halved.
     - The step-halving record under runs/convergence (accuracy, lock, line and tone at tt, ss_cold and ff_hot, each figure within 0.05 points); rows bad_cycles_accuracy, bad_cycles_lock, bad_cycles_line and bad_cycles_tone at every corner.
   * - R30
     - The switched input refresh removed Cr times the OTA offset as differential charge every ring period, so the loop locked about 2.8 offsets off zero.
     - high
     - A continuous common-mode loop: the OTA's tail is compared with a replica biased at vcmi (MRT), and class-AB mirrors drive matched sinks and sources (MKP, MKN, MQP, MQN, L=20) on the two inputs, which move common-mode current only. No switch or capacitor touches the inputs.
     - Row period_accuracy_mismatch (eight samples at tt); runs/attempts/refresh_offset.md (the samples before and after, with mean and spread).
   * - R31
     - Records said more or less than the runs: the datasheet labelled every figure schematic, this table called the layout pending, the README's first line claimed the ripple hold without the clock-synchronous case, and driver_headroom's description claimed every device.
     - medium
     - The datasheet's source column names the netlist of each block, extracted or schematic, from the configuration; the stale rows follow the runs; the README names the clock-synchronous ripple as a listed miss; driver_headroom's description names the footer's cascode as the series switch that it is, in triode at every crossing, and prints its knee.
     - Reading; tests/test_datasheet.py for the source column.
   * - R32
     - After R27's routing the B leg's far-end track ran beside xfer (2.1 fF) and the A leg's beside xfer_b (1.2 fF). Each transfer coupled a charge of fixed sign into one leg while the far ends float, and the polarity crossing turned it into a cycle-to-cycle alternation of 0.146% peak to peak at tt, which alone put tone_baseline at 0.073%.
     - high
     - The leg tracks lie beside tp and tn, which the crossing switches hold at the integrator inputs, and xfer and xfer_b run above the reset nets, clear of every leg track (under 0.1 fF each). The alternation fell to 0.054% peak to peak at tt.
     - Row tone_baseline at tt, ss_cold and ff_hot; rows plate_balance and plate_coupling with the new routing.
   * - R33
     - The input common-mode loop follows vcmi, which sits behind a 3.6 pF filter pair on its 0.55 Mohm source (4 us at tt, longer at -40 C). From a 1 us power-up vcmi was still 150 mV low at 4 us, and the accuracy, line and tone windows that opened at 4.5 us read a loop still drifting by 0.1 to 0.5% (sample 6 of the mismatch run by 0.5 points inside its window).
     - high
     - The accuracy, line and tone decks hold the supply at its level from t = 0 and start from the operating point with en low, with Cint's locked charge, the CMFB node and the integrator inputs written in benches/near_lock.inc; vcmi and the common-mode loop then start where they settle. The inputs are held at half the supply in the operating point, because a mismatch sample's sinks and sources, left against the pseudo-resistors, put them 0.4 V apart and started Cint far from lock (samples 6 and 7 read +1.39% and -1.36% in a 4 to 7 us window). The accuracy window is 6.5 to 9.5 us. The lock bench still starts from power-up.
     - The worst single cycle of each window (accuracy.worst_cycle_pct, line.worst_cycle_pct) and row tone_baseline; the step-halving record.
   * - R34
     - The CI run of the converged decks took 199 CPU minutes and 31 min 26 s on 8 cores, over the 180-minute limit of a two-core machine.
     - high
     - The settled starts of R33 shorten the line and tone decks (18.5 and 26.5 us) and the lock bench's kick moved to 22 us (26 us in all); the accuracy deck is 9.5 us so that mismatch samples settle. Runs of the same decks took 179.1 to 216.4 CPU minutes at eight runs at once; signoff now runs six at once, and the run of commit d5df8dc took 165.1 CPU minutes and 28 min 59 s. The 150 CPU minutes and 25 minutes that would leave room for the model's bench are out of reach with these runs, since their 346 simulated microseconds cost at least about 167 CPU minutes. Listed as ci_budget.
     - runs/ci_time.md, runs/cpu_times.md, runs/ci_scaling.md and runs/attempts/ci_budget.md (four attempts).
   * - R35
     - The input common mode was judged in the lock bench's final window, 10 us after a 10 us power-up, where the common-mode loop, which follows vcmi behind its 4 us filter, had not settled (it read 3.4 mV at tt). A reading that depends on how far a slow mode has come says little about silicon.
     - medium
     - The row is judged in the accuracy window, where the deck starts with vcmi and the common-mode loop settled. Averaged over time, the inputs sit 10.9 / 11.8 / 10.8 mV above vcmi in the 6.5 to 9.5 us window at tt / ss_cold / ff_hot (CI run of commit 921d76c), against 12.0 mV settled at tt (a 14 us run, runs/attempts/input_common_mode.md), and -10.8 to +16.8 mV in the eight mismatch samples, which the row does not judge.
     - Row input_common_mode (accuracy bench at tt, ss_cold and ff_hot, within 25 mV).
   * - R36
     - Extraction still counts the metal4 over each unit's one contact as plate-to-plate capacitance, which silicon does not have.
     - low
     - Kept small by R27 and stated, not balanced: 0.5 fF over the four Cref units, 0.026% of the period, by which the runs read long.
     - The plates bench's coupling_ff and coupling_term_pct; runs/mim_unit/mim_unit.txt.
   * - R37
     - With eight whole-circuit runs at once on the 8-core CI machine each run costs 1.7 to 2 times the CPU time of a run alone, so the CPU minutes of CI measure the sharing as much as the work.
     - medium
     - signoff runs six at once (the Makefile's SIGNOFF_CORES, the number of cores where fewer). The same decks took 165.1 CPU minutes against 179.1 to 216.4. With the model bench added it runs four at once (R41).
     - runs/ci_scaling.md (tools/ngspice_scaling.sh) and runs/ci_time.md.
   * - R38
     - The sequencer netlist of the whole-circuit runs holds only +0.13 ns of hold margin at the run latch race on ph2 (ff, -40 C, 5% derate, static timing of a resynthesis without wiring), where the flow's netlist adds two delay cells.
     - low
     - The run window now opens on ph3 (135 to 180 degrees), 45 degrees after the detect window closes, so run never rises as armed and detect close. The same static timing of the resynthesis now gives 12.6 ns of hold slack at ff -40 C, ss -40 C, ff 100 C and tt.
     - The flow bench (rows flow_violations, setup_slack, hold_slack) times the flow's own netlist at the slow and fast corners; its hold slack is 12.6 ns.
   * - R39
     - Synthesis maps the run latch to a dlxtn_1 whose data is en and whose gate is closed through a nor2b by en, so en rising in the ph0 step sets run at once. det then rises in mid-period with no reset before it and a transfer follows, which breaks R13 in the netlist that the whole-circuit runs use, while the RTL holds it.
     - high
     - The RTL instantiates the run latch as a kit dlrtp_1 (D high, the run window as gate, en as reset), as it does the windows. The reset and transfer slots also take en itself, because with the kit latch run cleared one cell delay after detect when en fell in a detect period, and the testbench saw rst rise as det fell.
     - Rows sequencer_bench and sequencer_netlist_bench (the same testbench on the RTL and on build/seq/bhisti_seq.v, 0 failures each).
   * - R40
     - The model's peak deviation under a 100 kHz tone reads about a quarter below the transistors' at every corner (VDD: 0.287 / 0.477 / 0.200% against 0.377 / 0.618 / 0.280% at tt / ss_cold / ff_hot). Its rail terms come from the ring and driver held 1.2 us at each rail step and from the detector's reset level, so what a moving rail does to the sequencer's edges and to the integrator is not in it.
     - medium
     - Not changed. The model's sweep shows the shape over the tone frequency, and the judged tone figures are the transistors'. The datasheet prints the model's 100 kHz point beside the transistors'.
     - The model bench's vdd_tone_100khz_pct and gnd_tone_100khz_pct beside rows supply_tone and ground_tone (doc/datasheet.md, section Real-number model).
   * - R41
     - signoff starts the whole-circuit benches in the order of the rows that use them, so the accuracy samples run first and the lock, model and temperature runs last. With four runs at once the temperature sweep, run one temperature at a time, was the last job for about 12 minutes with three slots idle, and CI took 52 min 36 s (commit 889604c).
     - medium
     - The temperature sweep runs its three temperatures side by side again, since it starts after every other whole-circuit run. CI stays at four runs at once, which holds the 180 CPU minutes but not the 30 minutes that the specification aims at (ci_budget).
     - runs/ci_time.md and runs/attempts/ci_budget.md.
   * - R42
     - The datasheet's first paragraph and conditions table claimed the 100 mV ripple hold with no tone frequency and without the clock-synchronous miss.
     - medium
     - Both name the 100 kHz tone and the listed miss ripple_at_clk_out.
     - Reading.
   * - L1
     - The ota and transfer benches load the integrator with a stand-in pair (nfet W=4 L=1) instead of the driver's own input pair.
     - low
     - The ota and transfer benches load the integrator with the detector, bhisti_driver and the ring (bhisti_vco).
     - Rows ota_phase_margin, cmfb_phase_margin and transfer_charge.
   * - L2
     - The pol toggle and the end of xfer shared the ph4 edge, so their order rested on a flip-flop being slower than a gate.
     - low
     - pol toggles in the 225 to 315 degree window, 45 degrees after xfer ends with ph4.
     - Row sequencer_bench: the sequencer testbench checks that pol moves only with det and xfer low, at least one ring step after xfer falls.
   * - L3
     - The leaf schematics are grids of devices joined by net labels with no wires, so a reader sees a netlist, not a circuit.
     - low
     - Not fixed in this release.
     - Listed in signoff/pending (schematic_drawing).
