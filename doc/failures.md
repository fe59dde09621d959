# Design failures

Each entry is a failure met while building the circuit, with its cause and the fix that went in. All of them were seen on schematics.

## Reference (bhisti_bias)

**Line sensitivity of the plain beta multiplier.** The reference current moved 5% between 1.62 and 1.98 V because the drain of the NMOS mirror followed VDD. A cascode on that mirror, a separate replica branch for pcas (to keep headroom at ss, -40 C) and a PMOS cascode fixed it; the current now moves 0.25 to 0.45% over the supply range.

**Start-up stopped by the new cascode.** With the PMOS cascode added, pcas rose with its replica branch and held the cascode off, so 29 uA flowed in the start-up path and the core never started. A second start-up pull-down on pcas fixed it.

**Supply tone through the start-up device.** The large gate of the start-up pull-up on vcm coupled VDD into the reference current (4.7%/V at 100 kHz). A current-limiting stack gated from VSS, a small gate on vcm and a narrower cascode brought it to 1.8%/V.

**Model error on a long narrow PMOS.** A pfet_01v8 of W=0.42, L=20 is a fatal model error at ss, -40 C in plain ngspice (negative Pclm). Two L=10 devices in series replace it.

## Sequencer (bhisti_seq)

**Detect window 0.2% long at ss, -40 C.** det was taken from the divider's Q through an extra inverter, which delayed one window edge more than the other. The flip-flop now holds det itself, so both edges leave one Q pin through one buffer (+0.056% at ss, -40 C).

**Isolation cells in the mapped netlist.** abc mapped ordinary logic to sky130_fd_sc_hd__lpflow_isobufsrc cells. The synthesis script excludes the lpflow cells.

**Run latch folded into en.** The RTL wrote run as a latch set to 1 in its window and cleared by en. Synthesis folded the constant into a dlxtn_1 whose data was en and whose gate was closed through a nor2b by en, so en rising in the ph0 step set run at once and det rose in mid-period with no reset first (1699 failures of the testbench on the netlist, none on the RTL). The RTL now instantiates the run latch as a kit dlrtp_1.

**Reset slot opened as en fell.** With run in a kit latch, run cleared one cell delay after detect when en fell during a detect period, and rst rose for that moment as det fell. The reset and transfer slot decodes now take en itself.

**Run rose as armed closed.** The run window opened on ph2, the edge that closes the detect window, where armed and detect sample run. Static timing gave 0.13 ns of hold margin at ff, -40 C. The run window now opens on ph3, and the margin is 12.6 ns.

## Period detector (bhisti_pd)

**Series rail switches too resistive.** Stacking a pol device and a det device in each rail path gave 0.22% of 2 Rref. Each path now has one rail device, and pol steers det onto its gate.

**Far-end capacitance too large.** Once the rail switches met 0.1%, the far-end capacitance exceeded 0.7 of the plate capacitance. Off dummy switches on the plates restore the balance in place of a far-end trim capacitor.

**PMOS leakage at ff, 125 C.** A pfet_01v8 at L=0.15 leaks 224 nA/um there. The rail switch put 3.4 uA into the floating far end, a 67 mV start error and about 2.4% of period. Every PMOS on a plate or far end is now L=0.25 (0.04 nA/um).

**Transfer charge lifted the integrator inputs.** The reset destroyed the charge that the transfer switches left on the plates, and the PMOS rail switch injected more than the NMOS when det opened. Together that was 31 to 37 fC of common-mode charge each detector cycle (about 65 nA), which held the integrator's inputs 60 to 85 mV above vcmi. Shorted lvt dummies on the plates, clocked by xfer_b, give it back, which leaves -5 to +8 fC on the extracted detector.

**Extracted MIM units added Cref.** Magic counts metal4 over metal3 through the MIM as capacitance between the plates, 11 fF a unit with full contact coverage, so eight small units would have lengthened the period by 1.7%. A first fix used four units at reduced contact coverage (19 fF in all) and set the far-end trims against that coupling. The sky130A tech file orders the MIM plate's plane after metal4, so extraction lets no shield in between; in silicon the capm plate, tied to metal4, lies between the two metals and the coupling is not there, so that balance rested on capacitance that silicon does not have and silicon would have run about 0.9% fast. Each unit now carries one minimum via3 contact and a 0.34 um strap (layout/mim_unit.tcl), which leaves 0.13 fF a unit against 3.07 fF for the kit's PCell at its default coverage (runs/mim_unit/mim_unit.txt), and the far-end trims (MTA, MTB) are set against the physical plate capacitance alone.

**Plate drops coupled by the routing.** With the one-contact units in place the extracted detector still held 4.75 fF between pp and pn beyond the units, 0.97% of the period at tt (plates bench). The metal drops from the two plates and the leg tracks of the A and B halves ran side by side in the bus. The drops now keep 8 um from the other plate and the leg tracks are apart, which brings the coupling to 0.074% at tt, 0.064% at ss_cold and 0.086% at ff_hot (row plate_coupling, at most 0.1%).

**Leg tracks beside xfer.** With the plate drops moved for the coupling above, the bus ran the B leg's far-end track beside xfer (2.1 fF) and the A leg's beside xfer_b (1.2 fF). The far ends float from the end of detect to the end of transfer, so each transfer coupled a charge of fixed sign into one leg, and the polarity crossing turned it into a cycle-to-cycle alternation of the locked frequency, 0.146% peak to peak at tt, which alone put the zero-tone baseline at 0.073% against its 0.05%. Runs with the earlier detector layout and the new integrator (0.03% peak to peak) and with the new detector and the earlier integrator (0.16%) placed it in the detector. The leg tracks now lie beside tp and tn, which the crossing switches hold at the integrator inputs, and xfer and xfer_b run above the reset nets; the alternation is 0.054% peak to peak at tt.

**Transfer switches at threshold.** Body effect at VDD/2 brought 4 um lvt transfer switches to threshold at ss, -40 C, and only 64% of the charge moved. They are now 16 um wide (90%).

## Ring driver and VCO (bhisti_driver, bhisti_vco)

**Restorer stuck at the floor.** At tt with the control at its floor the ring's high level is only 0.57 V, and an lvt NMOS of W=1 could not overcome a PMOS load of L=2. A wider NMOS and a longer PMOS load fixed it.

**Crowbar current and duty at ff, 125 C.** A kit inverter sat directly on the slow edge of the DCVSL latch, drew 46 uA and gave 63% duty. A skewed inverter with a weak PMOS now sits between them.

**Pair in triode at ss, -40 C.** The input pair's cascode had its gate on its own input and left M1 with 20 mV across it. The pair now has no cascode, and the degeneration resistor supplies the output resistance.

**Footer lifted vregn.** A self-cascoded footer lifted vregn to 0.48 V. The footer's cascode is now gated by ncas, and its reference is cascoded too, because at sf with the control at the floor the footer's ratio fell to 1.07 and vregn floated to 0.6 V with the phases stuck.

**Driver headroom at ff, 125 C.** The load diode of the pair's second drain carried no current at full control (40 mV of headroom). That drain now goes to VDD, and the footer reference's cascode is four times wider.

**Restorer edges and duty.** The DCVSL restorer pulled its latch nodes down through lvt NMOS but up only through PMOS loads of L=10. One ph edge took up to 30 ns, duty was 17 to 35%, that edge's delay moved by 23 to 120 ns/V, and at fs, -40 C on the floor swing it gave extra edges. Each restorer is now a PMOS-input comparator on its stage's two nodes, with mirrored pull-up and pull-down and a cross-coupled load, giving duty of 47.7 to 52.2% and edges of 0.3 to 0.46 ns at tt, ss_cold and ff_hot.

**Lock near the end of the control range.** At ff, 125 C the loop locked at -0.65 V of the -0.75 to +0.75 V range, and at ss, -40 C near +0.05 V. The vco and driver benches feed the driver from a stand-in whose current follows 1/R, and by them the ring at control 0 ran 1.09 to 1.52 times 1/tref. The bias cell is a beta multiplier, though, and its current does not follow 1/R: with it in place the ring at control 0 ran 0.94 times 1/tref at ss_cold and 1.94 times at ff_hot. Ring sizes alone (more MIM load, wider devices, weaker cross-couplers) moved that spread by a few percent. The pair's tails now carry the gate-source voltage of a threshold device over a res_high_po (RV), which rises at ss, -40 C and falls at ff, 125 C against the bias cell, and the loop locks at -0.09, +0.13 and -0.10 V. A first try fed the tails from the ring rail over a resistor through a common-gate device; that loop has a second stable state with no current, and it started there at every corner.

**Still open: the ring stops at fs, 125 C, 1.98 V** at the control floor. The lvt ring PMOS carry the floor current with Vsg near zero and the stage gain falls too low. Three times the floor current does not restart it, and the 4.5 times that does puts fmin at 3.4 MHz at tt. Ring PMOS at L=1 cured it but widened the spread over the corners, so it was not taken.

## Integrator (bhisti_ota)

**Slewing at 12 uA.** A 12 uA OTA could not move a 2 pF sample in 94 ns (52% moved at ss, -40 C). The OTA now draws 27 uA, which moves about 89% of a 210 mV sample in the slot and 96% or more of a 90 to 150 mV one.

**Loop bandwidth under the tone at ss_cold.** With Cint at 21.9 pF a side the loop gain was 0.24 at ss_cold, where the detector cycle is 0.61 us, so the loop passed about 93% of the ring's own supply sensitivity at 100 kHz, and each line window still held a sixth of its supply step. Supply tone, ground tone and line read 1.02%, 1.26% and -0.62% there. The lock-point fix (the tracking driver) lowered that loop gain to 0.19. Cint is now 16.4 pF a side, and the driver's tail copy and header mirror were matched better, which gives 0.34 at ss_cold and 0.45 at tt, and line, both tones and the zero-tone baseline are met at ss_cold.

**Input refresh multiplies the OTA offset.** A refresh of 1.8 pF a side, charged from vcmi in cm1 and shared with the inputs in cm2, held the input common mode within 2 mV of vcmi at every corner. Each share also removed Cr times the input offset as differential charge, so the loop locked about 2.8 offsets off zero: the eight tt mismatch samples read -0.64 to +0.09% (mean -0.384%, standard deviation 0.234 points). The switched refresh is gone. A continuous common-mode loop compares the OTA's tail with a replica biased at vcmi and drives matched sinks and sources on the two inputs, so it moves common-mode current only; the samples then read -0.39 to -0.14% (mean -0.291%, standard deviation 0.083 points) in a trial run before the detector's routing was changed (runs/attempts/refresh_offset.md).

**Common-mode loop shorted by a net name.** The first netlist of the common-mode loop reused the names an, bn and bp for the sense mirror's nodes, which the OTA already used for its own branches, so the netlist joined the loop to those branches. The loop's nodes are now da, db and dp.

**No model bin at L=24.** The common-mode sinks and sources were first drawn at L=24 for a current of about 20 nA; the kit's models have no bin there and ngspice stopped. They are L=20.

**Tap spacing on long devices.** The L=20 sinks and sources failed the latch-up rules LU.2 and LU.3, because a single tap column left part of each device too far from a tap. They carry a second tap column.

**Class-A common-mode loop left the inputs low.** A first loop with class-A mirrors left the input common mode 60 mV under vcmi. The mirrors are now class AB (ratios of 1.1) and drive both the sinks and the sources.

**Input common mode left to drift.** With only pseudo-resistors and the plates' stray charge to hold them, the integrator's inputs are still 119 to 145 mV above vcmi 90 us after power-up. A switched-capacitor refresh (0.5 pF a side, charged from vcmi in cm1 and shared with the inputs in cm2) brought that to +16.5 mV at tt and +12.5 mV at ss, -40 C in the lock bench. With the refresh in place, though, the whole-circuit tone bench at tt showed excursions of several detector cycles during the ground tone (45% peak) that the runs without it did not show, and the line bench at ff_hot read -4%. The refresh was taken out of this release until that is understood. A common-mode current of about 50 nA into the inputs, from the detector, also remains to be found; with the refresh it pulled vcmi about 29 mV above VDD/2 through its 0.55 Mohm source.

## Whole circuit

**Sequencer flip-flops toggling twice or not at all.** In the first whole-circuit runs det stayed high for two VCO periods or pulsed for a nanosecond, and the loop never settled. The cause was the simulator, not the logic: with steps of up to 1 or 2 ns a kit flip-flop's master and slave landed mid-way through a clock edge, and the trapezoidal rule kept them ringing there until they resolved at random. Tighter charge tolerance, gear integration and extracted kit cells did not cure it at 0.5 to 2 ns. The whole-circuit benches now limit the step to 0.3 ns and use KLU, which costs about 9 CPU minutes for 40 us. That fix did not hold: at ff_hot even 0.3 ns let a toggle pass, and the missed or doubled cycles moved the ff_hot figures by several percent.

**Toggle flip-flops race.** The divider fed its own Q back to D through an xor, so while a slow ph0 edge was part-way the master was still open as the slave opened, and a step near that loop's delay let the new state race round. The sequencer now keeps every state bit in a latch that is open in one of four 90 degree windows decoded from rising phase edges, and each loop crosses two latches open in windows that never overlap.

**Closed latch flipped by its own D input.** With the latch sequencer and the kit's cell netlist, a closed latch still lost its state at 0.3 ns steps when the latch it feeds opened and moved its D input, in eight of 29 detector cycles of a 12 us accuracy run at tt. The cell netlist gives the inner nodes gate capacitance alone, so in a 0.3 ns step they follow their neighbours like a DC solution and the bistable can land either way. The kit cells are now simulated extracted (junctions and wiring), and no cycle was missed in 16 us at tt with limits of 0.3 ns or 0.15 ns. At a 0.6 ns limit one toggle was still missed, so the limit stays at 0.3 ns.

**Closed latch flipped as its window closed.** With extracted cells and the trapezoidal rule, the first whole runs at 0.3 ns still held rare bad cycles: one in the 31 us line run at tt (at 27.72 us, 1.98 V), one in eight mismatch samples at tt and one or two in 12 us at ff_hot. At 1.98 V the detect window fell from 1.98 V to 0 V inside one 0.3 ns step, and in the same step the detect latch, closed with its D input steady at 1, fell to 0; the saved nodes rang from step to step with alternating sign, the trapezoidal rule's mark on stiff nodes. The latch then started an extra transfer slot, which moved the ring by 17% for a detector cycle. The whole-circuit benches now integrate with Gear, which damps that ringing: the same three decks ran with no bad cycle, and with Gear 0.3 ns agrees with 0.15 ns within 0.04% at tt and ff_hot (runs/convergence). Setting the truncation-error factor trtol to 1 also removed the bad cycles, at 15 to 40% more CPU time.

**Restart against a stale sample.** With en dropped for 2 us once locked (restart bench, tt), the first detector cycle after en returned ran 2.4% fast when en had fallen in detect and 2.1% fast when it had fallen in reset, and 0.1% when it had fallen in transfer. In the first two cases Cref is left holding most of a reset of the old polarity, and the first reset after en, which always runs with polarity 1, swings it by about 3.5 V. The reset pulls one plate down faster than it pulls the other up, so that plate reaches -0.5 V, where the off lvt transfer switch conducts and passes about 0.15 pC into the integrator. The first transfer then removes it. This was seen before the plate dummies and the new integrator went in; with the landed blocks the same run reads -0.15% at tt and -0.12% at ff_hot (runs/crossings/restart.txt). No change was aimed at it, so a balanced or staged reset stays the remedy if it returns.

**Start-up edges counted as bad cycles.** At ss, -40 C the ring's phases come out of order for a few hundred nanoseconds after a 1 us supply ramp, and with en tied to the supply the sequencer placed a det edge 130 ns off clk_out. The accuracy, line, tone and ripple benches now raise en 0.5 us after the supply ramp ends, as an integrator would after its own power-on reset, and judge det from there. The lock bench still ramps en with the supply.

**CI over its CPU budget.** With the detector and integrator extracted, a simulated microsecond of the whole circuit costs about twice what it did on schematics, and the lower loop gain lengthened the benches, so the signoff run summed 294 minutes of ngspice analysis against a budget of 180. The lock, accuracy and line runs were then shortened to 30, 12 and 32 us (450 simulated microseconds in all, from 529), and the clean-clone CI run of commit 9e17d35 took 174.5 CPU minutes and 26 min 6 s. The same run with two more simulations beside it took 211.3, because its Newton iterations cost up to twice as much, so the margin is thin. A longer step limit moves the accuracy figure by 0.2 points, so it is not a way to buy more.

**A sequencer latch flipped within one step.** In the tone run at ff_hot the latch that holds divided fell from 2.02 V to 0.08 V within one 0.3 ns step at 13.547 us, with its gate window closed and its input steady, while ph0, ph4 and the detect window switched at the same instant. det missed a toggle, one detector cycle held three clk_out periods, and the loop took a sample of the wrong length (19.7% peak). With a 0.15 ns step limit the same deck has no bad cycle. A smaller step limit for every whole-circuit run did not fit the CPU budget; a relative tolerance of 1e-4 at the same limit held the latch (0.238%) for 1.5 times the CPU. The whole-circuit decks now run with Gear, KLU, reltol=1e-4 and a 0.6 ns step limit, set once in benches/harness.inc, which agrees with the 0.3 ns limit within 0.05 points (runs/convergence), and the accuracy, line and tone decks start the integrator near its lock point from values written in benches/near_lock.inc to pay for it.

**Windows that opened before vcmi had settled.** vcmi sits behind a 3.6 pF filter pair on its 0.55 Mohm source, 4 us at tt and longer at -40 C, and the input common-mode loop follows it. With a 1 us power-up vcmi was still 150 mV low at 4 us, so accuracy, line and tone windows opening at 4.5 us read a loop still drifting: 0.25 points inside the tt accuracy window, 0.5 points in mismatch sample 6, and a zero-tone baseline of 0.134% at tt. These decks now hold the supply from t = 0 and start from the operating point with en low, with the integrator's locked charge and the CMFB node written in benches/near_lock.inc, so vcmi and the common-mode loop start where they settle.

**Mismatch samples started far from lock.** In the first settled-start decks the integrator inputs were left free in the operating point. In a mismatch sample the common-mode sinks and sources do not match, and against the pseudo-resistors they set the inputs wherever their difference takes them: 0.42 V apart and 178 mV low in sample 6. When the operating point was released the integrator pulled its inputs together through Cint and moved the control by 0.44 V, so samples 6 and 7 started 148% and 51% off and read +1.39% and -1.36% in a 4 to 7 us window (CI run of commit 937c497). The operating point now holds the inputs at half the supply, where vcmi sits, and the accuracy window is 6.5 to 9.5 us, since a sample still starts up to 15% off.

**Input common mode judged before it settled.** The lock bench read the input common mode in its final window, 10 us after a 10 us power-up, where the common-mode loop was still following vcmi up its 4 us filter. The row is now judged in the accuracy window, which starts settled: 10.9 mV at tt in its 6.5 to 9.5 us window, against 12.0 mV settled. A first reading of the traces averaged the saved points rather than time; the simulator saves many more points around each transfer, where the inputs jump, and that average read about 29 mV. Time averages are the ones recorded.

## Benches

**Measures evaluated twice.** Lines `.meas tran NAME param=...` outside the control block were evaluated again after the control block's transient, and the second pass failed in every run. The whole-circuit benches now measure and compute inside the control block.

**Temperature sweep decks broken.** The sweep's own decks dropped every `.ends` with the final `.end`, and ran without the kit's HSPICE compatibility mode, which signoff sets only in its own run folder. The sweep now keeps `.ends` and copies the kit's spinit into each deck's folder.

**Integrator margins read in a state that never transfers.** The ota bench held cm1 low and cm2 high, which hangs the refresh capacitors on the virtual grounds and the CMFB sampling capacitors on the outputs, while xfer is high only inside cm1. The feedback factor was about 0.73 instead of 0.79, and at the ss, 125 C crossing the common-mode phase of -442 degrees was printed as a margin of -262 degrees. The bench now holds the transfer state (cm1 high, cm2 low, xfer high, benches/transfer_state.inc), wraps the phase before it reads a margin and takes the last falling crossing of the return ratio, above the CMFB node's notch near 30 Hz. The ota_step bench steps the integrator in the same state.

**Lock bench cut too short.** With the converged setting the lock bench was first cut to 23 us, with its final window ending at 19 us. At ss_cold the frequency was still drifting there, which biased the loop-gain fit of the kick that followed. The bench is back to 30 us with the final window from 20.5 to 26 us and the kick at 26 us.

**Coincident source edges.** Stand-in pulse sources with edges at the same instant stopped the transfer bench with "timestep too small". The CMFB clocks now lag by 1 ns, as they do from their own gates.

## Build

**Layout drawn over an old cell.** Each layout script opens its cell with Magic's load, which reads the cell that an earlier run saved in build/layout. With the Cint array cut from four rows to three, `make` drew the new array over the old one, and the extracted integrator still held 24 Cint units, so a set of whole-circuit runs simulated the old array. The rule now deletes the block's saved cell before Magic runs. A clean clone, as in CI, was never affected.

