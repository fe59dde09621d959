# bhisti-clock

bhisti-clock is a 4.0 MHz reference clock for a microcontroller, built as SKY130 hard IP. It holds its frequency while the CPU puts 100 mV of ripple on the shared supply and ground, and it needs no bandgap, no regulator and no decoupling capacitor.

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

Every figure below is from the schematic, in the CI run of commit 14c16c9 (`signoff run signoff/bhisti_clock.toml` in a clean clone, 2026-12-23, ending SIGNOFF OPEN), which doc/datasheet.md records with every corner and sample. Nothing is drawn or extracted yet, and the real-number model is not built. Misses are in bold and stand in signoff/pending with their reasons. (n.c.) marks a figure that moved by more than 0.05 points when the step limit was halved (runs/convergence), so it does not count as converged even where it meets its limit; ss_cold was not rerun at the halved step. frequency_typical and period_accuracy are converged at tt and ff_hot.

| Row | Limit | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|---|
| frequency_typical | 3.96 min, 4.04 max | 4.004 |  |  | MHz |
| period_accuracy | -1 min, 1 max | -0.0994 | 0.109 | -0.0651 | % |
| period_accuracy_mismatch | -1 min, 1 max | -0.512 to 0.275 |  |  | % |
| line_regulation | -0.5 min, 0.5 max | -0.0495 | -0.181 | -0.0171 | % |
| supply_tone | 1 max | 0.480 | 0.812 | 0.319 (n.c.) | % |
| ground_tone | 1 max | 0.395 (n.c.) | 0.789 | 0.350 (n.c.) | % |
| power | 150 max | 104.9 |  |  | uW |
| startup | 50 max | 0.567 | 2.57 | 10.8 | us |
| reference_startup | 95 min, 105 max | 100 to 100 | 99.99 to 100 | 100 to 100 | % |
| ota_phase_margin | 55 min | 88.3 | 100.4 | 87.5 | deg |
| cmfb_phase_margin | 45 min | 85.9 | 89.1 | 85.8 | deg |
| model_agreement | -0.3 min, 0.3 max | not built | not built | not built | % |
| sequencer_bench | 0 max | not built | not built | not built |  |
| sequencer_reset | 0 max | not built | not built | not built |  |
| flow_violations | 0 max | not built | not built | not built |  |
| setup_slack | 0 min | not built | not built | not built | ns |
| hold_slack | 0 min | not built | not built | not built | ns |
| jitter (stretch) | 0.1 max | **0.335** | **0.250** | **0.320** | % |
| temperature (stretch) | 1 max | **5.14** |  |  | % |
| lock_reaches_reference | -1 min, 1 max | -0.0596 | 0.0371 | -0.0591 | % |
| tone_baseline | -0.05 min, 0.05 max | **0.140** (n.c.) | **-0.190** | **0.136** (n.c.) | % |
| plate_balance | -0.2 min, 0.2 max | 0.103 | 0.0815 | 0.131 | % |
| transfer_charge | 75 min | 97.1 | 96.0 | 80.4 | % |
| driver_headroom | 50 min | 82.7 | 65.9 | 75.7 | mV |
| vco_latched_start | 1 min | 1 | 1 | 1 |  |
| vco_ramp_start | 1 min | 1 | 1 | 1 |  |
| input_common_mode | -25 min, 25 max | **61.0** | **83.7** | **81.2** | mV |
| bad_cycles_accuracy | 0 max | 0 | **1** | **1** |  |
| bad_cycles_lock | 0 max | 0 | 0 | **1** |  |
| bad_cycles_line | 0 max | 0 | **1** | **1** |  |
| bad_cycles_tone | 0 max | 0 | **1** | 0 |  |

The period error is taken against 2 ln2 Rref Cref from a replica leg and Cref half in the same deck, drawn with mult raised so that they carry no mismatch, so a sample's own mismatch counts as error. Frequency is the clk_out period averaged over whole detector cycles (two VCO periods). Tone and start-up figures use single detector cycles, so they also show the 0.15 to 0.3% alternation between the two detector polarities that the loop leaves when it is locked.

How the whole-circuit runs are made: the sequencer's kit cells run extracted (junctions and wiring, written by `signoff extract`), the benches integrate with Gear at a 0.3 ns step limit, and each whole-circuit bench counts the detector cycles after its supply ramp that do not hold exactly two clk_out periods, and det edges that fall off the clk_out edges (rows bad_cycles_*, at most 0). `make convergence` reruns the accuracy and tone decks at tt and ff_hot with the step limit halved and records them in runs/convergence/, where a figure counts as converged if it moves by less than 0.05 percentage points.

Known limits of this release:
- The loop gain a detector cycle is about 1, so locked detector cycles alternate by 0.15 to 0.3% between the two polarities (tone_baseline, loop_gain in signoff/pending). Single-cycle figures (tone, start-up) carry that alternation, and all tone figures but the supply tone at tt move by more than 0.05 points when the step limit is halved (runs/convergence).
- At ss_cold a det edge falls off the clk_out edges once, 0.13 us after the supply ramp while the ring starts, and at ff_hot the divider misses or doubles one step in some runs (once in the 40 us lock run with the loop locked); tt shows none. Whether the ff_hot steps are the simulator's or the restorers' slow edges is not settled (bad_cycles_* and restorer_duty in signoff/pending).
- The integrator's input common mode is still settling at the end of the lock bench (input_common_mode).
- CPU ripple in step with clk_out shifts the locked period (+1.28% for 100 mVpp at clk_out, +0.73% at half of it, at tt on the schematic: runs/crossings/ripple_clk_tt.txt and ripple_half_tt.txt, made by `make crossings` at commit bd31ef1).
- The frequency follows the resistor's temperature coefficient (stretch row temperature), and the period jitter estimate is 0.25 to 0.34% (stretch row jitter), dominated by the driver's header current noise.

## Using it

Two commands on a fresh machine of the project's kind:

```
make sim     # builds everything and runs the accuracy bench at the typical corner
make test    # builds everything from source, runs the measurement tests, then signoff on every configuration
```

CI runs `.ci/run`, which installs what the build uses and calls `make test`.

The project needs `signoff`, the sign-off tool installed on these machines, together with ngspice, xschem, Yosys and the sky130A kit under PDK_ROOT. Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off. `SIGNOFF OPEN` means that every item that failed stands in signoff/pending with its reason, which CI prints.

`make convergence` reruns the accuracy and tone decks with the step limit halved (see Results). `make crossings` runs the block benches at the corners that the specification's ranges allow beyond the locked three, the synchronous ripple runs and the 1 ms start-up, and records what they print under runs/crossings/.

## Layout of the tree

| Folder | Contents |
|---|---|
| xschem/ | leaf cells |
| spice/ | the top level |
| rtl/, scripts/, tools/verilog_to_spice.py | the sequencer and its synthesis to a SPICE netlist |
| benches/ | ngspice testbenches |
| tools/ | the clock measurement, the temperature sweep and the CPU time table |
| tests/ | tests of the measurement code, and the planted faults in tests/faults/ |
| signoff/ | the configuration, the locked limits and the list of open items |
| crossings/ | the configuration of the runs outside CI |
| doc/ | the design review and the failure log |
| runs/ | recorded CPU times and the runs outside CI |
