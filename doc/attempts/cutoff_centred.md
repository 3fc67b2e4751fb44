# Untrimmed cutoff, attempt 2: capacitors re-centred for the extracted cutoff

The second of three recorded attempts at the filter's untrimmed `cutoff` row (900 to 1100 Hz after extraction, at the trim's nominal code). The analysis is in the design review (finding P7).

## What was tried

Attempt 1 (the record "Untrimmed cutoff, attempt 1: the tool's present sizing") put tt at 943.15 Hz after extraction, 5.7 % low. This attempt shrinks every MiM unit so that the extracted cutoff at tt lands on 1000 Hz. The capacitance and the m4 wiring over each top plate both scale with the unit's area, so the side goes as the square root of 943.15 / 1000: 28.83 um becomes 28.00 um. The counts stay 24 and 12, so Q and the array's common centroid are unchanged. The trim array, the cells and the benches are as committed.

## Run

In a fresh clone of commit 7880e92 with `../shared` beside it, on 2 cores:

    sed -i 's/28\.83/28.00/g' cells/gmc_lowpass/gmc_lowpass.spice cells/gmc_lowpass/gmc_lowpass.sch
    make layout lef benches
    signoff run signoff/gmc_lowpass.toml --only drc,lvs,pex,spec

DRC, LVS, extraction and the binding rows passed (SIGNOFF PARTIAL, as `--only` gives). The figures are that run's `build/signoff/gmc_lowpass/spec/values.csv`. The block's area became 49068 um2. The lock, lef, rebuilt, goals and faults checks were not run, since the committed views were edited by hand and the tool does not size this filter.

## Figures

| Corner | Untrimmed fc (Hz) | Margin to 900 to 1100 Hz | Trimmed fc (Hz) |
|---|---|---|---|
| tt | 999.64 | +99.6 | 999.64 |
| ss_cold | 940.27 | +40.3 | 947.86 |
| ss_hot | 1008.34 | +91.7 | 1020.57 |
| ff_cold | 985.89 | +85.9 | 977.93 |
| ff_hot | 1047.98 | +52.0 | 1043.35 |
| ss_cold_caphigh | 841.46 | -58.5 | 955.83 |
| ff_hot_caplow | 1179.01 | +79.0 over | 1039.88 |

The binding rows held: gain at 1 Hz -0.0489 to -0.0503 dB, peaking at most 2.5e-05 dB, supply 32.66 to 48.79 nA. The THD was 0.077 to 0.172 %.

## Verdict

Missed at both capacitor corners, by 58.5 Hz at ss_cold_caphigh and 79.0 Hz at ff_hot_caplow. Re-centring mends ss_cold and leaves the ratio of the spread as it was, 1.401.
