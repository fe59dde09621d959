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
| VCO | bhisti_vco | xschem/bhisti_vco.sch, with bhisti_vco_stage and bhisti_vco_restorer |
| sequencer | bhisti_seq | rtl/bhisti_seq.sv, synthesised to sky130_fd_sc_hd |
| top | bhisti_clock (VDD VSS en clk_out) | spice/bhisti_clock.spice |

en high runs the clock. en low holds the sequencer in reset with every detector switch open and clk_out low. clk_out is specified into a sky130_fd_sc_hd__clkbuf_8 input plus 100 fF.

## Results

Every figure below is from the clean-clone CI run of commit 5b203f7 (`bash .ci/run` with an empty HOME, 2026-12-24, ending SIGNOFF PASS for bhisti_clock, bhisti_pd and bhisti_ota, with every planted fault caught), which doc/datasheet.md records with every corner and sample, with its plots. The detector (bhisti_pd) and the integrator (bhisti_ota) ran from their extracted Magic layouts; the reference, driver, ring and sequencer ran from schematics, with the kit cells extracted. model_agreement compares the real-number model (model/bhisti_clock_model.sv), whose parameters come from block runs made by the model bench at the same corner, with a short whole-circuit lock on transistors. The sequencer testbench runs in Icarus on the RTL and on the synthesised netlist, and the flow figures are the stock OpenROAD flow's netlist timed at the slow and fast Liberty corners. Misses are in bold; the stretch rows are aims beyond the specification's binding rows, and the jitter row is an estimate from .noise, since ngspice's devices are silent in transient. The step-halving record under runs/convergence, rerun on this release's sequencer, shows every whole-circuit percentage figure within 0.05 points at tt, ss_cold and ff_hot, with no bad detector cycle. The table below is written by `tools/datasheet.py --summary tt,ss_cold,ff_hot` from that run.

| Row | Limit | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|---|
| frequency_typical | at least 3.96, at most 4.04 | 4.006 |  |  | MHz |
| period_accuracy | at least -1, at most 1 | -0.1488 | -0.03281 | -0.1315 | % |
| period_accuracy_mismatch | at least -1, at most 1 | -0.2904 to 0.01704 |  |  | % |
| line_regulation | at least -0.5, at most 0.5 | -0.01728 | -0.07913 | -0.03079 | % |
| supply_tone | at most 1 | 0.3766 | 0.6178 | 0.2796 | % |
| ground_tone | at most 1 | 0.3809 | 0.5101 | 0.2627 | % |
| power | at most 150 | 141.3 |  |  | uW |
| startup | at most 50 | 1.063 | 0.392 | 0.3449 | us |
| reference_startup | at least 95, at most 105 | 100 / 100 | 99.99 / 100 | 100 / 100 | % |
| ota_phase_margin | at least 55 | 88.62 | 96.78 | 87.92 | deg |
| cmfb_phase_margin | at least 45 | 95.48 | 98.96 | 94.48 | deg |
| model_agreement | at least -0.3, at most 0.3 | -0.02858 | -0.03387 | -0.04498 | % |
| sequencer_bench | at most 0 | 0 |  |  |  |
| sequencer_reset | at most 0 | 0 |  |  |  |
| flow_violations | at most 0 | 0 |  |  |  |
| setup_slack | at least 0 | 36.52 |  |  | ns |
| hold_slack | at least 0 | 12.63 |  |  | ns |
| jitter (stretch) | at most 0.1 | **0.2796** | **0.232** | **0.2387** | % |
| temperature (stretch) | at most 1 | **5.69** |  |  | % |
| lock_reaches_reference | at least -1, at most 1 | -0.1486 | -0.006186 | -0.1245 | % |
| tone_baseline | at least -0.05, at most 0.05 | 0.03713 | -0.03625 | -0.02897 | % |
| plate_balance | at least -0.2, at most 0.2 | 0.03863 | 0.0002437 | 0.06811 | % |
| plate_coupling | at most 0.1 | 0.0769 | 0.06647 | 0.08921 | % |
| transfer_charge | at least 75 | 91.03 | 94.07 | 82.47 | % |
| driver_headroom | at least 50 | 110.4 | 72.47 | 70.2 | mV |
| vco_latched_start | at least 1 | 1 | 1 | 1 |  |
| vco_ramp_start | at least 1 | 1 | 1 | 1 |  |
| vco_duty | at least 45, at most 55 | 49.26 | 47.73 | 49.73 | % |
| input_common_mode | at least -25, at most 25 | 10.64 | 11.97 | 10.88 | mV |
| loop_gain | at least 0.2, at most 0.5 | 0.437 | 0.3143 | 0.398 |  |
| locked_control | at least -0.375, at most 0.375 | -0.131 | 0.007055 | -0.04633 | V |
| vco_relative_gain | at least 0.85, at most 1.74 | 1.648 | 1.388 | 1.387 | 1/V |
| sequencer_netlist_bench | at most 0 | 0 |  |  |  |
| bad_cycles_accuracy | at most 0 | 0 | 0 | 0 |  |
| bad_cycles_lock | at most 0 | 0 | 0 | 0 |  |
| bad_cycles_line | at most 0 | 0 | 0 | 0 |  |
| bad_cycles_tone | at most 0 | 0 | 0 | 0 |  |

The period error is taken against 2 ln2 Rref Cref from a replica leg and Cref half in the same deck, drawn with mult raised so that they carry no mismatch, so a sample's own mismatch counts as error. Frequency is the clk_out period averaged over whole detector cycles (two VCO periods). Tone and start-up figures use single detector cycles.

How the whole-circuit runs are made: the sequencer's kit cells run extracted (junctions and wiring, written by `signoff extract`), the detector and integrator run from their extracted layouts, and every whole-circuit deck integrates with Gear, KLU and reltol=1e-4 at a 0.6 ns step limit (benches/harness.inc), the setting that the step-halving record under runs/convergence shows converged within 0.05 points at tt, ss_cold and ff_hot. Each whole-circuit bench counts the detector cycles after en rises that do not hold exactly two clk_out periods, and det edges that fall off the clk_out edges (rows bad_cycles_*, at most 0). The accuracy, line and tone decks hold the supply from t = 0 and start from the operating point with en low and the integrator near its lock point (benches/near_lock.inc), raise en at 0.2 us and print the worst single cycle of each window; the lock bench starts from a 10 us supply ramp with en ramped with it, and ends with a 0.1 pC step into the locked integrator, whose decay gives the loop gain.

Extraction's own error: Magic still counts the metal4 over each Cref unit's one contact as plate-to-plate capacitance, about 0.5 fF over the four units, which silicon does not have, so the runs read the period about 0.026% long. The plates bench prints all that extraction adds between the plates beyond the kit's units (row plate_coupling, at most 0.1%), and the far end is balanced against the physical plate capacitance alone.

Known limits of this release:
- CPU ripple in step with clk_out shifts the locked period (+1.28% for 100 mVpp at clk_out, +0.73% at half of it, at tt on schematics, runs/crossings, commit bd31ef1; not rerun with this release).
- CI took 152.1 CPU minutes and 41 min 9 s on this 8-core machine with signoff at four runs at once (commit 5b203f7, runs/ci_time.md), within the 180-minute limit but well over the 30 minutes aimed at. Six runs at once gave 28 min 59 s and 32 min 14 s for lighter runs but 165.1 and 187.1 CPU minutes, so the two aims cannot both be held with these runs (ci_budget in signoff/pending, runs/attempts/ci_budget.md, five attempts).
- The model's peak deviation under a 100 kHz tone reads about a quarter below the transistors' (doc/datasheet.md, section Real-number model). Its sweep from 10 kHz to 1 MHz shows the shape over the tone frequency; the judged tone figures are the transistors'. The deviation grows with the tone frequency up to the detector rate: at 1 MHz the model reads 0.63 to 1.44% on VDD (1.44% at ss_cold), above the 1% that the specification sets at 100 kHz, and the transistors may read higher still.
- The locked frequency alternates from one detector cycle to the next by about 0.05% of the period peak to peak at tt, from what remains of the polarity asymmetry (tone_baseline reads 0.037% against its 0.05%).
- The frequency follows the resistor's temperature coefficient (stretch row temperature, 5.7% over -40 to 125 C), and the period jitter estimate is 0.23 to 0.28% (stretch row jitter), dominated by the driver's header current noise.

## Using it

Two commands on a fresh machine of the project's kind:

```
make sim     # builds everything and runs the accuracy bench at the typical corner
make test    # builds everything from source, runs the measurement tests, then signoff on every configuration
```

CI runs `.ci/run`, which installs what the build uses and calls `make test`.

The project needs `signoff`, the sign-off tool installed on these machines, together with ngspice, xschem, Magic, KLayout, Netgen, Yosys, Icarus Verilog, OpenROAD with its flow under FLOW_HOME, Python's matplotlib and the sky130A kit under PDK_ROOT. Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off. `SIGNOFF OPEN` means that every item that failed stands in signoff/pending with its reason, which CI prints.

`make datasheet RUN_NAME="..."` writes doc/datasheet.md and its plots from the last whole signoff run in build/signoff. `make convergence` reruns the accuracy, lock, line and tone decks at tt, ss_cold and ff_hot beside copies with the step limit halved, and records what they print under runs/convergence. `make crossings` runs the block benches at the corners that the specification's ranges allow beyond the locked three, the restart run, the synchronous ripple runs and the 1 ms start-up, and records what they print under runs/crossings/.

## Layout of the tree

| Folder | Contents |
|---|---|
| xschem/ | leaf cells, with the ring's stage and restorer as subcells of bhisti_vco |
| layout/ | Magic scripts of the drawn detector and integrator (doc/bhisti_pd_layout.png, doc/bhisti_ota_layout.png, made by tools/layout_png.py) |
| spice/ | the top level |
| rtl/, scripts/, tools/verilog_to_spice.py | the sequencer and its synthesis to a SPICE netlist |
| model/ | the real-number model, its testbench and the ring of real-number phases |
| flow/, tools/flow_seq.py | the sequencer through the stock OpenROAD flow |
| benches/ | ngspice testbenches |
| tools/ | the clock measurement, the temperature sweep, the model bench, the logic bench, the datasheet and its plots, the step-halving table, the CPU time table and the cost of whole-circuit runs side by side |
| tests/ | tests of the measurement code, and the planted faults in tests/faults/ |
| signoff/ | the configuration, the locked limits and the list of open items |
| crossings/ | the configuration of the runs outside CI |
| doc/ | the datasheet (generated, with its front page in doc/datasheet_front.md), its plots, the design review and the failure log |
| runs/ | recorded CPU times and the runs outside CI |
