# Realignment skew over every N and trimmed code

These are the skew bench's figures at typical for every N from 24 to 32 and every code that the trim law gives there. The bench and its method are described in the note on the skew bench. All figures come from the schematic with nominal devices. The stable point is measured from ph0's rising crossing and the ctr lead from the pulse centre. The replica path runs from ctr to ref_pfd and the retimer path from the sampled crossing to fb_pfd.

## Trim law a = 6.375, b = 0.1875, c = 0

With these coefficients the trim gives codes 8 to 10 over the bands that the search returns at typical (18 at N = 24 down to 9 at N = 32). Every N was run at all three codes, and the code that the trim gives at that N and band is marked. The run was

    python3 -m bench.skew --corner tt --ratios 24,25,26,27,28,29,30,31,32 --codes trim-all --dir runs/skew/sweep2_tt

Nothing failed and no run was repeated. Every ring reached N x 100 MHz within 0.2 % in its first warm run, every null was bracketed in two runs, and both quarter-period starts of every case moved the ring towards the stable point. The run took 1384 s of CPU and 1427 s of wall time on one core.

| N | Band | VCTRL (V) | Code | Stable point (ps) | ctr lead (ps) | beta | Replica path (ps) | Retimer path (ps) | Skew (ps) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| 24 | 18 | 1.2714 | 8 | 27.86 | 29.99 | 0.175 | 254.02 | 249.21 | -2.73 | 45 |
| 24 | 18 | 1.2714 | 9 | 27.97 | 30.02 | 0.197 | 254.02 | 249.06 | -2.85 | 46 |
| 24 | 18 | 1.2714 | 10 (trim) | 28.09 | 30.05 | 0.216 | 254.02 | 249.00 | -3.00 | 42 |
| 25 | 16 | 1.1796 | 8 | 26.60 | 29.52 | 0.172 | 254.08 | 249.19 | -2.02 | 47 |
| 25 | 16 | 1.1796 | 9 (trim) | 26.78 | 29.55 | 0.200 | 254.08 | 249.00 | -2.21 | 46 |
| 25 | 16 | 1.1796 | 10 | 26.94 | 29.58 | 0.218 | 254.08 | 248.94 | -2.40 | 48 |
| 26 | 15 | 1.2281 | 8 | 25.65 | 28.50 | 0.188 | 254.02 | 249.22 | -2.01 | 48 |
| 26 | 15 | 1.2281 | 9 (trim) | 25.79 | 28.53 | 0.209 | 254.02 | 249.02 | -2.17 | 52 |
| 26 | 15 | 1.2281 | 10 | 25.96 | 28.57 | 0.228 | 254.02 | 248.94 | -2.37 | 46 |
| 27 | 14 | 1.2540 | 8 | 24.72 | 27.95 | 0.194 | 254.06 | 249.29 | -1.60 | 42 |
| 27 | 14 | 1.2540 | 9 (trim) | 24.89 | 27.98 | 0.220 | 254.06 | 249.07 | -1.80 | 45 |
| 27 | 14 | 1.2540 | 10 | 25.08 | 28.02 | 0.239 | 254.06 | 248.98 | -2.02 | 42 |
| 28 | 13 | 1.2732 | 8 | 23.87 | 27.29 | 0.203 | 254.04 | 249.37 | -1.31 | 44 |
| 28 | 13 | 1.2732 | 9 (trim) | 24.06 | 27.30 | 0.230 | 254.01 | 249.15 | -1.51 | 42 |
| 28 | 13 | 1.2732 | 10 | 24.25 | 27.34 | 0.250 | 254.01 | 249.06 | -1.74 | 43 |
| 29 | 12 | 1.2840 | 8 | 23.17 | 26.82 | 0.212 | 254.06 | 249.55 | -0.93 | 42 |
| 29 | 12 | 1.2840 | 9 (trim) | 23.36 | 26.85 | 0.240 | 254.06 | 249.30 | -1.15 | 43 |
| 29 | 12 | 1.2840 | 10 | 23.56 | 26.88 | 0.260 | 254.06 | 249.21 | -1.40 | 46 |
| 30 | 11 | 1.2872 | 8 (trim) | 22.49 | 26.17 | 0.214 | 254.04 | 249.77 | -0.64 | 38 |
| 30 | 11 | 1.2872 | 9 | 22.68 | 26.18 | 0.241 | 254.01 | 249.52 | -0.87 | 41 |
| 30 | 11 | 1.2872 | 10 | 22.88 | 26.22 | 0.262 | 254.01 | 249.43 | -1.12 | 40 |
| 31 | 10 | 1.2831 | 8 (trim) | 21.77 | 25.76 | 0.219 | 254.05 | 250.01 | -0.11 | 41 |
| 31 | 10 | 1.2831 | 9 | 21.99 | 25.80 | 0.250 | 254.05 | 249.76 | -0.37 | 40 |
| 31 | 10 | 1.2831 | 10 | 22.21 | 25.83 | 0.267 | 254.05 | 249.66 | -0.64 | 41 |
| 32 | 9 | 1.2714 | 8 (trim) | 21.17 | 25.24 | 0.220 | 254.01 | 250.32 | +0.33 | 43 |
| 32 | 9 | 1.2714 | 9 | 21.38 | 25.28 | 0.250 | 254.01 | 250.06 | +0.06 | 42 |
| 32 | 9 | 1.2714 | 10 | 21.59 | 25.31 | 0.271 | 254.01 | 249.96 | -0.20 | 39 |

The worst case is N = 24 at code 10 (band 18), -3.00 ps, which is also the code that the trim gives there. The mismatch samples run that case. At each code the skew rises with N, so the bench's two ends of N bound the sweep at this corner, and each code step moves it by 0.1 to 0.3 ps. Each warm state cost 11 to 15 s of CPU.

The replica path takes the same time at every N and code (254.0 to 254.1 ps). The retimer path grows by about 1 ps from N = 24 to 32 and falls by 0.2 to 0.4 ps from code 8 to 10. The stable point falls by 6.5 to 6.7 ps with the ring period from N = 24 to 32, which sets most of the trend.

## Trim law a = 6.5, b = 0, c = -0.0625

The earlier coefficients, the register block's reset values before the present fit (trim_a 52, trim_b 0, trim_c -2), give code 7 for N = 24 to 28 and code 6 for N = 29 to 32 at every corner. That sweep ran with

    python3 -m bench.skew --corner tt --ratios 24,25,26,27,28,29,30,31,32 --codes 7,6 --dir runs/skew/sweep_tt

which is the same set of codes as `--codes trim-all` for that law. Nothing failed and no run was repeated, and it took 1049 s of CPU and 1148 s of wall time.

| N | Band | VCTRL (V) | Code | Stable point (ps) | ctr lead (ps) | beta | Replica path (ps) | Retimer path (ps) | Skew (ps) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| 24 | 18 | 1.2714 | 7 | 27.26 | 29.95 | 0.152 | 254.02 | 249.27 | -2.10 | 47 |
| 24 | 18 | 1.2714 | 6 | 26.70 | 29.92 | 0.138 | 254.02 | 249.24 | -1.52 | 50 |
| 25 | 16 | 1.1796 | 7 | 25.94 | 29.49 | 0.147 | 254.08 | 249.26 | -1.33 | 47 |
| 25 | 16 | 1.1796 | 6 | 25.35 | 29.45 | 0.141 | 254.08 | 249.22 | -0.73 | 46 |
| 26 | 15 | 1.2280 | 7 | 25.00 | 28.47 | 0.164 | 254.02 | 249.28 | -1.32 | 44 |
| 26 | 15 | 1.2280 | 6 | 24.34 | 28.44 | 0.148 | 254.02 | 249.25 | -0.64 | 43 |
| 27 | 14 | 1.2540 | 7 | 24.05 | 27.92 | 0.170 | 254.06 | 249.35 | -0.89 | 49 |
| 27 | 14 | 1.2540 | 6 | 23.42 | 27.89 | 0.156 | 254.06 | 249.32 | -0.24 | 47 |
| 28 | 13 | 1.2732 | 7 | 23.21 | 27.24 | 0.180 | 254.02 | 249.46 | -0.58 | 44 |
| 28 | 13 | 1.2732 | 6 | 22.57 | 27.20 | 0.164 | 254.01 | 249.41 | +0.08 | 46 |
| 29 | 12 | 1.2840 | 7 | 22.52 | 26.78 | 0.188 | 254.06 | 249.62 | -0.23 | 52 |
| 29 | 12 | 1.2840 | 6 | 21.89 | 26.75 | 0.169 | 254.06 | 249.57 | +0.42 | 52 |
| 30 | 11 | 1.2871 | 7 | 21.82 | 26.11 | 0.190 | 254.01 | 249.85 | +0.08 | 44 |
| 30 | 11 | 1.2871 | 6 | 21.19 | 26.08 | 0.174 | 254.01 | 249.80 | +0.75 | 57 |
| 31 | 10 | 1.2830 | 7 | 21.11 | 25.73 | 0.195 | 254.05 | 250.09 | +0.62 | 48 |
| 31 | 10 | 1.2830 | 6 | 20.49 | 25.70 | 0.176 | 254.05 | 250.03 | +1.27 | 43 |
| 32 | 9 | 1.2714 | 7 | 20.50 | 25.21 | 0.195 | 254.01 | 250.41 | +1.06 | 41 |
| 32 | 9 | 1.2714 | 6 | 19.87 | 25.18 | 0.180 | 254.01 | 250.35 | +1.72 | 41 |

The worst case with that law is N = 24 at code 7, -2.10 ps. Code 7 reads 0.6 to 0.7 ps below code 6 at every N, and the skew rises with N at both codes.
