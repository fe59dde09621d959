# Design failures

Each entry is a failure met while building the first cut, with its cause and the fix that went in. All of them were seen on schematics.

## Reference (bhisti_bias)

**Line sensitivity of the plain beta multiplier.** The reference current moved 5% between 1.62 and 1.98 V because the drain of the NMOS mirror followed VDD. A cascode on that mirror, a separate replica branch for pcas (to keep headroom at ss, -40 C) and a PMOS cascode fixed it; the current now moves 0.25 to 0.45% over the supply range.

**Start-up stopped by the new cascode.** With the PMOS cascode added, pcas rose with its replica branch and held the cascode off, so 29 uA flowed in the start-up path and the core never started. A second start-up pull-down on pcas fixed it.

**Supply tone through the start-up device.** The large gate of the start-up pull-up on vcm coupled VDD into the reference current (4.7%/V at 100 kHz). A current-limiting stack gated from VSS, a small gate on vcm and a narrower cascode brought it to 1.8%/V.

**Model error on a long narrow PMOS.** A pfet_01v8 of W=0.42, L=20 is a fatal model error at ss, -40 C in plain ngspice (negative Pclm). Two L=10 devices in series replace it.

## Sequencer (bhisti_seq)

**Detect window 0.2% long at ss, -40 C.** det was taken from the divider's Q through an extra inverter, which delayed one window edge more than the other. The flip-flop now holds det itself, so both edges leave one Q pin through one buffer (+0.056% at ss, -40 C).

**Isolation cells in the mapped netlist.** abc mapped ordinary logic to sky130_fd_sc_hd__lpflow_isobufsrc cells. The synthesis script excludes the lpflow cells.

## Period detector (bhisti_pd)

**Series rail switches too resistive.** Stacking a pol device and a det device in each rail path gave 0.22% of 2 Rref. Each path now has one rail device, and pol steers det onto its gate.

**Far-end capacitance too large.** Once the rail switches met 0.1%, the far-end capacitance exceeded 0.7 of the plate capacitance. Off dummy switches on the plates restore the balance in place of a far-end trim capacitor.

**PMOS leakage at ff, 125 C.** A pfet_01v8 at L=0.15 leaks 224 nA/um there. The rail switch put 3.4 uA into the floating far end, a 67 mV start error and about 2.4% of period. Every PMOS on a plate or far end is now L=0.25 (0.04 nA/um).

**Transfer switches at threshold.** Body effect at VDD/2 brought 4 um lvt transfer switches to threshold at ss, -40 C, and only 64% of the charge moved. They are now 16 um wide (90%).

## Integrator (bhisti_ota)

**Slewing at 12 uA.** A 12 uA OTA could not move a 2 pF sample in 94 ns (52% moved at ss, -40 C). The OTA now draws 27 uA, which moves about 89% of a 210 mV sample in the slot and 96% or more of a 90 to 150 mV one.

## Benches

**Measures evaluated twice.** Lines `.meas tran NAME param=...` outside the control block were evaluated again after the control block's transient, and the second pass failed in every run. The whole-circuit benches now measure and compute inside the control block.

**Coincident source edges.** Stand-in pulse sources with edges at the same instant stopped the transfer bench with "timestep too small". The CMFB clocks now lag by 1 ns, as they do from their own gates.
