# fatmix: runs outside CI

These runs complete the sign-off run's five corners. All are on the extracted core of commit
90229e1 (Magic's extraction with its parallel fingers merged), the bias block and DAC as
schematics, and were made on 2026-12-21. **X1** is `make crossings`, **X2** is `make flatness`,
**X3** is `signoff sim signoff/fatmix.toml conv --corner ss_hot` on a copy of the tree with the
deep n-well junctions removed from cells/fatmix.spice, and **R3** is the sign-off run named in
the README.

## 1. Crossings of the ranges

The trim runs at 1.8 V and 27 C on the part's own process and holds its code at the corner. The
table below gives each row's figure where the specification's ranges cross (X1). Every row is met
at every crossing.

| corner | process, supply, temperature, passives | code | Re(Zin), ohm | gain, dB | power, mW | return ratio peak, dB | start-up, us | least V_DS (where), V |
|---|---|---|---|---|---|---|---|---|
| ss_fastrc_hiv_cold | ss, 1.98 V, -40 C, low R and C | 13 | 94.0 | 1.24 | 24.47 | -10.94 | 0 | 0.220 (tail) |
| ff_slowrc_lowv_hot | ff, 1.62 V, 85 C, high R and C | 30 | 106.0 | -2.30 | 17.90 | -12.24 | 0 | 0.232 (tail) |
| sf_cold | sf, 1.62 V, -40 C, typical | 22 | 95.8 | 0.02 | 14.64 | -11.39 | 0 | 0.169 (tail) |
| sf_hot | sf, 1.62 V, 85 C, typical | 22 | 100.9 | -0.51 | 20.99 | -11.73 | 0 | 0.238 (cascode) |
| fs_cold | fs, 1.62 V, -40 C, typical | 20 | 95.9 | 0.06 | 14.71 | -11.14 | 0 | 0.183 (tail) |
| fs_hot | fs, 1.62 V, 85 C, typical | 20 | 103.1 | -0.80 | 20.88 | -11.55 | 0 | 0.187 (cascode) |

The return ratio never reaches 0 dB, so the phase margin reads 180 degrees; the gain margin,
taken where the phase crosses -180 degrees, is 13.4 dB at the worst crossing (slow devices at
1.98 V and -40 C). Power at
typical is the specification's row; the 24.5 mW at the slow, high-supply crossing is not judged.

## 2. Gain flatness and compression

The upper-sideband gain at 3.8 GHz was run with the IF at 10, 100 and 510 MHz over a 100 ns window
(X2), and with a -27 and a -15 dBm IF (compress, R3). The table below gives both at each corner.

| corner | gain at 10 / 100 / 510 MHz, dB | flatness, dB | compression at -15 dBm, dB |
|---|---|---|---|
| tt | 0.35 / 0.30 / -0.28 | 0.63 | 0.15 |
| ss_hot | -0.52 / -0.61 / -1.40 | 0.88 | 0.25 |
| ss_cold | -0.66 / -0.75 / -1.55 | 0.89 | 0.43 |
| ff_cold | 0.88 / 0.90 / 0.54 | 0.37 | 0.06 |
| ff_hot | -2.20 / -2.29 / -3.01 | 0.81 | 0.12 |

Both stay inside what the model's rows will need (flatness within 2 dB, input P1dB at -15 dBm or
more); the model itself is pending. The compression column is R3's compress bench.

## 3. Deep n-well junctions

The p-well to deep n-well junctions of the followers (68.64 um2, 33.2 um each) and of M2 (176.32
um2, 61.6 um each), and the deep n-well to substrate junction (706.64 um2, 223.2 um), are placed in
cells/fatmix.spice. M2's p-well sits on its own source, which is 10 ohm from the port, so it is
placed on the port: about 65 fF, 4.8 kohm at 510 MHz against 50 ohm a side. At ss_hot the
conversion gain was -0.646 dB with the junctions (R3, code 29) and -0.654 dB without them (X3,
code 30): the junctions move the trim by one code and the gain by under 0.01 dB.

## 4. Extraction and CI time

The extracted core holds 710 transistors, one a gate finger. Merged into 23 instances by
layout/reduce.py, a 3 ns LO run took 6 s against 32 to 38 s, with the operating point equal to
eight digits. A 4 ps step moved the typical gain by 0.017 dB against 2 ps and halved the run.
With both, the whole sign-off run (R3) took 16 min 46 s on 8 cores.
