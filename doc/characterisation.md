# fatmix: runs outside CI

These runs complete the sign-off run's five corners. All are on the extracted core of commit
90229e1 (Magic's extraction with its parallel fingers merged), the bias block and DAC as
schematics, and were made on 2026-12-21. **X1** is `make crossings`, **X2** is `make flatness`,
**X3** is `signoff sim signoff/fatmix.toml conv --corner ss_hot` on a copy of the tree with the
deep n-well junctions removed from cells/fatmix.spice, and **R3** is the sign-off run named in
the README.

**X9** is `make wake-full` and **X10** `make crossings-power`, both on the circuit of commit
5db983b (the design of this landing), made on 2026-12-21 (sections 10 and 12). **S1** to **S3** and **M6** are
the transient step study of section 11. An earlier X9 on commit 0a892fe had not finished after
100 minutes of one core and gave no figures.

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

A review run of commit e5cd5af on two cores (`taskset -c 0,1`) took 85 min 48 s, 4 min under the
90 allowed there. This landing moves the power-mode runs to their own file, runs the wake's
LO-static run without the well junctions in a second session, adds the rail rows (figures of
existing runs) and takes the whole-circuit step from 4 to 6 ps (section 11). **R9** is `.ci/run` on
a fresh clone of commit 5db983b, with ../shared beside it and an empty HOME, under
`taskset -c 0,1 /usr/bin/time -v`: green in 67 min 58 s with 127.1 min of user and system time,
22 min under the 90 allowed. X9 and X10 ran on other cores of the machine during its first
15 min. The table below gives each bench's time summed over its runs, from the run folders, one
run a core, beside the review's two-core run of e5cd5af.

| bench | runs | R9, s | e5cd5af, s |
|---|---|---|---|
| spur    | 15 | 1933 | 2806 |
| model   | 5  | 1600 | 1738 |
| zin     | 15 | 912  | 1492 |
| startup | 10 | 869  | 708  |
| wake    | 5  | 782  | 1066 |
| conv    | 5  | 374  | 616  |
| flow    | 1  | 194  | 566  |
| off     | 5  | 121  | 130  |
| cosim, stab | 10 | 84 |     |

The planted faults of fatmix took 269 s and the core's whole configuration (DRC, LVS,
extraction, conv at five corners and its layout fault) about 4 min. The 6 ps step saved most in
spur, zin and conv. The start-up deck is unchanged but took 23% longer. Its runs came early in
R9, while X9 and X10 shared the machine, and the bias block now has more devices; the two causes
were not separated. **R10**, `.ci/run` on a fresh clone of commit 3cc7dda (R9's circuit and benches
with one shared command-line helper, the docs and the crossing's row in signoff/pending) on 8
cores under `/usr/bin/time -v`, was green in 24 min 12 s with 140.2 min of user and system time,
under the 170 minutes allowed there, and its values equal R9's row for row.

The spectral-purity landing adds the LO-leakage DAC to every whole-circuit run, the LO-leakage
trim to zin (four or six short LO-only reads a run) and six zin runs at the hot corners, and
draws each DAC's unit groups as one instance each (section 13, D1). **R11**, `.ci/run` on a
fresh clone of commit 33c14f6 under `taskset -c 0,1`, failed: every row was met or pending, but
the planted fault lo_dac_sign_inverted left its row without a value instead of failing it (the
bench stopped on the procedure's refusal), which the sign-off tool does not count as caught.
**R12**, on a fresh clone of commit d2ba701 (a refused part keeps code 16 and is flagged), with
../shared beside it and an empty HOME, under `taskset -c 0,1 /usr/bin/time -v`, is green in
53 min 28 s with 103.4 min of user and system time: fatmix SIGNOFF OPEN (spec 56 of 65, the
nine failing items exactly the rows of signoff/pending; faults 5 of 5) and fatmix_core SIGNOFF
PASS. The table below gives each bench's time summed over its runs in R12, from the run folders
(the start-up deck's folders hold no such record and are left out).

| bench | runs | R12, s | R9, s |
|---|---|---|---|
| spur    | 15 | 1754 | 1933 |
| zin     | 21 | 1650 | 912  |
| model   | 5  | 757  | 1600 |
| wake    | 5  | 558  | 782  |
| conv    | 5  | 250  | 374  |
| flow    | 1  | 153  | 194  |
| off     | 5  | 83   | 121  |
| cosim, stab | 10 | 49 | 84 |

The planted faults of fatmix took 182 s, and the core's configuration 187 s.
**R13**, `.ci/run` on a fresh clone of commit c6d8111 (R12's circuit and benches with the docs
from R12) on 8 cores under `/usr/bin/time -v` with an empty HOME, was green in 18 min 48 s with
111.0 min of user and system time, under the 170 minutes allowed there, and its values equal
R12's row for row.

**R18**, `.ci/run` on a fresh clone of commit 941884e (the circuit of commit ceafad2 with the
device check and the row zin_ss_hiv_cold pending, section 14) with ../shared beside it and an
empty HOME, under `taskset -c 0,1 /usr/bin/time -v`, is green in 24 min 46 s with 47.5 min of
user and system time: fatmix SIGNOFF OPEN (spec 56 of 66, the ten failing items exactly the
colon rows of signoff/pending; faults 5 of 5) and fatmix_core SIGNOFF PASS. Its values.csv
equals, row for row, the five corners of X24 (section 14), from which the README and the
datasheet take their figures. R18 took less than half of R12's 53 min 28 s on the same circuit,
with two zin runs more; the cause of the difference was not investigated.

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

X9 trims the part at typical (code 16), measures its settled gain and Re(Zin), and runs it through
5 us off and the wake with the LO static, on the top level without its pw2dn junctions as the
wake bench does. The wake pulse ended 1.23 us after en rose, read from wkb in that run. From the
state 0.15 us before that end the LO at -3 dBm a side and a -27 dBm IF run on the full top level,
at the 6 ps step, until 2.2 us after en rose. Gain at 3.8 GHz and Re(Zin) are read in 20 ns
windows ending at each time. The run took 22 min 55 s of one core, where the 3 us LO-running run
at 4 ps of the previous step had not finished after 100 min.

The table below gives the wake at typical with the LO running, against the settled gain of
0.344 dB and Re(Zin) of 98.45 ohm.

| time from en rising, us | gain, dB | gain from settled, dB | Re(Zin), ohm | Re(Zin) from settled, ohm |
|---|---|---|---|---|
| 1.25 | 0.352 | 0.008 | 98.74 | 0.28 |
| 1.5  | 0.356 | 0.012 | 98.39 | -0.06 |
| 1.75 | 0.351 | 0.007 | 98.23 | -0.23 |
| 2.0  | 0.348 | 0.004 | 98.19 | -0.26 |
| 2.2  | 0.349 | 0.005 | 98.18 | -0.27 |

With the LO running from before the pulse ends, the part is within 0.012 dB and 0.28 ohm of its
settled gain and Re(Zin) from 1.25 us on. The CI wake bench, LO static until 2 us, reads 98.40 ohm
at typical (W17), 0.21 ohm from this run. Windows before the LO starts are not read, so X9 says
nothing about the part during the pulse.

## 11. Transient step of the whole-circuit benches

The whole-circuit benches integrated at T_STEP (benches/mixer.py) of 4 ps until this study, and now at
6 ps. It sets the LO-only run
and every measured window of conv, zin, spur, off and wake, and the model's quad and whole-circuit
runs. The model's 3.8 GHz output runs take OUT_STEP (benches/model_runs.py, the same step), and its
LO-static gm runs 25 ps. The runs through the off state take SLOW_STEP (5 ns) and are not part of
this study, and neither the stab bench nor the start-up deck integrates the whole circuit.

**S1** is `signoff sim signoff/fatmix.toml conv zin spur wake model --corner ff_cold --samples 0
-j 3` on a clone of commit e5cd5af with T_STEP and OUT_STEP set together to 2, 4, 6 and 8 ps, one
step at a time, made on 2026-12-21 (the commit alone, without the uncommitted changes of the
shared work tree). ff_cold is the corner with the least Re(Zin) margin. The 4, 6
and 8 ps sets were run twice and gave the same figures to every printed digit. **S2** is the conv
bench alone on the same clone at 1, 3, 3.9, 4.1, 5 and 7 ps, and **S3** is conv at 3, 4 and 5 ps
with `.option reltol=1e-4` added to the deck. The off bench, whose 20 ns window also takes T_STEP,
and the sweeps of benches/sweeps.py were not run.

### 11.1 Figures against the step

The table below gives every figure that a row judges at ff_cold, at each step of S1, with its
move against 2 ps, its margin to the row's limit at 2 ps, and whether each move is under a tenth
of that margin. The power row is judged at tt only, and its 25 mW is applied here as well.

| figure | row, limit | 2 ps | 4 ps | 6 ps | 8 ps | move at 4 / 6 / 8 ps | margin | under a tenth, 4 / 6 / 8 ps |
|---|---|---|---|---|---|---|---|---|
| conversion gain, dB | conv_gain, at least -5 | 0.909 | 0.951 | 0.919 | 0.910 | +0.042 / +0.010 / +0.001 | 5.909 | yes / yes / yes |
| supply power, mW | power, at most 25 | 24.14 | 24.13 | 24.14 | 24.12 | -0.01 / -0.01 / -0.02 | 0.86 | yes / yes / yes |
| Re(Zin) after trim, ohm | zin, 90 to 110 | 92.74 | 93.54 | 93.41 | 93.10 | +0.80 / +0.68 / +0.37 | 2.74 | no / no / no |
| input reflection, dB | input_reflection (stretch), at most -10 | -27.88 | -27.88 | -27.88 | -27.88 | 0 / 0 / 0 | 17.88 | yes / yes / yes |
| supply-spur rejection, dB | supply_spur, at least 30 | 39.88 | 39.65 | 39.39 | 39.78 | -0.23 / -0.49 / -0.10 | 9.88 | yes / yes / yes |
| flatness (model), dB | flatness, at most 2 | 0.508 | 0.508 | 0.508 | 0.508 | 0 / 0 / 0 | 1.492 | yes / yes / yes |
| input P1dB (model), dBm | input_p1db, at least -15 | -6.47 | -6.56 | -6.44 | -6.53 | -0.09 / +0.03 / -0.05 | 8.53 | yes / yes / yes |
| model against transistors, dB | model_vs_transistors, at most 1 | 0.101 | 0.103 | 0.112 | 0.109 | +0.002 / +0.011 / +0.008 | 0.899 | yes / yes / yes |
| compression at -15 dBm, transistors, dB | compression_large_signal (stretch), at most 1 | -0.042 | 0.052 | 0.037 | 0.021 | +0.094 / +0.079 / +0.063 | 1.042 | yes / yes / yes |
| compression at -15 dBm, model, dB | compression_model, none | 0.089 | 0.110 | 0.074 | 0.110 | +0.021 / -0.015 / +0.021 | | no limit |
| M2's least current at -15 dBm, mA | m2_current_large_signal, at least 0.01 | 0.681 | 0.684 | 0.681 | 0.679 | +0.004 / +0.001 / -0.001 | 0.671 | yes / yes / yes |
| gain 2 us after en rises, from settled, dB | wake_gain, at most 1 | 0.062 | 0.031 | 0.014 | 0.035 | -0.031 / -0.048 / -0.027 | 0.938 | yes / yes / yes |
| Re(Zin) 2 us after en rises, ohm | wake_zin, 90 to 110 | 94.19 | 93.29 | 93.43 | 94.35 | -0.90 / -0.76 / +0.16 | 4.19 | no / no / yes |
| Re(Zin) settled, wake bench, ohm | none (zin's 90 to 110 applied) | 92.63 | 93.48 | 93.38 | 93.08 | +0.85 / +0.75 / +0.45 | 2.63 | no / no / no |
| Re(Zin) 2 us after en rises minus settled, ohm | none | 1.56 | -0.20 | 0.05 | 1.27 | -1.76 / -1.51 / -0.29 | | no limit |
| largest V_DS, conv, V | device_vds_conv_ff_cold, at most 1.98 | 1.97891 | 1.97888 | 1.97885 | 1.97883 | -0.03 / -0.06 / -0.08 mV | 1.09 mV | yes / yes / yes |
| largest V_GS, V_GD, conv, V | device_vgs_conv_ff_cold, device_vgd_conv_ff_cold, at most 1.98 | 1.98043, 1.98039 | same | same | same | under 0.01 mV | -0.43, -0.39 mV | missed at every step (pending) |
| largest V_GS, V_GD, V_DS, wake, V | device_*_wake_ff_cold, at most 1.98 | 2.124, 2.122, 2.066 | same | same | same | 0 | -0.144, -0.142, -0.086 | missed at every step (pending) |

The wake's device maxima come from its LO-static run, whose step is SLOW_STEP, so T_STEP does not
reach them. The trim code (15), the headroom rows, the input reflection and the model's flatness
come from operating points and AC runs and read the same at every step.

Every figure except Re(Zin) moves by under a tenth of its margin at 4, 6 and 8 ps. Re(Zin) moves
by 0.37 to 0.90 ohm against a tenth of 0.26 to 0.42 ohm, at the present 4 ps as well.

### 11.2 Scatter of Re(Zin) with the step

At ff_cold Re(Zin) does not settle towards one value as the step shrinks. The table below gives
conv's gain and Re(Zin) at ten steps (S1 and S2).

| step, ps | points a LO period | gain, dB | Re(Zin), ohm |
|---|---|---|---|
| 1   | 270 | 0.947 | 93.34 |
| 2   | 135 | 0.909 | 92.74 |
| 3   | 90  | 0.868 | 91.53 |
| 3.9 | 69  | 0.940 | 93.27 |
| 4   | 68  | 0.951 | 93.54 |
| 4.1 | 66  | 0.983 | 94.18 |
| 5   | 54  | 0.977 | 94.26 |
| 6   | 45  | 0.919 | 93.41 |
| 7   | 39  | 0.953 | 93.83 |
| 8   | 34  | 0.910 | 93.10 |

Over 1 to 8 ps Re(Zin) reads 91.53 to 94.26 ohm (standard deviation 0.79 ohm) with no trend, and
1 ps differs from 2 ps by 0.61 ohm. The gain follows it (0.868 to 0.983 dB, correlation 0.95), so
the 2 ps reference carries the same scatter as the steps judged against it. A tighter Newton
tolerance does not remove it: S3 gave 91.54, 93.54 and 94.08 ohm at 3, 4 and 5 ps, against 91.53,
93.54 and 94.26 ohm at the default reltol. The two halves of each 20 ns window agree within
0.33 ohm, and fitting out a slow drift moves the figure by under 0.1 ohm, so the scatter lies in
the integrated LO-running state and not in the measure. The earlier runs at tt moved Re(Zin) by at
most 0.66 ohm from 2 to 8 ps, and monotonically. The cause was not isolated. The spread is
as large as the zin row's margin at ff_cold (2.74 ohm at 2 ps, 1.53 ohm at 3 ps), whatever step is
chosen.

### 11.3 The step in the phasor

The measured windows hold whole LO and IF periods (conv's 20 ns holds 74 LO periods), so the LO
at the port drops out of the 100 MHz phasor at any step. mixer.phasor interpolates ngspice's
points linearly onto its 0.5 ps grid, which is finer than every step, and linear interpolation
reads a tone at f low by sinc²(f·step). At 3.8 GHz that is 0.002, 0.007, 0.015 and 0.026 dB at 2,
4, 6 and 8 ps. Taking every second and every third point of S1's 4 ps output lowered its gain by
0.017 and 0.044 dB, against 0.020 and 0.053 dB predicted. The error cancels in the spur rejection,
the compression and cg_error, whose two sides share a frequency and a step, and it is under
1e-5 dB at 100 MHz, so only the gain itself carries it.

### 11.4 CPU time

The table below gives each bench's time on its own core (`-j 3` gives each running bench a core)
and the set's user and system time under /usr/bin/time, in seconds, as the mean of the two runs
at 4, 6 and 8 ps. Other sessions shared the 8 cores (load average 4 to 9), and repeated sets
differed by up to 24% (6 ps: 654 and 811 s).

| bench | 2 ps | 4 ps | 6 ps | 8 ps |
|---|---|---|---|---|
| conv                | 121  | 90  | 80  | 82  |
| zin                 | 127  | 86  | 77  | 81  |
| spur                | 346  | 208 | 173 | 155 |
| wake                | 296  | 203 | 162 | 139 |
| model               | 473  | 417 | 275 | 275 |
| set, user + system  | 1367 | 980 | 732 | 704 |

Against 4 ps, 6 ps saves 248 s of CPU time on this set (25%) and 8 ps 276 s (28%), and 2 ps costs
387 s more. The parts that do not scale with the step (the trim sweep, the AC block runs, the
wake's LO-static run and the model's 25 ps runs) leave 8 ps little over 6 ps. In CI the same
benches run at five corners, zin and spur at ten samples more, and the model again for its
planted fault. Scaled from ff_cold, 6 ps would save about 30 min of CPU time there, about 15 min
on two cores. That figure is an estimate, and no CI run was made at 6 ps.

### 11.5 The step chosen

No step passes the test as set, the former 4 ps included, because Re(Zin) scatters from step to
step by more than a tenth of its margin. Every other figure passes at 6 and at 8 ps. T_STEP and
OUT_STEP are now 6 ps. Its Re(Zin) (93.41 ohm) lies inside the band that 1 to 4 ps span (91.53 to
93.54 ohm), and it saves a quarter of the set's CPU time. 8 ps also passes at ff_cold but was not
taken: at tt it moved the gain by -0.052 dB against 2 ps, more than a tenth of the 0.34 dB by
which the typical gain clears its 0 dB stretch row, its output runs read 0.14 dB of false
compression at tt (design failures, entry 31), and it saves only 28 s more than 6 ps here.

**M6** is the model bench at 6 ps at tt and ss_cold (`signoff sim signoff/fatmix.toml model
--corner tt,ss_cold --samples 0`) on the design of this landing, where the compression is larger
than at ff_cold. The transistors' compression at -15 dBm read 0.14 dB at tt and 0.47 dB at
ss_cold, the model's 0.18 and 0.37 dB, P1dB -7.9 and -10.8 dBm, the flatness 0.68 and 0.79 dB and
the model within 0.06 dB of the transistors, in line with R8 at 4 ps (P1dB -10.9 dBm worst, at
ss_cold). The Re(Zin) scatter at ff_cold does not depend on the choice of step and is left open:
it is as large as the zin row's margin at ff_cold.

## 12. Power modes at the crossings of the ranges

X10 runs the off and wake benches at the eight crossings of slow and fast devices with both
supplies and both temperatures, the passives against the devices (ss with low R and C, ff with
high R and C). ff_slowrc_lowv_hot is the locked ff_hot. Each part
is trimmed at 1.8 V and 27 C as in CI and holds its code at the crossing. The tables below give
the wake and the off state by crossing, with each run's wall time on one core of its own (five
runs at once on 8 cores). No run crawled: with the pw2dn junctions out of the LO-static run
through the off state (design failures, entry 52) the slowest wake run took 216 s.

| crossing | code | Re(Zin) settled, ohm | at 2 us, ohm | from settled, ohm | gain from settled, dB | rail excess, wake, V | wake run, s |
|---|---|---|---|---|---|---|---|
| ss_fastrc_lowv_cold | 9 | 97.27 | 97.24 | 0.031 | 0.015 | 0.071 | 187 |
| ss_fastrc_hiv_cold | 9 | 94.58 | 94.61 | 0.029 | 0.006 | 0.056 | 215 |
| ss_fastrc_lowv_hot | 9 | 111.68 | 111.79 | 0.115 | 0.018 | 0.042 | 188 |
| ss_fastrc_hiv_hot | 9 | 100.68 | 100.99 | 0.312 | 0.022 | 0.063 | 216 |
| ff_slowrc_lowv_cold | 26 | 97.90 | 97.97 | 0.070 | 0.007 | 0.050 | 148 |
| ff_slowrc_hiv_cold | 26 | 96.71 | 96.74 | 0.037 | 0.000 | 0.058 | 175 |
| ff_slowrc_lowv_hot | 26 | 105.14 | 105.06 | 0.080 | 0.009 | 0.043 | 156 |
| ff_slowrc_hiv_hot | 26 | 104.66 | 104.91 | 0.246 | 0.000 | 0.045 | 188 |

| crossing | off current, uA | from 1 us after en falls, uA | output at the LO, dBm | output at 3.8 GHz, dBm | rail excess, off, V | off run, s |
|---|---|---|---|---|---|---|
| ss_fastrc_lowv_cold | 0.218 | 0.96 | -74.0 | -120.2 | 0.074 | 28 |
| ss_fastrc_hiv_cold | 0.212 | 0.81 | -74.0 | -120.2 | 0.035 | 29 |
| ss_fastrc_lowv_hot | 0.200 | 0.81 | -74.0 | -121.7 | 0.026 | 29 |
| ss_fastrc_hiv_hot | 0.205 | 0.56 | -74.0 | -121.6 | 0.029 | 27 |
| ff_slowrc_lowv_cold | 0.189 | 1.46 | -72.5 | -119.5 | 0.047 | 34 |
| ff_slowrc_hiv_cold | 0.182 | 1.32 | -72.5 | -119.6 | 0.021 | 31 |
| ff_slowrc_lowv_hot | 0.245 | 0.97 | -72.5 | -119.9 | 0.024 | 38 |
| ff_slowrc_hiv_hot | 0.264 | 0.79 | -72.4 | -119.9 | 0.028 | 40 |

Every power-mode row of the project holds at every crossing: the wake lies within 0.31 ohm and
0.022 dB of its settled values, the off current under 0.27 uA, and no device more than 0.074 V over
the crossing's supply. One locked row misses at one crossing: at ss_fastrc_lowv_hot (slow devices,
1.62 V, 85 C, fast passives) the trimmed Re(Zin) reads 111.7 ohm settled, over the
specification's 110 ohm. It is the drift of R0 from the trim's 1.8 V and 27 C that the revision of
the first cut set out to shrink (design review, section 2), and at that crossing it adds up. It
is listed in signoff/pending and not mended in this step. The 1.98 V device rows miss at the
1.98 V crossings as they do at ff_cold, by at most 0.035 V.

## 13. Spectral purity: LO leakage, its trim and 2 f_LO

The runs of this section were made on 2026-12-21. **P1** is `signoff sim signoff/fatmix.toml conv
--corner tt` on commit 283eb24 (the core before its redraw), **P2** the same with `--schematic`.
**P3** to **P8** are copies of P2's deck with zero-volt sources at the quad's inputs and in the
cascodes', bleeds' and loads' branches, and with the changes of the design failures note, entry 56
(P4 bleed to M1's drains, P5 with the cascode halved, P6 and P7 switches of 8 and 12 um, P8 all
three). **P9** is P2's deck with an ideal 20 uA source from d1p to d1n (40 uA of differential
current into the quad), and **P10** an LO-leakage read of 10 ns with the LO alone on the
schematic at tt, evaluated over windows of 6 to 16 LO periods after 1 to 8 ns. **L1** to **L4**
are the layout runs of the redrawn core (conv at the five corners, entries 53 to 55), **D1** three
pairs of conv runs at tt that time the LO-leakage DAC, **T0** and **T1** the two passes of
`make trim-target` on the design of this landing (zin at the five corners, ten samples at tt and
three at ss_hot and ff_hot, six at once), **F1** zin at tt on a copy of the tree with the planted
fault lo_dac_sign_inverted applied, and **X11** `make spectra`.

The table below gives the LO leakage at the output that the production trim reads (the LO alone,
8 periods after 2 ns from the static point) and the codes over the ten samples at tt in T1.

| part | match code | LO-leakage code | before the LO trim, dBm | after, dBm |
|---|---|---|---|---|
| nominal | 17 | 16 | -62.1 | -62.1 |
| sample 1 | 16 | 11 | -39.0 | -63.5 |
| sample 2 | 19 | 20 | -42.3 | -59.4 |
| sample 3 | 13 | 23 | -35.3 | -58.8 |
| sample 4 | 13 | 9 | -36.2 | -62.6 |
| sample 5 | 16 | 14 | -44.5 | -59.4 |
| sample 6 | 19 | 16 | -59.1 | -59.1 |
| sample 7 | 15 | 14 | -45.5 | -62.3 |
| sample 8 | 16 | 19 | -44.7 | -62.7 |
| sample 9 | 17 | 20 | -41.7 | -62.6 |
| sample 10 | 15 | 22 | -38.3 | -59.6 |

The trim brings every sample from -59.1 to -35.3 dBm down to -63.5 to -58.8 dBm, and it moves
the LO-static Re(Zin) by at most 0.012 ohm. The nominal part reads -62.1 dBm at tt, -66.4 at
ss_hot, -68.3 at ss_cold, -64.1 at ff_hot and -63.7 at ff_cold. With the code found at 1.8 V and
27 C held at the hot corners, the three samples read -52.8, -58.3 and -60.6 dBm at ss_hot and
-55.3 and -67.8 dBm at ff_hot; T1 gave no figure for ff_hot sample 3, whose check read the
procedure then refused (design failures note, entry 60). With the procedure's fix R12 keeps code
24 there, which reads -53.5 dBm held at ff_hot.

The DAC's step was sized from P9: 40 uA of differential current moves the output at f_LO to
-36.5 dBm at tt, so -35.3 dBm, the worst of T1's samples, is an offset of about 44 uA, and the
worst of the 30 further samples of the issue (-32.4 dBm) about 64 uA. The DAC spans -104 to
+97 uA in steps of 6.5 uA at tt.

P10 set the read's window. With the plain phasor over whole LO periods the read at code 18 came
within 0.05 dB of its value after 8 ns once 2 ns had passed, and the read at code 16 (the
nominal schematic, which leaks under -80 dBm) fell under -79 dBm from 1.5 ns on; 1 ns was not
enough (-68 dBm). Taking out a quadratic trend first made the floor worse (-58 to -75 dBm),
because the 2 f_LO line, 35 dB over the leakage, leaks into the fitted trend.

D1, each pair run at once on a quiet machine: conv at tt took 72 s without the DAC and 100 s with
it, when every unit of both DACs was an instance of its own; with each group of units one
instance (m and the kit's mult) it took 57.6 s, with the same gain, power and Re(Zin) to
0.001 dB, 0.001 mW and 0.001 ohm.

F1: with the sign bit inverted the first reads are -35.3, -28.8 and -34.7 dBm at codes 8, 16 and
24; the procedure refuses the curvature's sign and the bench gives no figure.

## 14. Input match over the binding crossings

The trim is taken at 1.8 V and 27 C and its code is held wherever the part runs, so the trimmed
Re(Zin) must hold 90 to 110 ohm at every crossing of the supply and temperature ranges, on every
process corner with its own passives. The runs of this section were made on 2026-12-23 on the
design that ships, whose bias block and trim DAC are those of commit ceafad2 (design failures
note, entry 63, where the four attempts at the cold crossing at 1.98 V and their runs are
described). **X24** is `signoff run sweeps/crossings.toml`: every bench, row, sample and planted
fault of signoff/fatmix.toml at the five corners and at the twelve crossings of that file
(SIGNOFF FAIL on that configuration's name, which no pending row covers; at the five corners
only the rows of signoff/pending fail, and the planted faults are caught 5 of 5). **X25** is
`make crossings-match` (zin at tt, ss with high R and C and ff with low R and C, each at 1.62,
1.8 and 1.98 V and -40, 27 and 85 C, at transient steps of 3 and 6 ps). **X26** is `make
spectra`, **X27** `make rf-band` and **X28** `signoff run signoff/fatmix_core.toml` (SIGNOFF
PASS).

The table below gives the code, the LO-static value at the crossing and the trimmed LO-running
Re(Zin) at both steps, in ohm (X25).

| devices and passives | supply, V | temperature, C | code | LO static | 3 ps | 6 ps |
|---|---|---|---|---|---|---|
| tt | 1.62 | -40 | 17 | 98.8 | 95.3 | 100.1 |
| tt | 1.80 | -40 | 17 | 96.1 | 96.0 | 93.8 |
| tt | 1.98 | -40 | 17 | 94.0 | 92.9 | 93.0 |
| tt | 1.62 | 27 | 17 | 103.0 | 101.2 | 101.2 |
| tt | 1.80 | 27 | 17 | 100.8 | 99.3 | 98.8 |
| tt | 1.98 | 27 | 17 | 99.0 | 97.1 | 96.3 |
| tt | 1.62 | 85 | 17 | 103.7 | 102.1 | 105.5 |
| tt | 1.80 | 85 | 17 | 101.8 | 100.2 | 100.1 |
| tt | 1.98 | 85 | 17 | 100.5 | 96.1 | 98.4 |
| ss, high R and C | 1.62 | -40 | 26 | 95.6 | 93.1 | 95.7 |
| ss, high R and C | 1.80 | -40 | 26 | 93.3 | 92.5 | 90.9 |
| ss, high R and C | 1.98 | -40 | 26 | 91.4 | 89.7 | 90.8 |
| ss, high R and C | 1.62 | 27 | 26 | 101.5 | 101.1 | 101.7 |
| ss, high R and C | 1.80 | 27 | 26 | 100.1 | 98.6 | 99.1 |
| ss, high R and C | 1.98 | 27 | 26 | 98.6 | 97.4 | 100.0 |
| ss, high R and C | 1.62 | 85 | 26 | 104.4 | 105.7 | 105.7 |
| ss, high R and C | 1.80 | 85 | 26 | 103.6 | 101.5 | 100.0 |
| ss, high R and C | 1.98 | 85 | 26 | 102.7 | 100.3 | 102.1 |
| ff, low R and C | 1.62 | -40 | 11 | 97.9 | 97.2 | 98.7 |
| ff, low R and C | 1.80 | -40 | 11 | 96.0 | 94.7 | 94.8 |
| ff, low R and C | 1.98 | -40 | 11 | 94.9 | 92.1 | 93.9 |
| ff, low R and C | 1.62 | 27 | 11 | 102.7 | 97.1 | 99.5 |
| ff, low R and C | 1.80 | 27 | 11 | 100.2 | 97.4 | 96.8 |
| ff, low R and C | 1.98 | 27 | 11 | 98.7 | 96.0 | 100.1 |
| ff, low R and C | 1.62 | 85 | 11 | 107.1 | 103.5 | 103.5 |
| ff, low R and C | 1.80 | 85 | 11 | 103.6 | 101.7 | 100.8 |
| ff, low R and C | 1.98 | 85 | 11 | 101.8 | 98.6 | 98.3 |

The trimmed value runs from 89.7 ohm (ss at 1.98 V and -40 C, 3 ps) to 105.7 ohm (ss at 1.62 V
and 85 C), and misses 90 ohm at that one crossing and step: the row zin_ss_hiv_cold, which
judges it in CI at both steps, reads 89.7 and 90.8 ohm and is listed in signoff/pending. At
1.8 V the LO-static value falls 4.2 to 6.8% from 27 C to -40 C and rises 1.0 to 3.5% at 85 C,
because gm02 follows 1/R_B and R0 follows R_B's temperature coefficient; from 1.62 to 1.98 V it
falls by 1.7 to 5.0%, because M2's current rises with the supply (11.1% at ss and -40 C, 1.40 to
1.55 mA, with I_ref 10.4%).

The LO-running figure scatters with the transient step: the two steps differ by up to 4.8 ohm (tt at
1.62 V and -40 C) with no trend. Z1 and Z2 (design failures note, entry 63) showed the scatter to
come from the measured window's step alone: at ff_hot 3, 4, 5, 6 and 7 ps read 103.1, 107.1, 105.2,
104.7 and 105.3 ohm, and with the LO-only run and the window at different steps the figure followed
the window's step, while M2's mean current stayed within 0.4%. The project row zin_ss_hiv_cold
therefore judges its crossing at the benches' 6 ps and at 3 ps, and the wake row's 2 us figure, the
difference of two such readings, scatters as well (entry 63).

With the passives against the devices (X24) the codes are 9 (ss with fast passives) and 27 (ff
with slow passives), and the trimmed value lies between 95.5 and 104.7 ohm except at slow
devices, 1.62 V and 85 C with fast passives, where it reads 112.7 ohm and 112.6 ohm 2 us after en
rises; M1's V_DS there is 0.180 V (the figure of row m1_vds), because the pfet that feeds
v_cas's replica runs out of headroom. That crossing stays listed in signoff/pending. At 1.62 V and
-40 C three further rows miss, each listed in signoff/pending with its cause not investigated:
Re(Zin) 2 us after en rises lies 3.82 ohm from settled at slow nfets, fast pfets (row
wake_zin_settled, at most 1.5 ohm), and with the register driving the DAC in co-simulation 3 of
the trim DAC's codes land off their currents, by up to 1.6 LSB, at fast nfets, slow pfets, and 2,
by up to 0.8 LSB, at slow devices with fast passives (row register_drives_dac, 0 wrong codes).

X26 repeats X11 on this design: at typical the wanted sideband reads -27.0 dBm, the lower
sideband -26.8, the LO -59.4, 2 f_LO -18.5, 3 f_LO - f_IF and + f_IF -42.6 and -42.7, and the IF
feedthrough -72.9 dBm, and over the ten samples the LO leakage with the IF running lies between
-74.6 and -56.8 dBm, as in X11.

X27 (`make rf-band`): the gain at 3.1 and 4.2 GHz reads 0.45 and -0.31 dB at tt, -0.58 and
-1.53 at ss_hot, -0.68 and -1.37 at ss_cold, -2.17 and -3.11 at ff_hot and 1.00 and 0.48 dB at
ff_cold, falling monotonically across the band by 0.52 to 0.95 dB (X6, on an earlier core: 0.35
to 0.85 dB). The link model of X24 reads 0.49 to 0.66 dB under these runs at 3.8 GHz, and its
slope over the band differs from theirs by up to 0.67 dB at 3.1 GHz and 0.32 dB at 4.2 GHz.
