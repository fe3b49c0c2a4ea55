# fatmix: runs outside CI

These runs complete the sign-off run's five corners. All are on the extracted core of commit
90229e1 (Magic's extraction with its parallel fingers merged), the bias block and DAC as
schematics, and were made on 2026-12-21. **X1** is `make crossings`, **X2** is `make flatness`,
**X3** is `signoff sim signoff/fatmix.toml conv --corner ss_hot` on a copy of the tree with the
deep n-well junctions removed from cells/fatmix.spice, and **R3** is the sign-off run named in
the README.

**X9** is `make wake-full` on commit 0a892fe, whose circuit is that of R8, started on 2026-12-21
on one core beside R8 (section 10); it had not finished when this step closed.

Runs X4 to X8 are the long sweeps of benches/sweeps.py, each a `signoff sim` of its own
configuration in sweeps/ on three cores (`-j 3`). They were made on 2026-12-21 on the design of
commit 5ba4dd1, whose core and its extraction are those of 90229e1. **X4** is `make p1db`, **X5**
`make lo-power`, **X6** `make rf-band`, **X7** `make spectra` and **X8** `make lo-turn-on`. Every
sweep trims the part as the CI benches do (1.8 V and 27 C, code held at the corner) and starts
its measured transients from the LO-running steady state, except the turn-on (X8), which starts
from the static point.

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
With both, the whole sign-off run (R3) took 16 min 46 s on 8 cores. With the model, logic, flow
and co-simulation benches added, R4 (`.ci/run` on a fresh clone of 9273b6e) took 51 min 46 s,
while the long sweeps and design runs shared the 8 cores with it (191 min of CPU); its planted
model fault reran the model bench at five corners two at a time (18 min). The fault is now
aimed at one corner (row flatness_ff_cold) and the untrimmed Re(Zin) is read LO static. R5,
`.ci/run` on a fresh clone of 8459bfb on an otherwise idle machine, took 27 min 46 s.

The power modes add the off and wake benches, the start-up's case with en rising, the device
voltages of conv, off and wake, and a planted fault. R7, `.ci/run` on a fresh clone of 0a892fe
under `/usr/bin/time`, took 32 min 46 s on 8 cores with 191 min of user and system time, over the
170 minutes allowed, while `make wake-full` shared the machine on one core. By the run folders'
times the spur bench took 62 min of it, the model 37, zin 30, the wake 24, the start-up 17 and
the planted faults 5 min of wall time. The start-up's rows without a ramp had added a third run
a corner, its planted fault reran ten start-up runs, and the wake took 30 ns windows. R8 gives the
start-up's own rows the 10 us ramp run, aims the start-up fault at that one run (row
bias_startup_tt, as flatness_ff_cold does for the model fault) and measures the wake over 10 ns,
one IF period. R8, `.ci/run` on a fresh clone of 3942e7b under `/usr/bin/time` with an empty
HOME, took 32 min 27 s on 8 cores with 171.2 min of user and system time, 1.2 min over the bound,
again with `make wake-full` on one core beside it. After R8 the start-up's case with en rising
runs in the 10 us ramp run alone, the only one whose figures its rows read; at ff_cold that cut
the 1 ms ramp run from 230 to 176 s (`signoff sim signoff/fatmix.toml startup --corner
ff_cold`). No whole CI run was made after that change, and no run on two cores was made in this
step.

## 5. Input P1dB on the transistors

X4 ran the whole circuit at 3.8 GHz at IF powers of -27, -15, -11, -8, -5, -2 and +1 dBm at
each corner, trimmed as in CI. The table below gives the transistors' P1dB beside the link model's
(M8, the model bench at the five corners on the bench of this release).

| corner | gain at -27 / -15 / -11 / -8 / -5 dBm, dB | P1dB, transistors (X4), dBm | P1dB, model (M8), dBm |
|---|---|---|---|
| tt | 0.30 / 0.17 / -0.11 / -1.42 / -3.71 | -9.7 | -7.9 |
| ss_hot | -0.65 / -0.98 / -1.43 / -2.71 / -5.06 | -10.5 | -9.9 |
| ss_cold | -0.77 / -1.20 / -2.54 / -4.84 / -7.49 | -13.3 | -11.1 |
| ff_hot | -2.30 / -2.49 / -2.68 / -3.30 / -5.29 | -8.0 | -7.4 |
| ff_cold | 0.92 / 0.86 / 0.75 / -0.37 / -2.56 | -8.8 | -6.7 |

Every corner holds its P1dB above the specification's -15 dBm on the transistors too, the
worst at ss_cold with 1.7 dB to spare. The model reads 0.6 to 2.2 dB high, although its
compression at -15 dBm agrees with the transistors' within 0.05 dB (M8). The model's
large-signal runs hold the LO static, while with the LO running M2's least current is already
near zero at -8 dBm (0.02 mA at ss_cold and ff_cold in X4); the likely cause is that the
commutating quad adds to the swing that M2 must carry, which the static runs do not see, but it
was not isolated. This is a miss of the model, recorded here and in the datasheet; the row is
met on both.

## 6. Gain against LO power

X5 ran the conversion gain at 3.8 GHz with the LO at -9, -6, -3 and 0 dBm available per side
from 50 ohm. The table below gives it.

| corner | -9 dBm | -6 dBm | -3 dBm | 0 dBm |
|---|---|---|---|---|
| tt | -1.06 | -0.21 | 0.30 | 0.44 |
| ss_hot | -2.37 | -1.28 | -0.64 | -0.45 |
| ss_cold | -1.69 | -1.08 | -0.77 | -0.78 |
| ff_hot | -3.81 | -2.85 | -2.30 | -2.30 |
| ff_cold | 0.02 | 0.55 | 0.92 | 1.02 |

The gain saturates near -3 dBm a side, the specification's LO; 6 dB less LO costs 0.8 to 1.7 dB.

## 7. Gain against RF frequency

X6 moved the LO from 3.0 to 4.1 GHz with the IF at 100 MHz, so that the upper sideband steps
over 3.1 to 4.2 GHz in 100 MHz steps. The table below gives the ends of the band.

| corner | gain at 3.1 GHz, dB | gain at 4.2 GHz, dB |
|---|---|---|
| tt | 0.62 | 0.01 |
| ss_hot | -0.20 | -1.05 |
| ss_cold | -0.50 | -1.12 |
| ff_hot | -1.86 | -2.67 |
| ff_cold | 1.10 | 0.75 |

The gain falls monotonically across the band by 0.35 to 0.85 dB and stays above -2.7 dB
everywhere, against the specification's -5 dB at 3.8 GHz. The datasheet's plot sets these points
beside the model, which holds its switching terms at their 3.7 GHz values and reads up to 0.4 dB
off at the band's edges.

## 8. Output spectra and LO leakage

X7 ran a 100 ns window at tt with a -27 dBm IF and read the products at the output, and at
rf_p and rf_n in differential and common mode, over the ten fixed-seed mismatch samples; the
nominal part was run the same way (`signoff sim sweeps/spectrum.toml spectrum --corner tt`).
The datasheet holds the nominal spectrum. The LO leakage at the output was -53.1 dBm on the
nominal part and -48.4 to -35.9 dBm over the samples. The largest product is 2 f_LO at
-18.5 dBm, 8 dB over the wanted sideband: the quad's outputs carry the LO's second harmonic in
common mode, about 34 mV at rf_p and rf_n, and the lattice balun passes it to its output.

## 9. LO turn-on with a common-mode-loaded IF source

X8 drove the port from a source whose halves are 50 ohm to ground, started the LO at t = 0 from
the trimmed static point with a -27 dBm IF, and followed the gain, the port's common mode, M2's
current and the supply current over 2 us. X8 ran an earlier version of the driver, which took
settling against the last 10 ns; the figures below are its stored waveforms evaluated again by
the committed driver, which fits the remaining tail (time constants of 580 to 1040 ns) and takes
settling within 1% of the fitted end, and which gives the same static and final values as the
run. The table below gives the figures that matter.

| corner | gain after turn-on, dB | gain within 0.1 dB, ns | port common mode, V | its largest step, mV | port within 1%, ns | M2 within 1%, ns | M2's current, mA | Re(Zin), ohm |
|---|---|---|---|---|---|---|---|---|
| tt | -2.00 | 20 | 0.157 | 5.3 | 740 | 560 | 4.61 | 61.0 |
| ss_hot | -2.94 | 10 | 0.145 | 4.6 | 910 | 740 | 4.43 | 65.9 |
| ss_cold | -3.05 | 10 | 0.106 | 4.5 | 1110 | 850 | 3.30 | 59.1 |
| ff_hot | -4.66 | 10 | 0.146 | 8.0 | 1670 | 1470 | 4.38 | 64.5 |
| ff_cold | -1.55 | 60 | 0.160 | 7.3 | 740 | 590 | 4.56 | 57.3 |

The turn-on itself is quick: the gain settles within 60 ns and the port's common mode moves
by under 9 mV, though at ff_hot the 2 us window holds only about two of its time constants. The
source's load is the fault: it draws about 3 mA a side from the port, which
falls from about 0.34 to 0.11 to 0.16 V, so M2 carries 3.3 to 4.6 mA against 1.4 to 1.9 mA and the
DAC's sinks lose their V_DS; Re(Zin) falls to 57 to 66 ohm and the gain drops by 2.3 to 2.5 dB
against the floating source, to -4.66 dB at ff_hot, near the specification's -5 dB. The
datasheet states that the IF source must leave the port's common mode free. This is recorded as
a condition of use, not mended in this release.

## 10. The wake with the LO running

X9 trims the part at typical, measures its settled gain and Re(Zin), turns it off for 5 us with
the LO static, and then, from the state just before en rises, runs 3 us with the LO at -3 dBm a
side and a -27 dBm IF while en rises at 1 ns. Gain at 3.8 GHz and Re(Zin) are read in 20 ns
windows ending at each time.

X9 was started at 13:09 and its 3 us transient at a 4 ps step was still running after 100 min of
one core when this step closed, so it gives no figures yet. The LO-static wake of the CI bench
(datasheet, section 7) is the only record of the wake in this step.
