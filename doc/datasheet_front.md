# bhisti-clock datasheet

bhisti-clock is a 4.0 MHz reference clock for a microcontroller, delivered as SKY130 hard IP. It holds its frequency under a 100 mVpp, 100 kHz tone on the shared supply or ground, but ripple in step with clk_out shifts the locked period (+1.28% for 100 mVpp at tt, a listed miss), and it needs no bandgap, no regulator and no decoupling capacitor.

A ring VCO is frequency-locked to the zero-crossing time of a differential RC. Each detector cycle resets the reference capacitor Cref to -VDD and charges it toward +VDD through two res_high_po legs, so it crosses zero after 2 ln2 Rref Cref whatever the supply. A switched-capacitor integrator steers the ring's current until the VCO period equals that time (250 ns at tt, 27 C). Everything in the signal path is differential, so supply and ground ripple appear as common mode.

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

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V, shared with the CPU, no decoupling needed |
| VSS | supply | ground, shared with the CPU |
| en | input | high runs the clock; low holds the sequencer in reset with every detector switch open and clk_out low |
| clk_out | output | 4.0 MHz at tt, specified into a sky130_fd_sc_hd__clkbuf_8 input plus 100 fF |

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 125 C |
| Supply and ground ripple | 100 mVpp each, as a 100 kHz tone; ripple in step with clk_out fails (see Misses) |
| Corners signed off | tt (1.80 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C), ff_hot (ff, 1.98 V, 125 C, low R and C) |

The first detector cycle after en rises is a reset alone, so a charge left on Cref is never transferred. The frequency is within 1% of its locked value a few microseconds after a 10 us supply ramp ends.

## Reading the figures

Every row below gives its limit, its figure at each corner or mismatch sample and the netlist each block of its bench ran from. The jitter and temperature rows are stretch rows, aims beyond the binding rows that are printed and gate nothing. The jitter figure is an estimate from .noise, because ngspice's devices are silent in transient.
