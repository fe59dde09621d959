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

RESULTS_TABLE

## Using it

Two commands on a fresh machine of the project's kind:

```
make sim     # builds everything and runs the accuracy bench at the typical corner
make test    # builds everything from source, runs the measurement tests, then signoff on every configuration
```

CI runs `.ci/run`, which installs what the build uses and calls `make test`.

The project needs `signoff`, the sign-off tool installed on these machines, together with ngspice, xschem, Yosys and the sky130A kit under PDK_ROOT. Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off. `SIGNOFF OPEN` means that every item that failed stands in signoff/pending with its reason, which CI prints.

`make crossings` runs the block benches at the corners that the specification's ranges allow beyond the locked three, the synchronous ripple runs and the 1 ms start-up, and records what they print under runs/crossings/.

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
