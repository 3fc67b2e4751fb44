# Scheme study

This report measures a cell of each of the paper's six schemes on the kit's transistors and holds the paper's figures, the closed form and the tool's model against it. Each cell is the tool's own (`amiflatgm size --scheme NAME`, committed in `cells/schemes/`), with the committed cell's unit, tails and load, at the common mode that the tool names for it. Each runs on its schematic at the five corners of the specification with the ratio sweep's dc bench (`benches/ratio_sweep/dcspan.spice`) over +/-250 mV in 0.1 mV steps, the output held at vdd/2. The offset of each is the follower's over 40 fixed-seed mismatch samples at tt, from `signoff sim signoff/schemes.toml`.

The band range is the specification's: the input on the worse side up to which Gm stays within 10 % of Gm0. LR is the paper's full width over which the least Gm stays at least MMGR of the greatest. The efficiency is the differential output current at the one-sided edge of LR at 0.99 over the total tail current at zero input. The paper's figures are its closed form at Ut = 25.7 mV, kappa = 0.7 and the flat ratio, which are the paper's own 14.7, 35.8, 116.8, 58.4, 58.4 and 98.1 mV. The closed form is taken at the drawn ratio with the fit's kappa and Ut at each corner. The corrected model takes the kit's operating point (`benches/fit/point.tsv`) at the typical 1.8 V, and for the diffusor schemes the effective ratio m rho / sigma; it was the tool's model before the supply entered. The tool's model, the supply-aware one, takes the operating point at the corner's own supply with the gate at vdd/2, centres the curve where the drains of the input devices put it (one on the load's diode, the other on the output at vdd/2), and scales Gm0 by the tails' current at their drain's voltage. The pair schemes have no correction of their ratio. Each error is (model - measured) / measured.

`amiflatgm schemes-study` ran 36 runs, 2 at once, on commit 4d140f6, in 98 s. The table is in `schemes.tsv`.

## Each scheme at its corner of least band range

| Scheme | Corner | Band (mV) | Tool | LR 0.99 (mV) | Paper | Tool | Efficiency (%) | Paper | Gm0 (nS) | Tool | Offset sigma at tt (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| basic_pair | ss_cold | 22.60 | 20.90 | 12.07 | 14.73 | 11.17 | 8.5 | 10.0 | 272.6 | 287.3 | 2.288 |
| diode_degeneration | ff_cold | 51.50 | 54.21 | 31.41 | 35.78 | 33.11 | 10.3 | 10.0 | 125.4 | 119.4 | 5.090 |
| single_diffusor | ss_cold | 53.10 | 85.40 | 39.19 | 116.81 | 65.29 | 10.6 | 26.5 | 104.7 | 102.4 | 3.908 |
| symmetric_diffusors | ss_cold | 45.50 | 45.92 | 32.42 | 58.40 | 39.63 | 16.4 | 26.5 | 195.6 | 197.9 | 1.872 |
| two_pairs | ss_cold | 46.40 | 48.61 | 39.32 | 58.40 | 47.21 | 20.3 | 26.5 | 200.4 | 193.5 | 2.004 |
| three_pairs | ff_cold | 72.00 | 72.64 | 90.12 | 98.11 | 94.97 | 37.4 | 36.4 | 166.1 | 161.8 | 2.318 |

## The tool's worst errors

| Scheme | Model | Gm0 | Band | LR 0.9 | LR 0.99 |
|---|---|---|---|---|---|
| basic_pair | corrected, before | +9.9 % (ss_cold) | -6.3 % (ss_hot) | -6.5 % (ff_cold) | +11.1 % (ss_cold) |
| basic_pair | tool, supply-aware | +5.4 % (ss_cold) | -7.5 % (ss_cold) | -7.9 % (ss_cold) | -8.8 % (ff_hot) |
| diode_degeneration | corrected, before | +88.8 % (ss_cold) | +33.5 % (ss_hot) | +78.4 % (ss_cold) | +476.2 % (ss_cold) |
| diode_degeneration | tool, supply-aware | +80.4 % (ss_cold) | +35.0 % (ss_hot) | +76.8 % (ss_cold) | +443.5 % (ss_cold) |
| single_diffusor | corrected, before | -2.1 % (ff_hot) | +64.2 % (ss_cold) | +69.1 % (ss_cold) | +455.2 % (ff_hot) |
| single_diffusor | tool, supply-aware | -2.2 % (ss_cold) | +60.8 % (ss_cold) | +65.6 % (ss_cold) | +451.1 % (ff_hot) |
| symmetric_diffusors | corrected, before | +5.1 % (ss_cold) | +3.5 % (ss_cold) | +3.9 % (ss_cold) | +31.1 % (ss_cold) |
| symmetric_diffusors | tool, supply-aware | +1.2 % (ss_cold) | -2.3 % (ff_hot) | -1.8 % (ff_hot) | +22.2 % (ss_cold) |
| two_pairs | corrected, before | -4.6 % (ff_hot) | +6.5 % (ss_cold) | +6.3 % (ss_cold) | +25.1 % (ss_cold) |
| two_pairs | tool, supply-aware | -3.8 % (ff_cold) | +4.8 % (ff_cold) | +4.8 % (ff_cold) | +20.1 % (ss_cold) |
| three_pairs | corrected, before | -4.2 % (ff_hot) | +1.8 % (ff_hot) | +2.0 % (ff_hot) | +7.6 % (ss_cold) |
| three_pairs | tool, supply-aware | -2.8 % (ff_hot) | +0.9 % (ff_cold) | +1.0 % (ff_cold) | +5.8 % (ss_cold) |

## Gm0

| Scheme | Corner | Measured (nS) | Paper | Closed form | Corrected | Tool | Paper error (%) | Closed-form error (%) | Corrected error (%) | Tool error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| basic_pair | tt | 244.91 | - | 259.36 | 258.48 | 255.69 | - | +5.9 | +5.5 | +4.4 |
| basic_pair | ss_cold | 272.56 | - | 306.30 | 299.42 | 287.29 | - | +12.4 | +9.9 | +5.4 |
| basic_pair | ss_hot | 206.86 | - | 217.48 | 219.10 | 215.29 | - | +5.1 | +5.9 | +4.1 |
| basic_pair | ff_cold | 285.74 | - | 306.72 | 301.06 | 300.12 | - | +7.3 | +5.4 | +5.0 |
| basic_pair | ff_hot | 215.40 | - | 217.50 | 220.16 | 223.49 | - | +1.0 | +2.2 | +3.8 |
| diode_degeneration | tt | 109.92 | - | 104.13 | 103.57 | 102.45 | - | -5.3 | -5.8 | -6.8 |
| diode_degeneration | ss_cold | 62.67 | - | 122.69 | 118.30 | 113.03 | - | +95.8 | +88.8 | +80.4 |
| diode_degeneration | ss_hot | 92.03 | - | 87.35 | 88.39 | 86.46 | - | -5.1 | -4.0 | -6.1 |
| diode_degeneration | ff_cold | 125.44 | - | 122.96 | 119.34 | 119.45 | - | -2.0 | -4.9 | -4.8 |
| diode_degeneration | ff_hot | 96.73 | - | 87.36 | 89.07 | 90.80 | - | -9.7 | -7.9 | -6.1 |
| single_diffusor | tt | 93.55 | - | 86.45 | 93.26 | 92.25 | - | -7.6 | -0.3 | -1.4 |
| single_diffusor | ss_cold | 104.65 | - | 102.10 | 106.02 | 102.35 | - | -2.4 | +1.3 | -2.2 |
| single_diffusor | ss_hot | 80.59 | - | 72.49 | 80.52 | 79.58 | - | -10.0 | -0.1 | -1.3 |
| single_diffusor | ff_cold | 107.38 | - | 102.24 | 106.62 | 105.72 | - | -4.8 | -0.7 | -1.6 |
| single_diffusor | ff_hot | 82.63 | - | 72.50 | 80.89 | 81.69 | - | -12.3 | -2.1 | -1.1 |
| symmetric_diffusors | tt | 175.18 | - | 172.91 | 179.14 | 177.21 | - | -1.3 | +2.3 | +1.2 |
| symmetric_diffusors | ss_cold | 195.60 | - | 204.20 | 205.64 | 197.93 | - | +4.4 | +5.1 | +1.2 |
| symmetric_diffusors | ss_hot | 149.20 | - | 144.99 | 153.19 | 150.94 | - | -2.8 | +2.7 | +1.2 |
| symmetric_diffusors | ff_cold | 203.21 | - | 204.48 | 206.78 | 205.60 | - | +0.6 | +1.8 | +1.2 |
| symmetric_diffusors | ff_hot | 154.24 | - | 145.00 | 153.91 | 155.86 | - | -6.0 | -0.2 | +1.1 |
| two_pairs | tt | 177.93 | - | 174.67 | 174.08 | 172.20 | - | -1.8 | -2.2 | -3.2 |
| two_pairs | ss_cold | 200.44 | - | 206.29 | 201.65 | 193.54 | - | +2.9 | +0.6 | -3.4 |
| two_pairs | ss_hot | 149.41 | - | 146.47 | 147.56 | 144.99 | - | -2.0 | -1.2 | -3.0 |
| two_pairs | ff_cold | 210.15 | - | 206.57 | 202.75 | 202.13 | - | -1.7 | -3.5 | -3.8 |
| two_pairs | ff_hot | 155.50 | - | 146.48 | 148.27 | 150.53 | - | -5.8 | -4.6 | -3.2 |
| three_pairs | tt | 141.01 | - | 139.82 | 139.35 | 137.84 | - | -0.8 | -1.2 | -2.2 |
| three_pairs | ss_cold | 157.53 | - | 165.13 | 161.42 | 154.92 | - | +4.8 | +2.5 | -1.7 |
| three_pairs | ss_hot | 118.54 | - | 117.24 | 118.11 | 116.06 | - | -1.1 | -0.4 | -2.1 |
| three_pairs | ff_cold | 166.09 | - | 165.35 | 162.30 | 161.80 | - | -0.4 | -2.3 | -2.6 |
| three_pairs | ff_hot | 123.93 | - | 117.25 | 118.69 | 120.50 | - | -5.4 | -4.2 | -2.8 |

## 10 % band range, one-sided

| Scheme | Corner | Measured (mV) | Paper | Closed form | Corrected | Tool | Paper error (%) | Closed-form error (%) | Corrected error (%) | Tool error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| basic_pair | tt | 26.90 | - | 25.25 | 25.34 | 25.22 | - | -6.1 | -5.8 | -6.2 |
| basic_pair | ss_cold | 22.60 | - | 21.38 | 21.87 | 20.90 | - | -5.4 | -3.2 | -7.5 |
| basic_pair | ss_hot | 31.90 | - | 30.11 | 29.89 | 30.07 | - | -5.6 | -6.3 | -5.7 |
| basic_pair | ff_cold | 23.20 | - | 21.35 | 21.75 | 21.53 | - | -8.0 | -6.2 | -7.2 |
| basic_pair | ff_hot | 30.60 | - | 30.11 | 29.75 | 28.56 | - | -1.6 | -2.8 | -6.7 |
| diode_degeneration | tt | 59.40 | - | 62.89 | 63.23 | 63.12 | - | +5.9 | +6.5 | +6.3 |
| diode_degeneration | ss_cold | 53.70 | - | 53.38 | 55.36 | 54.87 | - | -0.6 | +3.1 | +2.2 |
| diode_degeneration | ss_hot | 55.50 | - | 74.98 | 74.09 | 74.95 | - | +35.1 | +33.5 | +35.0 |
| diode_degeneration | ff_cold | 51.50 | - | 53.26 | 54.88 | 54.21 | - | +3.4 | +6.6 | +5.3 |
| diode_degeneration | ff_hot | 68.00 | - | 74.97 | 73.53 | 71.73 | - | +10.2 | +8.1 | +5.5 |
| single_diffusor | tt | 63.80 | - | 116.93 | 96.37 | 96.26 | - | +83.3 | +51.0 | +50.9 |
| single_diffusor | ss_cold | 53.10 | - | 99.01 | 87.19 | 85.40 | - | +86.5 | +64.2 | +60.8 |
| single_diffusor | ss_hot | 71.90 | - | 139.44 | 108.62 | 107.83 | - | +93.9 | +51.1 | +50.0 |
| single_diffusor | ff_cold | 58.00 | - | 98.87 | 86.68 | 87.20 | - | +70.5 | +49.4 | +50.3 |
| single_diffusor | ff_hot | 74.20 | - | 139.43 | 108.14 | 107.84 | - | +87.9 | +45.7 | +45.3 |
| symmetric_diffusors | tt | 53.80 | - | 58.46 | 53.31 | 53.19 | - | +8.7 | -0.9 | -1.1 |
| symmetric_diffusors | ss_cold | 45.50 | - | 49.50 | 47.07 | 45.92 | - | +8.8 | +3.5 | +0.9 |
| symmetric_diffusors | ss_hot | 62.30 | - | 69.72 | 61.52 | 61.51 | - | +11.9 | -1.3 | -1.3 |
| symmetric_diffusors | ff_cold | 47.30 | - | 49.44 | 46.80 | 46.72 | - | +4.5 | -1.1 | -1.2 |
| symmetric_diffusors | ff_hot | 61.60 | - | 69.72 | 61.24 | 60.21 | - | +13.2 | -0.6 | -2.3 |
| two_pairs | tt | 54.90 | - | 57.03 | 57.23 | 57.11 | - | +3.9 | +4.2 | +4.0 |
| two_pairs | ss_cold | 46.40 | - | 48.29 | 49.40 | 48.61 | - | +4.1 | +6.5 | +4.8 |
| two_pairs | ss_hot | 65.60 | - | 68.02 | 67.52 | 67.98 | - | +3.7 | +2.9 | +3.6 |
| two_pairs | ff_cold | 46.50 | - | 48.23 | 49.13 | 48.73 | - | +3.7 | +5.7 | +4.8 |
| two_pairs | ff_hot | 63.70 | - | 68.01 | 67.19 | 65.73 | - | +6.8 | +5.5 | +3.2 |
| three_pairs | tt | 84.70 | - | 84.98 | 85.27 | 85.15 | - | +0.3 | +0.7 | +0.5 |
| three_pairs | ss_cold | 72.50 | - | 71.95 | 73.61 | 72.99 | - | -0.8 | +1.5 | +0.7 |
| three_pairs | ss_hot | 101.00 | - | 101.34 | 100.59 | 101.31 | - | +0.3 | -0.4 | +0.3 |
| three_pairs | ff_cold | 72.00 | - | 71.86 | 73.21 | 72.64 | - | -0.2 | +1.7 | +0.9 |
| three_pairs | ff_hot | 98.30 | - | 101.33 | 100.11 | 98.42 | - | +3.1 | +1.8 | +0.1 |

## LR at MMGR 0.9, full width

| Scheme | Corner | Measured (mV) | Paper | Closed form | Corrected | Tool | Paper error (%) | Closed-form error (%) | Corrected error (%) | Tool error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| basic_pair | tt | 53.87 | - | 50.50 | 50.67 | 50.45 | - | -6.2 | -5.9 | -6.4 |
| basic_pair | ss_cold | 45.29 | - | 42.76 | 43.74 | 41.74 | - | -5.6 | -3.4 | -7.9 |
| basic_pair | ss_hot | 63.84 | - | 60.23 | 59.78 | 60.13 | - | -5.7 | -6.4 | -5.8 |
| basic_pair | ff_cold | 46.52 | - | 42.70 | 43.51 | 43.06 | - | -8.2 | -6.5 | -7.4 |
| basic_pair | ff_hot | 61.19 | - | 60.22 | 59.49 | 57.08 | - | -1.6 | -2.8 | -6.7 |
| diode_degeneration | tt | 118.80 | - | 125.78 | 126.47 | 126.24 | - | +5.9 | +6.5 | +6.3 |
| diode_degeneration | ss_cold | 62.07 | - | 106.76 | 110.71 | 109.71 | - | +72.0 | +78.4 | +76.8 |
| diode_degeneration | ss_hot | 110.38 | - | 149.95 | 148.19 | 149.89 | - | +35.9 | +34.3 | +35.8 |
| diode_degeneration | ff_cold | 103.18 | - | 106.52 | 109.75 | 108.43 | - | +3.2 | +6.4 | +5.1 |
| diode_degeneration | ff_hot | 136.03 | - | 149.94 | 147.05 | 143.45 | - | +10.2 | +8.1 | +5.5 |
| single_diffusor | tt | 121.39 | - | 233.85 | 192.74 | 192.51 | - | +92.6 | +58.8 | +58.6 |
| single_diffusor | ss_cold | 103.11 | - | 198.01 | 174.39 | 170.79 | - | +92.0 | +69.1 | +65.6 |
| single_diffusor | ss_hot | 137.09 | - | 278.88 | 217.23 | 215.66 | - | +103.4 | +58.5 | +57.3 |
| single_diffusor | ff_cold | 110.14 | - | 197.74 | 173.35 | 174.40 | - | +79.5 | +57.4 | +58.3 |
| single_diffusor | ff_hot | 140.63 | - | 278.86 | 216.28 | 215.67 | - | +98.3 | +53.8 | +53.4 |
| symmetric_diffusors | tt | 107.12 | - | 116.93 | 106.61 | 106.39 | - | +9.2 | -0.5 | -0.7 |
| symmetric_diffusors | ss_cold | 90.57 | - | 99.01 | 94.14 | 91.84 | - | +9.3 | +3.9 | +1.4 |
| symmetric_diffusors | ss_hot | 124.13 | - | 139.44 | 123.04 | 123.01 | - | +12.3 | -0.9 | -0.9 |
| symmetric_diffusors | ff_cold | 94.14 | - | 98.87 | 93.61 | 93.43 | - | +5.0 | -0.6 | -0.8 |
| symmetric_diffusors | ff_hot | 122.68 | - | 139.43 | 122.47 | 120.41 | - | +13.7 | -0.2 | -1.8 |
| two_pairs | tt | 109.92 | - | 114.07 | 114.46 | 114.23 | - | +3.8 | +4.1 | +3.9 |
| two_pairs | ss_cold | 92.92 | - | 96.59 | 98.81 | 97.21 | - | +3.9 | +6.3 | +4.6 |
| two_pairs | ss_hot | 131.38 | - | 136.03 | 135.03 | 135.95 | - | +3.5 | +2.8 | +3.5 |
| two_pairs | ff_cold | 93.03 | - | 96.46 | 98.27 | 97.46 | - | +3.7 | +5.6 | +4.8 |
| two_pairs | ff_hot | 127.59 | - | 136.02 | 134.38 | 131.46 | - | +6.6 | +5.3 | +3.0 |
| three_pairs | tt | 168.63 | - | 169.43 | 170.01 | 169.78 | - | +0.5 | +0.8 | +0.7 |
| three_pairs | ss_cold | 144.36 | - | 143.47 | 146.76 | 145.53 | - | -0.6 | +1.7 | +0.8 |
| three_pairs | ss_hot | 201.06 | - | 202.06 | 200.57 | 201.99 | - | +0.5 | -0.2 | +0.5 |
| three_pairs | ff_cold | 143.39 | - | 143.27 | 145.97 | 144.84 | - | -0.1 | +1.8 | +1.0 |
| three_pairs | ff_hot | 195.73 | - | 202.05 | 199.60 | 196.24 | - | +3.2 | +2.0 | +0.3 |

## LR at MMGR 0.99, full width

| Scheme | Corner | Measured (mV) | Paper | Closed form | Corrected | Tool | Paper error (%) | Closed-form error (%) | Corrected error (%) | Tool error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| basic_pair | tt | 16.17 | 14.73 | 15.47 | 15.53 | 15.30 | -8.9 | -4.3 | -4.0 | -5.4 |
| basic_pair | ss_cold | 12.07 | 14.73 | 13.10 | 13.40 | 11.17 | +22.1 | +8.6 | +11.1 | -7.4 |
| basic_pair | ss_hot | 19.29 | 14.73 | 18.45 | 18.32 | 18.35 | -23.6 | -4.3 | -5.0 | -4.9 |
| basic_pair | ff_cold | 13.99 | 14.73 | 13.08 | 13.33 | 13.08 | +5.3 | -6.5 | -4.7 | -6.5 |
| basic_pair | ff_hot | 17.65 | 14.73 | 18.45 | 18.23 | 16.10 | -16.5 | +4.5 | +3.3 | -8.8 |
| diode_degeneration | tt | 36.21 | 35.78 | 38.54 | 38.75 | 38.52 | -1.2 | +6.4 | +7.0 | +6.4 |
| diode_degeneration | ss_cold | 5.89 | 35.78 | 32.71 | 33.92 | 32.00 | +507.8 | +455.6 | +476.2 | +443.5 |
| diode_degeneration | ss_hot | 25.84 | 35.78 | 45.95 | 45.41 | 45.86 | +38.5 | +77.8 | +75.7 | +77.5 |
| diode_degeneration | ff_cold | 31.41 | 35.78 | 32.64 | 33.63 | 33.11 | +13.9 | +3.9 | +7.1 | +5.4 |
| diode_degeneration | ff_hot | 40.44 | 35.78 | 45.94 | 45.06 | 42.56 | -11.5 | +13.6 | +11.4 | +5.2 |
| single_diffusor | tt | 18.93 | 116.81 | 122.66 | 72.46 | 72.23 | +517.0 | +547.9 | +282.7 | +281.5 |
| single_diffusor | ss_cold | 39.19 | 116.81 | 103.87 | 69.46 | 65.29 | +198.1 | +165.1 | +77.3 | +66.6 |
| single_diffusor | ss_hot | 21.25 | 116.81 | 146.29 | 78.11 | 76.56 | +449.6 | +588.3 | +267.5 | +260.2 |
| single_diffusor | ff_cold | 18.27 | 116.81 | 103.73 | 69.00 | 70.67 | +539.4 | +467.8 | +277.7 | +286.8 |
| single_diffusor | ff_hot | 14.01 | 116.81 | 146.28 | 77.80 | 77.23 | +733.5 | +943.8 | +455.2 | +451.1 |
| symmetric_diffusors | tt | 46.27 | 58.40 | 61.33 | 46.20 | 45.97 | +26.2 | +32.5 | -0.2 | -0.7 |
| symmetric_diffusors | ss_cold | 32.42 | 58.40 | 51.93 | 42.50 | 39.63 | +80.2 | +60.2 | +31.1 | +22.2 |
| symmetric_diffusors | ss_hot | 52.69 | 58.40 | 73.14 | 51.39 | 50.76 | +10.8 | +38.8 | -2.5 | -3.7 |
| symmetric_diffusors | ff_cold | 41.81 | 58.40 | 51.86 | 42.24 | 42.61 | +39.7 | +24.1 | +1.0 | +1.9 |
| symmetric_diffusors | ff_hot | 53.51 | 58.40 | 73.14 | 51.17 | 49.68 | +9.1 | +36.7 | -4.4 | -7.2 |
| two_pairs | tt | 48.80 | 58.40 | 56.77 | 56.96 | 56.73 | +19.7 | +16.3 | +16.7 | +16.2 |
| two_pairs | ss_cold | 39.32 | 58.40 | 48.07 | 49.17 | 47.21 | +48.5 | +22.3 | +25.1 | +20.1 |
| two_pairs | ss_hot | 58.93 | 58.40 | 67.70 | 67.20 | 67.60 | -0.9 | +14.9 | +14.0 | +14.7 |
| two_pairs | ff_cold | 40.71 | 58.40 | 48.00 | 48.90 | 48.42 | +43.5 | +17.9 | +20.1 | +19.0 |
| two_pairs | ff_hot | 57.96 | 58.40 | 67.69 | 66.87 | 64.41 | +0.8 | +16.8 | +15.4 | +11.1 |
| three_pairs | tt | 106.46 | 98.11 | 111.16 | 111.54 | 111.31 | -7.8 | +4.4 | +4.8 | +4.6 |
| three_pairs | ss_cold | 89.50 | 98.11 | 94.13 | 96.29 | 94.68 | +9.6 | +5.2 | +7.6 | +5.8 |
| three_pairs | ss_hot | 127.56 | 98.11 | 132.57 | 131.59 | 132.49 | -23.1 | +3.9 | +3.2 | +3.9 |
| three_pairs | ff_cold | 90.12 | 98.11 | 94.00 | 95.77 | 94.97 | +8.9 | +4.3 | +6.3 | +5.4 |
| three_pairs | ff_hot | 125.75 | 98.11 | 132.56 | 130.96 | 128.06 | -22.0 | +5.4 | +4.1 | +1.8 |

## Efficiency at the 0.99 edge

| Scheme | Corner | Measured (%) | Paper | Closed form | Corrected | Tool | Paper error (%) | Closed-form error (%) | Corrected error (%) | Tool error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| basic_pair | tt | 10.02 | 10.00 | 10.00 | 10.00 | 9.85 | -0.2 | -0.2 | -0.2 | -1.7 |
| basic_pair | ss_cold | 8.46 | 10.00 | 10.00 | 10.00 | 8.28 | +18.2 | +18.2 | +18.2 | -2.2 |
| basic_pair | ss_hot | 10.03 | 10.00 | 10.00 | 10.00 | 9.94 | -0.3 | -0.3 | -0.3 | -0.8 |
| basic_pair | ff_cold | 10.09 | 10.00 | 10.00 | 10.00 | 9.88 | -0.9 | -0.9 | -0.9 | -2.1 |
| basic_pair | ff_hot | 9.40 | 10.00 | 10.00 | 10.00 | 8.90 | +6.4 | +6.4 | +6.4 | -5.3 |
| diode_degeneration | tt | 10.26 | 10.00 | 10.00 | 10.00 | 9.94 | -2.5 | -2.5 | -2.5 | -3.1 |
| diode_degeneration | ss_cold | 0.99 | 10.00 | 10.00 | 10.00 | 9.32 | +906.2 | +906.2 | +906.2 | +838.2 |
| diode_degeneration | ss_hot | 6.05 | 10.00 | 10.00 | 10.00 | 9.98 | +65.3 | +65.3 | +65.3 | +64.9 |
| diode_degeneration | ff_cold | 10.32 | 10.00 | 10.00 | 10.00 | 9.95 | -3.1 | -3.1 | -3.1 | -3.6 |
| diode_degeneration | ff_hot | 9.86 | 10.00 | 10.00 | 10.00 | 9.55 | +1.4 | +1.4 | +1.4 | -3.1 |
| single_diffusor | tt | 4.51 | 26.46 | 26.46 | 16.84 | 16.79 | +486.7 | +486.7 | +273.4 | +272.3 |
| single_diffusor | ss_cold | 10.62 | 26.46 | 26.46 | 18.35 | 17.23 | +149.1 | +149.1 | +72.8 | +62.2 |
| single_diffusor | ss_hot | 4.33 | 26.46 | 26.46 | 15.67 | 15.33 | +510.8 | +510.8 | +261.8 | +254.0 |
| single_diffusor | ff_cold | 4.95 | 26.46 | 26.46 | 18.34 | 18.80 | +434.2 | +434.2 | +270.2 | +279.6 |
| single_diffusor | ff_hot | 2.87 | 26.46 | 26.46 | 15.68 | 15.59 | +821.0 | +821.0 | +446.0 | +442.9 |
| symmetric_diffusors | tt | 20.44 | 26.46 | 26.46 | 20.63 | 20.53 | +29.4 | +29.4 | +0.9 | +0.4 |
| symmetric_diffusors | ss_cold | 16.38 | 26.46 | 26.46 | 21.79 | 20.23 | +61.5 | +61.5 | +33.0 | +23.5 |
| symmetric_diffusors | ss_hot | 19.81 | 26.46 | 26.46 | 19.62 | 19.29 | +33.6 | +33.6 | -0.9 | -2.6 |
| symmetric_diffusors | ff_cold | 21.43 | 26.46 | 26.46 | 21.78 | 22.05 | +23.5 | +23.5 | +1.6 | +2.9 |
| symmetric_diffusors | ff_hot | 20.49 | 26.46 | 26.46 | 19.63 | 19.14 | +29.1 | +29.1 | -4.2 | -6.6 |
| two_pairs | tt | 21.81 | 26.46 | 24.73 | 24.73 | 24.63 | +21.3 | +13.4 | +13.4 | +12.9 |
| two_pairs | ss_cold | 20.30 | 26.46 | 24.73 | 24.73 | 23.57 | +30.4 | +21.8 | +21.8 | +16.1 |
| two_pairs | ss_hot | 22.13 | 26.46 | 24.73 | 24.73 | 24.69 | +19.6 | +11.8 | +11.8 | +11.6 |
| two_pairs | ff_cold | 21.50 | 26.46 | 24.73 | 24.73 | 24.65 | +23.0 | +15.0 | +15.0 | +14.6 |
| two_pairs | ff_hot | 22.22 | 26.46 | 24.73 | 24.73 | 23.99 | +19.1 | +11.3 | +11.3 | +8.0 |
| three_pairs | tt | 37.49 | 36.38 | 38.85 | 38.85 | 38.77 | -2.9 | +3.6 | +3.6 | +3.4 |
| three_pairs | ss_cold | 36.28 | 36.38 | 38.85 | 38.85 | 37.92 | +0.3 | +7.1 | +7.1 | +4.5 |
| three_pairs | ss_hot | 37.78 | 36.38 | 38.85 | 38.85 | 38.82 | -3.7 | +2.8 | +2.8 | +2.8 |
| three_pairs | ff_cold | 37.37 | 36.38 | 38.85 | 38.85 | 38.79 | -2.6 | +4.0 | +4.0 | +3.8 |
| three_pairs | ff_hot | 38.06 | 36.38 | 38.85 | 38.85 | 38.26 | -4.4 | +2.1 | +2.1 | +0.5 |

## Tail current

The corrected model takes the tails' current as Ib, and the tool takes it from the operating point's tail at the corner's supply, whose drain sits at the symmetric-diffusor cell's source. The runs measure it from the tail devices at zero input. The last column gives the corrected model's Gm0 error once its Gm0 is scaled to the measured current.

| Scheme | Corner | Tails (nA) | Against Ib (%) | Tool's tails (nA) | Corrected model's Gm0 error (%) | At the measured current (%) | Tool's Gm0 error (%) |
|---|---|---|---|---|---|---|---|
| basic_pair | tt | 19.733 | -1.33 | 19.784 | +5.5 | +4.1 | +4.4 |
| basic_pair | ss_cold | 19.280 | -3.60 | 19.339 | +9.9 | +5.9 | +5.4 |
| basic_pair | ss_hot | 19.745 | -1.28 | 19.802 | +5.9 | +4.6 | +4.1 |
| basic_pair | ff_cold | 19.760 | -1.20 | 19.806 | +5.4 | +4.1 | +5.0 |
| basic_pair | ff_hot | 20.118 | +0.59 | 20.166 | +2.2 | +2.8 | +3.8 |
| diode_degeneration | tt | 19.325 | -3.38 | 19.784 | -5.8 | -9.0 | -6.8 |
| diode_degeneration | ss_cold | 18.287 | -8.56 | 19.339 | +88.8 | +72.6 | +80.4 |
| diode_degeneration | ss_hot | 19.589 | -2.05 | 19.802 | -4.0 | -5.9 | -6.1 |
| diode_degeneration | ff_cold | 19.019 | -4.90 | 19.806 | -4.9 | -9.5 | -4.8 |
| diode_degeneration | ff_hot | 19.760 | -1.20 | 20.166 | -7.9 | -9.0 | -6.1 |
| single_diffusor | tt | 19.821 | -0.90 | 19.784 | -0.3 | -1.2 | -1.4 |
| single_diffusor | ss_cold | 19.374 | -3.13 | 19.339 | +1.3 | -1.9 | -2.2 |
| single_diffusor | ss_hot | 19.834 | -0.83 | 19.802 | -0.1 | -0.9 | -1.3 |
| single_diffusor | ff_cold | 19.848 | -0.76 | 19.806 | -0.7 | -1.5 | -1.6 |
| single_diffusor | ff_hot | 20.206 | +1.03 | 20.166 | -2.1 | -1.1 | -1.1 |
| symmetric_diffusors | tt | 19.778 | -1.11 | 19.784 | +2.3 | +1.1 | +1.2 |
| symmetric_diffusors | ss_cold | 19.329 | -3.36 | 19.339 | +5.1 | +1.6 | +1.2 |
| symmetric_diffusors | ss_hot | 19.791 | -1.05 | 19.802 | +2.7 | +1.6 | +1.2 |
| symmetric_diffusors | ff_cold | 19.805 | -0.98 | 19.806 | +1.8 | +0.8 | +1.2 |
| symmetric_diffusors | ff_hot | 20.163 | +0.81 | 20.166 | -0.2 | +0.6 | +1.1 |
| two_pairs | tt | 19.855 | -0.73 | 19.784 | -2.2 | -2.9 | -3.2 |
| two_pairs | ss_cold | 19.409 | -2.96 | 19.339 | +0.6 | -2.4 | -3.4 |
| two_pairs | ss_hot | 19.868 | -0.66 | 19.802 | -1.2 | -1.9 | -3.0 |
| two_pairs | ff_cold | 19.882 | -0.59 | 19.806 | -3.5 | -4.1 | -3.8 |
| two_pairs | ff_hot | 20.240 | +1.20 | 20.166 | -4.6 | -3.5 | -3.2 |
| three_pairs | tt | 20.018 | +0.09 | 19.784 | -1.2 | -1.1 | -2.2 |
| three_pairs | ss_cold | 19.463 | -2.69 | 19.339 | +2.5 | -0.3 | -1.7 |
| three_pairs | ss_hot | 20.024 | +0.12 | 19.802 | -0.4 | -0.2 | -2.1 |
| three_pairs | ff_cold | 20.056 | +0.28 | 19.806 | -2.3 | -2.0 | -2.6 |
| three_pairs | ff_hot | 20.488 | +2.44 | 20.166 | -4.2 | -1.9 | -2.8 |

## Offset

| Scheme | Sigma (mV) | Mean (mV) | Tool's estimate, worst corner (mV) |
|---|---|---|---|
| basic_pair | 2.288 | -0.163 | 2.108 (fs, 85 C) |
| diode_degeneration | 5.090 | -1.815 | 4.379 (fs, 85 C) |
| single_diffusor | 3.908 | -0.195 | 5.161 (fs, 85 C) |
| symmetric_diffusors | 1.872 | -0.226 | 2.404 (fs, 85 C) |
| two_pairs | 2.004 | -0.123 | 2.494 (fs, 85 C) |
| three_pairs | 2.318 | -0.140 | 2.785 (fs, 85 C) |

## Transconductance against input at tt

![G/G0 against the differential input at tt for the six schemes](schemes.png)
