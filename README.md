# bhisti-clock

bhisti-clock is a 4.0 MHz reference clock for a microcontroller, built as SKY130 hard IP. It holds its frequency within the specification while the CPU puts 100 mV of ripple on the shared supply and ground, and it needs no bandgap, no regulator and no decoupling capacitor. The exception is ripple in step with clk_out itself, which a CPU clocked by this IP makes: it shifted the locked period by +1.28% for 100 mVpp at tt in the last run of that case (runs/crossings, commit bd31ef1, not rerun with this release), because the reset stores the rail at the same phase every cycle, and it stands as a listed miss in signoff/pending (ripple_at_clk_out).

A ring VCO is frequency-locked to the zero-crossing time of a differential RC. Each detector cycle resets a capacitor Cref to -VDD and charges it toward +VDD through two res_high_po legs, so it crosses zero after 2 ln2 Rref Cref whatever the supply. A switched-capacitor integrator compares the sampled voltage with its own differential zero and steers the ring's current until the VCO period equals that time:

T = 2 ln2 Rref Cref (250 ns at tt, 27 C)

Everything in the signal path is differential, so supply and ground ripple appear as common mode. The technique follows the ISSCC 2015 paper "A 4.7MHz 53uW Fully Differential CMOS Reference Clock Oscillator with -22 dB Worst-Case PSNR for Miniaturized SoCs" (Fig. 5.10.1 to 5.10.3).

## Block diagram

```
                 +--------+  nbias ncas pbias pcas vcm vcmi
  VDD, VSS ----->|  bias  |--------------------------------------------+
                 +--------+                                            |
 +-----------+  inp,inn  +-----------+  ctlp,ctln  +-----------+  vregp,vregn  +-----------+
 |    pd     |---------->|    ota    |------------>|  driver   |-------------->|    vco    |
 | Rref Cref |           | Cint CMFB |             | header    |               | ring and  |
 +-----------+           +-----------+             | footer    |               | restorers |
       ^                       ^                   +-----------+               +-----------+
       | det rst xfer pol      | cm1 cm2                                             | ph[7:0]
       |               +---------------+                                             |
       +---------------|      seq      |<--------------------------------------------+
                       | sky130_fd_sc  |------> clk_out
                       +---------------+<------ en
```

| Block | Cell | Source |
|---|---|---|
| reference | bhisti_bias | xschem/bhisti_bias.sch |
| period detector | bhisti_pd | xschem/bhisti_pd.sch |
| integrator | bhisti_ota | xschem/bhisti_ota.sch |
| ring driver | bhisti_driver | xschem/bhisti_driver.sch |
| VCO | bhisti_vco | xschem/bhisti_vco.sch |
| sequencer | bhisti_seq | rtl/bhisti_seq.sv, synthesised to sky130_fd_sc_hd |
| top | bhisti_clock (VDD VSS en clk_out) | spice/bhisti_clock.spice |

en high runs the clock. en low holds the sequencer in reset with every detector switch open and clk_out low. clk_out is specified into a sky130_fd_sc_hd__clkbuf_8 input plus 100 fF.

## Results

Every figure below is from the clean-clone CI run of commit a71d5bd (`bash .ci/run` with an empty HOME, 2026-12-24, ending SIGNOFF OPEN for bhisti_clock and SIGNOFF PASS for bhisti_pd and bhisti_ota; its analog figures equal those of commit 921d76c), which doc/datasheet.md records with every corner and sample. The detector (bhisti_pd) and the integrator (bhisti_ota) ran from their extracted Magic layouts; the reference, driver, ring and sequencer ran from schematics, with the kit cells extracted. The real-number model is not built. The sequencer testbench runs in Icarus on the RTL and on the synthesised netlist, and the flow figures are the stock OpenROAD flow's netlist timed at the slow and fast Liberty corners. Misses are in bold and stand in signoff/pending with their reasons; the stretch rows are aims beyond the specification's binding rows. The step-halving record under runs/convergence shows every whole-circuit percentage figure within 0.05 points at tt, ss_cold and ff_hot, with no bad detector cycle.

| Row | Limit | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|---|
| frequency_typical | 3.96 min, 4.04 max | 4.006 |  |  | MHz |
| period_accuracy | -1 min, 1 max | -0.1499 | -0.02761 | -0.1309 | % |
| period_accuracy_mismatch | -1 min, 1 max | -0.3088 to 0.01121 |  |  | % |
| line_regulation | -0.5 min, 0.5 max | -0.01906 | -0.08144 | -0.02796 | % |
| supply_tone | 1 max | 0.378 | 0.6178 | 0.2799 | % |
| ground_tone | 1 max | 0.3794 | 0.5092 | 0.2618 | % |
| power | 150 max | 141.1 |  |  | uW |
| startup | 50 max | 1.282 | 0.392 | 0.121 | us |
| reference_startup | 95 min, 105 max | 100 / 100 | 99.99 / 100 | 100 / 100 | % |
| ota_phase_margin | 55 min | 88.62 | 96.78 | 87.92 | deg |
| cmfb_phase_margin | 45 min | 95.48 | 98.96 | 94.48 | deg |
| model_agreement | -0.3 min, 0.3 max | not built | not built | not built | % |
| sequencer_bench | 0 max | 0 |  |  |  |
| sequencer_reset | 0 max | 0 |  |  |  |
| flow_violations | 0 max | 0 |  |  |  |
| setup_slack | 0 min | 36.51 |  |  | ns |
| hold_slack | 0 min | 0.8302 |  |  | ns |
| jitter (stretch) | 0.1 max | **0.2796** | **0.232** | **0.2387** | % |
| temperature (stretch) | 1 max | **5.694** |  |  | % |
| lock_reaches_reference | -1 min, 1 max | -0.1482 | -0.002407 | -0.1272 | % |
| tone_baseline | -0.05 min, 0.05 max | 0.0374 | -0.03549 | -0.02899 | % |
| plate_balance | -0.2 min, 0.2 max | 0.03863 | 0.0002437 | 0.06811 | % |
| plate_coupling | 0.1 max | 0.0769 | 0.06647 | 0.08921 | % |
| transfer_charge | 75 min | 91.03 | 94.07 | 82.47 | % |
| driver_headroom | 50 min | 110.4 | 72.47 | 70.2 | mV |
| vco_latched_start | 1 min | 1 | 1 | 1 |  |
| vco_ramp_start | 1 min | 1 | 1 | 1 |  |
| vco_duty | 45 min, 55 max | 49.26 | 47.73 | 49.73 | % |
| input_common_mode | -25 min, 25 max | 10.85 | 11.85 | 10.84 | mV |
| loop_gain | 0.2 min, 0.5 max | 0.4474 | 0.3138 | 0.3901 |  |
| locked_control | -0.375 min, 0.375 max | -0.131 | 0.007019 | -0.04634 | V |
| bad_cycles_accuracy | 0 max | 0 | 0 | 0 |  |
| bad_cycles_lock | 0 max | 0 | 0 | 0 |  |
| bad_cycles_line | 0 max | 0 | 0 | 0 |  |
| bad_cycles_tone | 0 max | 0 | 0 | 0 |  |
| sequencer_netlist_bench | 0 max | **1699** |  |  |  |

The period error is taken against 2 ln2 Rref Cref from a replica leg and Cref half in the same deck, drawn with mult raised so that they carry no mismatch, so a sample's own mismatch counts as error. Frequency is the clk_out period averaged over whole detector cycles (two VCO periods). Tone and start-up figures use single detector cycles.

How the whole-circuit runs are made: the sequencer's kit cells run extracted (junctions and wiring, written by `signoff extract`), the detector and integrator run from their extracted layouts, and every whole-circuit deck integrates with Gear, KLU and reltol=1e-4 at a 0.6 ns step limit (benches/harness.inc), the setting that the step-halving record under runs/convergence shows converged within 0.05 points at tt, ss_cold and ff_hot. Each whole-circuit bench counts the detector cycles after en rises that do not hold exactly two clk_out periods, and det edges that fall off the clk_out edges (rows bad_cycles_*, at most 0). The accuracy, line and tone decks hold the supply from t = 0 and start from the operating point with en low and the integrator near its lock point (benches/near_lock.inc), raise en at 0.2 us and print the worst single cycle of each window; the lock bench starts from a 10 us supply ramp with en ramped with it, and ends with a 0.1 pC step into the locked integrator, whose decay gives the loop gain.

Extraction's own error: Magic still counts the metal4 over each Cref unit's one contact as plate-to-plate capacitance, about 0.5 fF over the four units, which silicon does not have, so the runs read the period about 0.026% long. The plates bench prints all that extraction adds between the plates beyond the kit's units (row plate_coupling, at most 0.1%), and the far end is balanced against the physical plate capacitance alone.

Known limits of this release:
- The synthesised sequencer netlist, which the whole-circuit runs use, breaks the reset-first rule when en rises in the ph0 step: its run latch takes en as data with a gate closed by en (row sequencer_netlist_bench, 1699 failures in the testbench; the RTL passes). The RTL should instantiate the kit latch for run, as it does the windows.
- CPU ripple in step with clk_out shifts the locked period (+1.28% for 100 mVpp at clk_out, +0.73% at half of it, at tt on schematics, runs/crossings, commit bd31ef1; not rerun with this release).
- The last CI run took 165.1 CPU minutes and 28 min 59 s on this 8-core machine with signoff at six runs at once (commit d5df8dc, runs/ci_time.md), within the 180-minute limit, but the next quiet run of the same decks with the logic and flow benches (commit 2952dfb) took 187.1 CPU minutes and 32 min 14 s, over it. Runs of the same decks at eight at once took 179.1 to 216.4 CPU minutes. The 150 CPU minutes and 25 minutes that would leave room for the model's bench are out of reach with these runs (ci_budget in signoff/pending, runs/attempts/ci_budget.md).
- The locked frequency alternates from one detector cycle to the next by about 0.05% of the period peak to peak at tt, from what remains of the polarity asymmetry (tone_baseline reads 0.037% against its 0.05%).
- The frequency follows the resistor's temperature coefficient (stretch row temperature, 5.7% over -40 to 125 C), and the period jitter estimate is 0.23 to 0.28% (stretch row jitter), dominated by the driver's header current noise.

## Using it

Two commands on a fresh machine of the project's kind:

```
make sim     # builds everything and runs the accuracy bench at the typical corner
make test    # builds everything from source, runs the measurement tests, then signoff on every configuration
```

CI runs `.ci/run`, which installs what the build uses and calls `make test`.

The project needs `signoff`, the sign-off tool installed on these machines, together with ngspice, xschem, Magic, KLayout, Netgen, Yosys and the sky130A kit under PDK_ROOT. Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off. `SIGNOFF OPEN` means that every item that failed stands in signoff/pending with its reason, which CI prints.

`make convergence` reruns the accuracy, lock, line and tone decks at tt, ss_cold and ff_hot beside copies with the step limit halved, and records what they print under runs/convergence. `make crossings` runs the block benches at the corners that the specification's ranges allow beyond the locked three, the restart run, the synchronous ripple runs and the 1 ms start-up, and records what they print under runs/crossings/.

## Layout of the tree

| Folder | Contents |
|---|---|
| xschem/ | leaf cells |
| layout/ | Magic scripts of the drawn detector and integrator (doc/bhisti_pd_layout.png, doc/bhisti_ota_layout.png, made by tools/layout_png.py) |
| spice/ | the top level |
| rtl/, scripts/, tools/verilog_to_spice.py | the sequencer and its synthesis to a SPICE netlist |
| benches/ | ngspice testbenches |
| tools/ | the clock measurement, the temperature sweep, the CPU time table and the cost of whole-circuit runs side by side |
| tests/ | tests of the measurement code, and the planted faults in tests/faults/ |
| signoff/ | the configuration, the locked limits and the list of open items |
| crossings/ | the configuration of the runs outside CI |
| doc/ | the design review and the failure log |
| runs/ | recorded CPU times and the runs outside CI |
