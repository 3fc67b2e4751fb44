# Untrimmed cutoff, attempt 1: the tool's present sizing

This is the first of three recorded attempts at the filter's untrimmed `cutoff` row, a stretch row of 900 to 1100 Hz after extraction, measured at the trim's nominal code. The analysis is in the design review (finding P7), and the other two attempts are the records "Untrimmed cutoff, attempt 2: capacitors re-centred for the extracted cutoff" and "Untrimmed cutoff, attempt 3: a flatter bias over temperature, with the capacitors re-centred" beside this one.

## What was tried

The committed filter as `amiflatgm filter` sizes it: C1 and C2 for 1000 Hz at the cell's predicted Gm0 at tt and 27 C, 24 and 12 MiM units of 28.83 um by 28.83 um (1.6797 pF each), with the trim array at its nominal code 15 (0.99867 of Ib) and the bias proportional to absolute temperature. Nothing was changed.

## Run

`signoff run signoff/gmc_lowpass.toml` in the CI run (`.ci/run`) of a fresh clone of commit 7880e92 on 2 cores, read from its `build/signoff/gmc_lowpass/spec/values.csv`. The verdict was SIGNOFF PASS, with DRC, LVS and extraction clean.

## Figures

| Corner | Untrimmed fc (Hz) | Margin to 900 to 1100 Hz |
|---|---|---|
| tt | 943.15 | +43.2 |
| ss_cold | 887.13 | -12.9 |
| ss_hot | 951.39 | +51.4 |
| ff_cold | 930.16 | +30.2 |
| ff_hot | 988.77 | +88.8 |
| ss_cold_caphigh | 794.05 | -106.0 |
| ff_hot_caplow | 1112.19 | +12.2 over |

The cutoff spans 794.05 to 1112.19 Hz, a ratio of 1.401 against the window's 1.222. It misses at ss_cold, ss_cold_caphigh and ff_hot_caplow. The whole spread also sits low: tt reads 943.15 Hz, 5.7 % under the 1000 Hz that the sizing aims at, because the sizing takes neither the extracted m4 over each top plate nor the cell's Gm0 error into account.

## Verdict

Missed, by 106.0 Hz at ss_cold_caphigh.
