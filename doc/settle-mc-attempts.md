# settle_mc attempts

The row settle_mc asks that the settle row (0.025 %) hold in each of 30 fixed-seed mismatch samples at tt, the
input pair's offset included. GURPA sizes the capacitors by kT/C and by the matching that CFCS needs, not by this
row, and the stage samples open loop with its offset uncancelled, so the row is expected to stay out of reach
(doc/design_review.rst, S1, S2 and T5). Three attempts are recorded here, each with its figure and its run. The
row stays printed as unmet with the best figure.

| attempt | stage | settle_mc, worst of 30 | predicted | run |
|---|---|---|---|---|
| 1 | the sized stage, offset uncancelled | 0.8727 % (seed 29) | 0.623 % | mc-1 |
| 2 | sized with the settle_mc capacitance as a constraint, offset auto-zeroed in PHI1 | not run | | |
| 3 | the largest capacitors that keep every other row, offset auto-zeroed | not run | | |

## Attempt 1: the sized stage

The stage is `designs/stage1.toml` as `gurpa size` writes it, drawn and extracted (commit 14380c2, the summing
nodes balanced). Run mc-1 is `make characterise-mc`: the mc bench's full form on seeds 1 to 30 at tt, each with
the settle bench's five short-form conversions read at the next stage's sampling instant. The figure of each
sample is the worst of the five, against 2 Vin - (2d - 1) Vref, with the sample's offset and capacitor mismatch in
it. The samples are listed in doc/mc-samples.md.

| figure | value |
|---|---|
| settle_mc, worst of 30 | 0.8727 % (seed 29) |
| settle_mc, best of 30 | 0.0083 % |
| samples over the 0.025 % row | 29 of 30 |
| settle_dyn, worst of 30 (settling under mismatch with the nominal static error) | 0.01387 % |

`gurpa size` predicts 0.623 % for the worst of 30 samples: a capacitor term of 0.942 mV at the output (2.5 sigma
of Delta at 0.98 Vref, sigma(Delta) 0.0544 %), an offset term of 12.33 mV (2.5 sigma(Vos) / beta, sigma(Vos)
2.293 mV), added in power, and the nominal error of 103 uV. The offset binds. mc-1 reads 0.8727 %, 1.40 times
the prediction. The mean held error of a sample's five conversions, its output offset, has a sigma of 7.77 mV over
the 30 samples and reaches 16.8 mV at seed 29, against sigma(Vos) / beta = 4.93 mV in the prediction, which counts
the input pair and its loads alone (gurpa:misses:mc_offset_term). The capacitor mismatch moves a sample's five
conversions apart by 0.64 mV in the median and 1.73 mV at most, and D_s has a sigma of 199 uV (doc/mc-samples.md).

Without the offset the capacitors alone would need sigma(Delta) 0.0226 %, about 32,500 um2 of array
(doc/sizing-stage1.md, section settle_mc), so attempt 2 auto-zeroes the offset and sizes the array for the row.
