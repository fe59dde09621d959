# Input common mode from a settled start

The accuracy deck of commit 937c497 at tt, run for 14 us instead of 7 with inp, inn and vcmi written out (`signoff sim signoff/bhisti_clock.toml accuracy --corner tt --samples 0`, detector and integrator extracted, 2026-12-24). The figure is the time average of (inp + inn)/2 - vcmi over each microsecond; the deck's own measure over 4 to 7 us read 9.65 mV, the same as the time average of the written trace.

| Window | Input common mode against vcmi |
|---|---|
| 0 to 1 us | -5.72 mV |
| 1 to 2 us | -3.56 mV |
| 2 to 3 us | +1.79 mV |
| 3 to 4 us | +5.87 mV |
| 4 to 5 us | +8.42 mV |
| 5 to 6 us | +9.83 mV |
| 6 to 7 us | +10.69 mV |
| 7 to 8 us | +11.21 mV |
| 8 to 9 us | +11.53 mV |
| 9 to 10 us | +11.73 mV |
| 10 to 11 us | +11.86 mV |
| 11 to 12 us | +11.94 mV |
| 12 to 13 us | +11.97 mV |
| 13 to 14 us | +11.99 mV |

en rises at 0.2 us; the operating point before it, with no transfer, has the inputs near vcmi, and the detector's transfers then lift them to a settled 12.0 mV with a time constant of about 2 us. The input_common_mode row (within 25 mV) reads the 4 to 7 us average, about 2 mV short of the settled value at tt.

An average over the saved points, instead of over time, read about 29 mV: ngspice saves many more points around each transfer, where the inputs jump. Only time averages are used.
