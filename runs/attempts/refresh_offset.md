# Mismatch samples before and after the offset-free input common mode

The eight fixed-seed mismatch samples at tt (row period_accuracy_mismatch), each the period error against 2 ln2 Rref Cref of the nominal replicas, so that a sample's own mismatch counts as error.

| Sample | Switched refresh (CI run of commit 9e17d35) | Common-mode loop, detector of e897cd9 (trial, 2026-12-24) | Common-mode loop, final detector (CI run of commit 921d76c) |
|---|---|---|---|
| 1 | -0.3206% | -0.3373% | -0.0576% |
| 2 | -0.6424% | -0.3046% | -0.3088% |
| 3 | -0.5423% | -0.2309% | -0.0754% |
| 4 | -0.2454% | -0.1441% | -0.3011% |
| 5 | -0.5789% | -0.2875% | -0.1727% |
| 6 | -0.4493% | -0.3846% | -0.0010% |
| 7 | -0.3811% | -0.2481% | +0.0112% |
| 8 | +0.0903% | -0.3939% | -0.2052% |
| mean | -0.384% | -0.291% | -0.139% |
| standard deviation | 0.234 points | 0.083 points | 0.127 points |
| nominal (no mismatch) | -0.278% | not run | -0.150% |

Before: the switched refresh shared each input with a capacitor charged to vcmi every ring period and so removed Cr times the OTA's input offset as differential charge; the samples sat 0.106 points below the nominal figure on average, with a spread of 0.234 points. After: a continuous common-mode loop of matched sinks and sources moves common-mode current only; the samples' mean lies 0.011 points from the nominal figure and the spread is 0.127 points.

The middle column is a trial of the common-mode loop with the detector of commit e897cd9, whose period balance still counted the plate coupling that silicon does not have, made before the accuracy deck started settled (doc/design_review.rst, R33); it is given for the record and its figures are not comparable with the last column. The last column comes from the settled-start accuracy deck (window 6.5 to 9.5 us), where each sample's worst single cycle lies within 0.039% of its window's mean. The samples' input common mode lies -10.8 to +16.8 mV from vcmi in that run.
