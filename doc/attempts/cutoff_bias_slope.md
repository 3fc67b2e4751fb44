# Untrimmed cutoff, attempt 3: a flatter bias over temperature, with the capacitors re-centred

The third of three recorded attempts at the filter's untrimmed `cutoff` row (900 to 1100 Hz after extraction, at the trim's nominal code). The analysis is in the design review (finding P7).

## What was tried

After attempt 2 (the record "Untrimmed cutoff, attempt 2: capacitors re-centred for the extracted cutoff") the capacitor corners still miss, and the temperature adds its own spread: with the bias proportional to absolute temperature the extracted cutoff of attempt 1 rises by 7.2 % from ss_cold to ss_hot and by 6.3 % from ff_cold to ff_hot, because Gm then follows kappa, which rises with temperature. A bias that goes as T to the power n, with n under 1, takes that slope out: Gm goes as kappa T^(n-1), and the two slopes give n = 1 - ln(951.39 / 887.13) / ln(358.15 / 253.15) = 0.80 at ss and 0.82 at ff, so n = 0.81. This attempt keeps the units of attempt 2 (28.00 um), whose extracted tt is 999.64 Hz, and sets the benches' reference to iref ((T + 273.15) / 300.15)^0.81, which is unchanged at 27 C. The bias stands in for the bias generator of a later design, so this asks that design for a slope of 0.81 in place of 1.

## Run

In a fresh clone of commit 7880e92 with `../shared` beside it, on 2 cores:

    sed -i 's/28\.83/28.00/g' cells/gmc_lowpass/gmc_lowpass.spice cells/gmc_lowpass/gmc_lowpass.sch
    sed -i 's|iref\*(temper+273.15)/300.15|iref*pow((temper+273.15)/300.15,0.81)|' \
        benches/gmc_lowpass/{ac,op,thd,trim}.sch benches/gmc_lowpass/{ac,op,thd,trim}.spice
    make layout lef benches
    signoff run signoff/gmc_lowpass.toml --only drc,lvs,pex,spec

DRC, LVS, extraction and the binding rows passed (SIGNOFF PARTIAL, as `--only` gives). The figures are that run's `build/signoff/gmc_lowpass/spec/values.csv`. The lock, lef, rebuilt, goals and faults checks were not run, since the committed views and benches were edited by hand.

## Figures

| Corner | Untrimmed fc (Hz) | Margin to 900 to 1100 Hz | Trimmed fc (Hz) |
|---|---|---|---|
| tt | 999.64 | +99.6 | 999.64 |
| ss_cold | 970.33 | +70.3 | 977.99 |
| ss_hot | 975.82 | +75.8 | 988.00 |
| ff_cold | 1017.25 | +82.8 | 1008.87 |
| ff_hot | 1014.26 | +85.7 | 1010.11 |
| ss_cold_caphigh | 868.33 | -31.7 | 986.27 |
| ff_hot_caplow | 1141.08 | +41.1 over | 1006.60 |

The temperature slope is gone: ss_cold and ss_hot now differ by 0.6 % and ff_cold and ff_hot by 0.3 %. The binding rows held: gain at 1 Hz -0.0489 to -0.0503 dB, peaking at most 2.5e-05 dB, supply 33.75 to 47.17 nA. The THD was 0.080 to 0.165 %.

## Verdict

Missed at both capacitor corners, by 31.7 Hz at ss_cold_caphigh and 41.1 Hz at ff_hot_caplow. The spread is now 868.33 to 1141.08 Hz, a ratio of 1.314, of which the MiM corners alone give 1.269 (1.88514 over 1.48513 pF a unit), against the window's 1.222. No capacitor size and no bias slope brings the untrimmed row inside. The trimmed cutoff, 977.99 to 1010.11 Hz here, shows what the slope is worth to the trim, which the committed design does not take up: the bias generator is a later design's.
