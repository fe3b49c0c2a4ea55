# fatmix: up-conversion mixer macro, SKY130, datasheet

## 1. Description

fatmix is a double-balanced active mixer that translates a differential 10 to 510 MHz baseband
to the 3.1 to 4.2 GHz band of an ultra-wideband transmitter. It runs from the 1.8 V rail of the
microcontroller that hosts it (1.62 to 1.98 V, -40 to 85 C) and shares that rail with the CPU.
The input is matched to 100 ohm differential by active feedback, with no inductor and no
reactive match, and the match is set in production by a 5-bit trim of the feedback device's
bias current. The trim code and the enable are held in a small register on the host's 50 MHz bus
clock. With the enable low the macro draws under a microamp at typical, and it is awake within
2 us of the enable rising, so a duty-cycled transmitter can turn it off between bursts.

The macro holds five analog blocks and one register:

- the feedback transconductance stage: an input pair M1 with its cascode, and the feedback
  followers M2 whose current sets the match;
- a Gilbert switching quad with res_high_po loads, its switch gates biased at the rail;
- a pair of deep n-well source followers that drive the balun;
- a constant-gm bias core with start-up and the replicas that bias the stack, with the enable,
  the wake pulse and the mirror lines of the power modes;
- a 5-bit binary current DAC that sinks M2's current at the port;
- the register (SystemVerilog), which drives the DAC and the enable.

Small clamps hold the IF port at vss and the outputs at vdd while the macro is off.

The balun that turns the followers' 100 ohm differential output into 50 ohm single-ended is a
lumped LC lattice with inductors of Q = 10, outside the macro; every figure below includes it.

## 2. Block diagram

```
 rail (1.8 V) --------------------------------------------------------------------------------+
 lo_p, lo_n --MIM--> quad: 4 switches, gates at vdd; R_L 405 ohm --> op, on --> followers --> rf_p, rf_n --> balun --> 50 ohm
                       s_p, s_n ^
                     cascode ---+   (gate v_cas)
                        d1p, d1n --140 ohm, 3 pF--> M2 gates
 if_p, if_n --MIM--> M1 pair, 2.8 mA tail          M2 followers --RF 10 ohm--> if_p, if_n
 trim[4:0], lotrim[4:0], en <-- register (clk, rst_n, we, addr[1:0], wdata[4:0] -> rdata[4:0])
 trim[4:0] --> 5-bit DAC --> sinks at if_p, if_n (M2's current, 0.99 mA + code x 42 uA)
 lotrim[4:0] --> 5-bit steering DAC --> sinks at d1p, d1n ((code - 16) x 6.5 uA differential, 104 uA in all)
 en --> constant-gm bias and start-up --> nb, pb, DAC reference, v_g1, v_b2, v_cas
        wake pulse (1.0 to 1.7 us) --> wkb: switches across M1's and M2's gate resistors
        mirror lines through 40 kohm --> nbo (tail, sinks), pbl (bleed, DAC references)
        on (en and not wake) --> clamps: if_p, if_n to vss and rf_p, rf_n to vdd while off
```

Each side of the input presents R0 = (1/gm02)(1 + RF gm02)/(1 + k RL' gm01), where gm01 and gm02
are the transconductances of M1 and M2, RL' is the resistance at M1's drain (the cascode's
input) and k is the share of M1's drain swing that the sense path passes to M2's gate. R0 falls
0.38 ohm for each percent of M2's current, and M2's current rises 10 to 11% from 1.62 to 1.98 V,
so the trimmed match falls with the supply as well as in the cold: at slow devices, 1.98 V and
-40 C it misses 90 ohm (section 6).

## 3. Ports

The analog macro (cells/fatmix.spice) and the register (rtl/trim_reg.sv, a standard-cell block
placed beside it) have the ports below.

| block | port | direction | description |
|---|---|---|---|
| macro | vdd, vss | supply | 1.62 to 1.98 V; the CPU's rail |
| macro | if_p, if_n | input | IF, 10 to 510 MHz, 100 ohm differential, about 0.35 V common mode set by the macro |
| macro | lo_p, lo_n | input | LO, -3 dBm a side from 50 ohm, AC-coupled inside |
| macro | rf_p, rf_n | output | follower outputs, 100 ohm differential into the balun, which carries the DC blocks |
| macro | trim4 to trim0 | input | trim code, 1.8 V CMOS, static in use, trim4 the MSB |
| macro | lotrim4 to lotrim0 | input | LO-leakage trim code, 1.8 V CMOS, static in use, offset binary (16 = none) |
| macro | en | input | enable, 1.8 V CMOS, high = active; low holds every current off (section 7) |
| register | clk | input | 50 MHz bus clock |
| register | rst_n | input | reset, active low, asserted asynchronously and released synchronously |
| register | we, addr[1:0], wdata[4:0] | input | write enable, field and value |
| register | rdata[4:0] | output | the addressed field |
| register | trim[4:0], en | output | to the macro's trim4 to trim0 and en |
| register | lotrim[4:0] | output | to the macro's lotrim4 to lotrim0 |

The IF source must leave the port's common mode free (a floating or transformer-coupled source,
or DC blocks), because the macro sets that common mode itself and the DAC's sinks work under it.
A source whose halves are 50 ohm to ground pulls the port to about 0.16 V at typical, puts about
4.6 mA through each M2, brings Re(Zin) down to about 61 ohm and costs 2.3 dB of gain (X8 in
doc/characterisation.md, an LO turn-on run with such a source). The LO inputs are AC-coupled inside and may be driven from ground-referred
50 ohm sources.

## 4. Electrical characteristics

The table below gives every row of the specification over the five corners of the sign-off
(tt at 1.8 V and 27 C; ss at 1.62 V, 85 C and -40 C with high R and C; ff at 1.98 V and -40 C
with low R and C; ff at 1.62 V and 85 C with high R and C) and, where marked, over ten
fixed-seed mismatch samples at tt, each trimmed on its own. Typical is the tt corner. Rows marked
extracted core run on Magic's extraction of the drawn core with the bias block, both DACs and the clamps
as schematics (the sign-off tool's own table labels these runs schematic, because of those
blocks); model rows come from the link model, whose bench runs the same netlists. X24 is
`signoff run sweeps/crossings.toml` on the tree of this design, which holds CI's whole run at the
five corners (README, Results). The limits in parentheses are the project's own. The row at ss,
1.98 V and -40 C is a crossing of the ranges that the five corners do not hold, judged at the
benches' 6 ps transient step and at 3 ps, where the trimmed match misses 90 ohm (section 6).

| row | limit | least | typical | greatest | unit | from | bench |
|---|---|---|---|---|---|---|---|
| Conversion gain at 3.8 GHz, -27 dBm IF | at least -5 | -2.71 | 0.0294 | 0.711 | dB | extracted core, X24 | conv |
| Conversion gain at typical (stretch) | at least 0 | 0.0294 | 0.0294 | 0.0294 | dB | extracted core, X24 | conv |
| Gain flatness, IF 10 to 510 MHz | within 2 | 0.59 | 0.771 | 0.899 | dB | model, X24 | model |
| Re(Zin) at 100 MHz after trim, LO running | 90 to 110 | 93.9 | 98.8 | 105.7 | ohm | extracted core, X24 | zin |
| Re(Zin) after trim, ten mismatch samples | 90 to 110 | 97.9 |  | 99.5 | ohm | extracted core, X24 | zin |
| Re(Zin) after trim, ss at 1.98 V and -40 C, 3 and 6 ps | (90 to 110) | 89.7 |  | 90.8 | ohm | extracted core, X24 | zin |
| Input reflection to 510 MHz (stretch) | at most -10 | -28.3 | -24.6 | -19.7 | dB | extracted core, X24 | zin |
| Input 1 dB compression | at least -15 | -10.8 | -7.81 | -6.28 | dBm | model, X24 | model |
| Model gain against transistors at 3.8 GHz | within 1 | 0.0572 | 0.0583 | 0.112 | dB | model, X24 | model |
| Supply-tone spur rejection | at least 30 | 35.9 | 40 | 40 | dB | extracted core, X24 | spur |
| Supply-tone spur rejection, mismatch | at least 30 | 39.3 |  | 40.6 | dB | extracted core, X24 | spur |
| Supply power at typical | at most 25 | 21.8 | 21.8 | 21.8 | mW | extracted core, X24 | conv |
| Feedback loop phase margin | at least 45 | 180.0 | 180.0 | 180.0 | deg | extracted core, X24 | stab |
| Feedback loop gain margin | at least 10 | 13.8 | 34.8 | 35.5 | dB | extracted core, X24 | stab |
| Bias start-up, 10 us and 1 ms ramps | at most 5 | 0 | 0 | 0 | us | schematic, X24 | startup |
| Register into DAC, wrong codes | 0 | 0 | 0 | 0 |  | schematic, X24 | cosim |
| Compression at -15 dBm, transistors | (at most 1) | 0.0252 | 0.114 | 0.428 | dB | extracted core, X24 | model |
| Compression at -15 dBm, model |  | 0.0594 | 0.165 | 0.373 | dB | model, X24 | model |
| Output noise floor at 3.8 GHz, estimate |  | -157.2 | -155.6 | -154.6 | dBm/Hz | model, X24 | model |
| LO leakage after both trims, ten samples | (at most -50) | -63.6 |  | -58.8 | dBm | extracted core, X24 | zin |
| LO leakage before the LO trim, ten samples |  | -59.1 |  | -35.3 | dBm | extracted core, X24 | zin |
| LO leakage of the nominal part (stretch) | (at most -60) | -69.6 | -62.1 | -62.1 | dBm | extracted core, X24 | zin |
| Re(Zin) moved by the LO trim | (at most 1) | 0 | 0 | 0 | ohm | extracted core, X24 | zin |
| 2 f_LO at the output, from the wanted | (at most 0) | 7.31 | 8.48 | 9.91 | dBc | extracted core, X24 | conv |
| 2 f_LO common mode at rf_p, rf_n |  | 35.1 | 47.9 | 66.8 | mV | extracted core, X24 | conv |

The register's bench, reset test and flow are judged once, with no corners (section 8).
The project's own rows gate the stack at every corner; their least values in X24 are v_b2 0.408 V
under vdd (ss_hot, at least 0.3 V), the DAC sinks' V_DS at code 31 0.214 V (ss_cold, at least
0.2 V), M1's V_DS 0.200 V, the cascode's 0.192 V and the tail's 0.172 V (at least 0.15 V each),
and M2's least current with a -15 dBm IF 0.63 mA (ss_cold). The return ratio never reaches 0 dB
(its peak is -11.5 to -12.3 dB over the corners at code 31); the gain margin is read where its
phase crosses -180 degrees, at codes 0, 16 and 31. The power modes' rows are in section 7.

## 5. Typical performance

The curves below come from the link model of each corner, with the transistors' figures as dots
where a run made them (the model curves and dots at 3.8 GHz are X24's model bench at the five
corners; the RF sweep's dots are X27 in doc/characterisation.md, section 14).

![Gain against IF frequency](gain_if.png)

![Gain against RF frequency](gain_rf.png)

![Gain and input resistance against trim code](trim.png)

![Gain against IF power](compression.png)

## 6. Input match and production trim

The match is trimmed once in production, at 1.8 V and 27 C with the LO held at its common mode
(LO off). Re(Zin) is read at 100 MHz from an AC sweep of the 32 codes and the code whose value is
nearest the target of 100.45 ohm is kept, ties going to the lower code (trim/procedure.py). The
target is the LO-static value that centres the LO-running Re(Zin) of the whole spread of the
extracted core on 100 ohm (`make trim-target`). A sweep that
does not bracket the target is refused, so a part beyond the trim's reach is rejected rather
than given an end code. The benches trim each corner and each mismatch sample this way at
1.8 V and 27 C and hold the code at the corner's own supply and temperature.

The table below gives the spreads of Re(Zin), untrimmed as the trim reads it (code 16, LO
static, at the corner's supply and temperature) and trimmed with the LO running (X24, `make
spreads`).

| set | untrimmed (code 16), ohm | trimmed, ohm | trimmed, worst margin to 90 or 110 ohm |
|---|---|---|---|
| five corners | 89.1 (ff_cold) to 121.4 (ff_hot) | 93.9 (ff_cold) to 105.7 (ss_hot) | 3.9 ohm |
| ten mismatch samples at tt | 97.3 to 104.1 | 97.9 to 99.5 | 7.9 ohm |

The codes picked run from 11 (ff_cold) to 27 (ff_hot), 17 at tt and 13 to 19 over the samples
at tt, so every corner and sample at tt trims inside codes 2 to 29 and the DAC keeps at least two
codes of reach at each end; the three samples run at each hot corner for the LO-leakage rows
trim to codes 21 to 30. With I_0 at 0.81 mA the fast hot corner had trimmed to code 31, the DAC's
last; I_0 is now 0.99 mA.

The code is held wherever the part runs, so the trimmed value moves with the supply and the
temperature. The table below gives it at every crossing of 1.62, 1.8 and 1.98 V with -40, 27 and
85 C, for each process corner on its own passives, at the benches' 6 ps transient step and, in
parentheses, at 3 ps; the two differ by up to 4.8 ohm with no trend (X25 in doc/characterisation.md,
section 14).

| devices and passives | -40 C, 1.62 / 1.8 / 1.98 V | 27 C, 1.62 / 1.8 / 1.98 V | 85 C, 1.62 / 1.8 / 1.98 V |
|---|---|---|---|
| tt | 100.1 (95.3) / 93.8 (96.0) / 93.0 (92.9) | 101.2 (101.2) / 98.8 (99.3) / 96.3 (97.1) | 105.5 (102.1) / 100.1 (100.2) / 98.4 (96.1) |
| ss, high R and C | 95.7 (93.1) / 90.9 (92.5) / 90.8 (89.7) | 101.7 (101.1) / 99.1 (98.6) / 100.0 (97.4) | 105.7 (105.7) / 100.0 (101.5) / 102.1 (100.3) |
| ff, low R and C | 98.7 (97.2) / 94.8 (94.7) / 93.9 (92.1) | 99.5 (97.1) / 96.8 (97.4) / 100.1 (96.0) | 103.5 (103.5) / 100.8 (101.7) / 98.3 (98.6) |

Slow devices at 1.98 V and -40 C with high R and C are judged in CI by the project row
zin_ss_hiv_cold at both steps, and the trimmed match misses 90 ohm there: 89.7 ohm at 3 ps and 90.8
ohm at 6 ps (X24; listed in signoff/pending after four recorded attempts, design failures note,
entry 63). The match is lowest cold, because R0 follows the bias resistor's temperature coefficient,
and falls with the supply, because M2's current rises with it: at 1.8 V the LO-static value falls
4.2 to 6.8% from 27 C to -40 C and rises 1.0 to 3.5% at 85 C, and from 1.62 to 1.98 V it falls by
1.7 to 5.0% (X25). Where the passives run against the devices (X24) the codes are 9 (ss with fast
passives) and 27 (ff with slow passives), and the trimmed Re(Zin) lies between 95.5 and 104.7 ohm
except at slow devices, 1.62 V and 85 C with fast passives, where it reads 112.7 ohm, over the
specification's 110 ohm (listed in signoff/pending).

## 7. Power modes

The macro has two states, set by its en input (1.8 V CMOS, from the register's CTRL.EN). With en
low the bias block holds every current of the macro off: the constant-gm core and its start-up
are held (nb at vss, pb at vdd), the replicas v_g1 and v_b2 and the DAC's reference are pulled to
vss, and the mirror lines of the tail, follower sinks, bleed and DAC follow. Nothing is held at a
bias level while off. The IF port is pulled to vss and the outputs to vdd by small clamps, so no
powered device is left with a floating gate and the ports sit at defined levels.

When en rises the start-up restarts the core within about 0.2 us, and a wake pulse made in the
bias block from en closes pfet switches across the 100 and 200 kohm gate resistors of M1 and M2,
so that the four coupling caps charge from the replicas in tens of ns rather than in 0.2 and
0.6 us. Each switch pair sits in an n-well on its own source (v_g1, v_b2), so it conducts fully
near the replicas' levels at the slow cold corner. The macro's mirror lines follow the core
through 40 kohm, so the tail, sinks, bleed and DAC come on after the replicas. A quarter of a
unit current on those lines charges the pulse's timing cap, so the pulse ends about 1 us after
the currents are up, once v_b2 has settled, however long the core took to start (1.0 to 1.7 us
after en rises over the corners). The port and output clamps let go some 0.25 us before the
switches open, so the port is held down while M1's gates charge through C1, and its final rise
through C1 is taken up by the switches rather than left on M1's gates.

The table below gives the two states.

| en | bias core | currents of the stack | IF port | outputs rf_p, rf_n | supply current |
|---|---|---|---|---|---|
| 0 | held off | off | held at vss | held at vdd | 0.18 to 0.25 uA |
| 1 | running | on | about 0.34 V, set by M2 | about 0.66 V at typical | 12.0 mA at typical, LO static |

The wake is judged in CI from an LO-static transient: the macro runs, en falls, it stays off for
5 us, en rises, and the state reached 0.5 us and 2 us later is carried into the usual LO-only run
and measured window, whose gain at 3.8 GHz and Re(Zin) are compared with the same bench's settled
values. The run through the off state leaves out the four p-well to deep n-well junctions, whose
model draws a false current in ngspice at small reverse bias; the settled run and the measured
windows keep them. The table below gives the wake by corner in X24.

| corner | settled gain, dB | gain at 2 us, from settled, dB | Re(Zin) settled, ohm | Re(Zin) at 2 us, ohm | Re(Zin) at 2 us, from settled, ohm | gain at 0.5 us, from settled, dB | Re(Zin) at 0.5 us, ohm | energy, nJ |
|---|---|---|---|---|---|---|---|---|
| tt | 0.03 | 0.003 | 98.7 | 98.8 | 0.11 | 2.8 | 95.0 | 31.4 |
| ss_hot | -1.11 | 0.044 | 105.6 | 104.3 | 1.29 | 1.4 | 99.3 | 23.0 |
| ss_cold | -1.02 | 0.002 | 95.6 | 95.9 | 0.21 | 2.0 | 78.6 | 15.6 |
| ff_hot | -2.71 | 0.026 | 104.5 | 104.2 | 0.38 | 4.8 | 105.8 | 23.7 |
| ff_cold | 0.71 | 0.000 | 93.8 | 93.8 | 0.03 | 2.1 | 85.5 | 38.2 |

At 2 us the gain lies within 0.044 dB of its settled value and Re(Zin) within 1.29 ohm at every
corner (row wake_zin_settled, at most 1.5 ohm), so the part is the part that was trimmed; at ss_hot
that figure lies within the bench's scatter with the transient step (design failures note, entry
63). The LO-leakage DAC's turn-on at M1's drains reaches M2's gates through C2 and settles after the
wake switches open at the hot corners (design failures note, entry 61, open). At 0.5 us the wake
pulse is still on at every corner, so the 0.5 us rows (stretch) miss. At the eight crossings of the
ranges with the passives against the devices the wake lies within 0.47 ohm of settled, and at slow
nfets with fast pfets, 1.62 V and -40 C within 3.82 ohm, over the 1.5 ohm row (X24, listed in
signoff/pending). With the LO and IF running from just before the pulse ends at typical (X9, section
10 of that note) the gain and Re(Zin) lie within 0.012 dB and 0.28 ohm of their settled values from
1.25 us on.

The table below gives the power modes' figures over the five corners. Limits in parentheses are
the project's own.

| row | limit | least | typical | greatest | unit | from | bench |
|---|---|---|---|---|---|---|---|
| Supply current with en low, typical | (at most 1) | 0.192 | 0.192 | 0.192 | uA | extracted core, X24 | off |
| Supply current with en low, other corners | (at most 20) | 0.179 |  | 0.251 | uA | extracted core, X24 | off |
| Supply current from 1 us after en falls | (at most 10) | 0.89 | 0.983 | 1.55 | uA | extracted core, X24 | off |
| Output at 3.8 GHz with en low | (at most -60) | -121.3 | -120.9 | -119.9 | dBm | extracted core, X24 | off |
| Output at 3.7 GHz (LO) with en low | (at most -60) | -96.4 | -96 | -95.2 | dBm | extracted core, X24 | off |
| IF port common mode with en low |  | 3.9e-05 | 5.98e-05 | 8.81e-05 | V | extracted core, X24 | off |
| Output common mode with en low |  | 1.6200 | 1.8000 | 1.9800 | V | extracted core, X24 | off |
| Gain 2 us after en rises, from settled | (within 1) | 0.000109 | 0.00325 | 0.0437 | dB | extracted core, X24 | wake |
| Re(Zin) 2 us after en rises | (90 to 110) | 93.8 | 98.8 | 104.3 | ohm | extracted core, X24 | wake |
| Re(Zin) 2 us after en rises, from settled | (within 1.5) | 0.0311 | 0.114 | 1.29 | ohm | extracted core, X24 | wake |
| Gain 0.5 us after en rises (stretch) | (within 1) | 1.43 | 2.77 | 4.8 | dB | extracted core, X24 | wake |
| Re(Zin) 0.5 us after en rises (stretch) | (90 to 110) | 78.6 | 95 | 105.8 | ohm | extracted core, X24 | wake |
| Re(Zin) 0.5 us after en rises, from settled (stretch) | (within 1.5) | 1.31 | 3.66 | 17 | ohm | extracted core, X24 | wake |
| Energy from vdd over 2 us from en rising |  | 15.6 | 31.4 | 38.2 | nJ | extracted core, X24 | wake |
| Bias settled after en rises | (at most 2) | 0.625 | 0.808 | 1.08 | us | schematic, X24 | startup |
| Wake pulse from en rising |  | 0.981 | 1.22 | 1.7 | us | schematic, X24 | startup |
| Largest V_GS, conversion window | (at most 1.98) | 1.6202 | 1.8003 | 1.8003 | V | extracted core, X24 | conv |
| Largest V_GD, conversion window | (at most 1.98) | 1.6202 | 1.8003 | 1.8003 | V | extracted core, X24 | conv |
| Largest V_DS, conversion window | (at most 1.98) | 1.6166 | 1.7973 | 1.7973 | V | extracted core, X24 | conv |
| Largest V_GB, conversion window |  | 2.0278 | 2.2040 | 2.3792 | V | extracted core, X24 | conv |
| Largest V_GS, off runs | (at most 1.98) | 1.6384 | 1.8221 | 1.8221 | V | extracted core, X24 | off |
| Largest V_GD, off runs | (at most 1.98) | 1.6435 | 1.8261 | 1.8261 | V | extracted core, X24 | off |
| Largest V_DS, off runs | (at most 1.98) | 1.6392 | 1.8220 | 1.8220 | V | extracted core, X24 | off |
| Largest V_GS, wake run | (at most 1.98) | 1.6475 | 1.8317 | 1.8317 | V | extracted core, X24 | wake |
| Largest V_GD, wake run | (at most 1.98) | 1.6626 | 1.8469 | 1.8469 | V | extracted core, X24 | wake |
| Largest V_DS, wake run | (at most 1.98) | 1.6475 | 1.8317 | 1.8317 | V | extracted core, X24 | wake |
| Largest V_GS, conversion window, ff_cold | (at most 1.98) | 1.9804 |  | 1.9804 | V | extracted core, X24 | conv |
| Largest V_GD, conversion window, ff_cold | (at most 1.98) | 1.9805 |  | 1.9805 | V | extracted core, X24 | conv |
| Largest V_DS, conversion window, ff_cold | (at most 1.98) | 1.9788 |  | 1.9788 | V | extracted core, X24 | conv |
| Largest V_GS, off runs, ff_cold | (at most 1.98) | 2.0115 |  | 2.0115 | V | extracted core, X24 | off |
| Largest V_GD, off runs, ff_cold | (at most 1.98) | 2.0086 |  | 2.0086 | V | extracted core, X24 | off |
| Largest V_DS, off runs, ff_cold | (at most 1.98) | 2.0115 |  | 2.0115 | V | extracted core, X24 | off |
| Largest V_GS, wake run, ff_cold | (at most 1.98) | 2.0228 |  | 2.0228 | V | extracted core, X24 | wake |
| Largest V_GD, wake run, ff_cold | (at most 1.98) | 2.0341 |  | 2.0341 | V | extracted core, X24 | wake |
| Largest V_DS, wake run, ff_cold | (at most 1.98) | 2.0228 |  | 2.0228 | V | extracted core, X24 | wake |
| Largest device voltage over the supply, conversion window | (at most 0.1) | 0.000194 | 0.000349 | 0.000467 | V | extracted core, X24 | conv |
| Largest device voltage over the supply, off runs | (at most 0.1) | 0.0235 | 0.0261 | 0.0584 | V | extracted core, X24 | off |
| Largest device voltage over the supply, wake run | (at most 0.1) | 0.0426 | 0.0469 | 0.0584 | V | extracted core, X24 | wake |
| Largest V_GB, off runs |  | 2.0357 | 2.2127 | 2.3890 | V | extracted core, X24 | off |
| Largest V_GB, wake run |  | 1.6475 | 1.8317 | 2.0228 | V | extracted core, X24 | wake |

No transistor's |V_GS|, |V_GD| or |V_DS| exceeds its corner's supply by more than 0.059 V in the
conversion window, the off runs or the wake run. The kit's 1.8 V device models are valid to
|V_DS| and |V_GS| of 1.95 V (the kit's device details, "1.8V NMOS FET"), under the
specification's 1.98 V, so at ff_cold, where the supply is 1.98 V itself, every gate driven rail
to rail sits at the supply plus its ripple and the 1.98 V rows stand unmet by analysis
(signoff/pending).

At typical the macro draws 21.8 mW awake (conv, LO and IF running) and 0.19 uA (0.34 uW) off, so a
part awake 1% of the time averages 0.218 mW and one awake 10% 2.18 mW. Each wake draws 17.4 nC from
vdd over the 2 us from en rising (31.4 nJ), less than 2 us at full current (44 nJ), because the
currents rise through the pulse; bursts at 1 kHz would add 31 uW for the wakes (X24). With en low
the output at 3.8 GHz lies at -119 dBm or less and the LO's own leakage at -95.2 dBm or less, over
50 dB under the UWB emission limit of -41.3 dBm/MHz.

## 8. Register

The register holds the trim code, the enable and the LO-leakage trim, and is written on the
host's 50 MHz bus clock. It is a standard-cell block (rtl/trim_reg.sv) placed beside the macro.
The table below gives its ports.

| signal | width | description |
|---|---|---|
| clk | 1 | bus clock, 50 MHz |
| rst_n | 1 | reset, active low: asserting it loads the reset values at once, without a clock |
| we | 1 | write enable, sampled on the rising edge of clk |
| addr | 2 | field written or read |
| wdata | 5 | value to write, bit 4 the MSB |
| rdata | 5 | the addressed field, combinational from the held registers |
| trim | 5 | TRIM, to the macro's trim4 to trim0 |
| en | 1 | CTRL.EN, to the macro's en |
| lotrim | 5 | LOTRIM, to the LO-leakage DAC (lotrim4 to lotrim0) |

The register map is given below. Reserved bits read 0.

| address | field | bits | reset | access | meaning |
|---|---|---|---|---|---|
| 0 | TRIM | 4:0 | 16 (10000b) | read, write | M2's current, I_0 + code x I_lsb a side (0.99 mA + code x 42 uA at typical) |
| 1 | CTRL | 0 (EN) | 0 | read, write | 1 enables the macro; bits 4:1 read 0 |
| 2 | LOTRIM | 4:0 | 16 (10000b) | read, write | LO-leakage trim, offset binary, 16 = none |
| 3 | none | 4:0 | | read 0 | writes are ignored |

The macro is off after reset, so the host writes TRIM (from production test) and then sets EN.
The release of rst_n passes through a two-stage synchroniser, so the register leaves reset on
the second rising edge after rst_n goes high. A write in those two cycles is ignored, so the host
must wait two clock cycles after reset before it writes.

The register passes a self-checking testbench around a reference model (directed sequences and
6,000 seeded random cycles, seed 16031: writes to and reads of every address, writes to address
3, reset during a write to each field and near an edge, we without a clock edge) and a reset test
in Icarus that counts unknown or high-impedance outputs after reset, every field and every
address's read included. The mixed-signal bench runs it in Icarus through ngspice's d_cosim into
the bias block's en and both DACs' transistors at every corner: after reset (EN = 0) each sink
must carry under 1% of I_0 and each output of the LO-leakage DAC under 1% of its whole current.
After EN is written and after writes of TRIM 1, 16 and 31, each side's sink current must lie
within 0.25 LSB of I_0 + code x I_lsb taken from the trim DAC's own static points. LOTRIM is
checked at its reset value of 16 and after writes of 0, 31 and 16, made in the same steps as
TRIM's: the LO-leakage DAC's difference current must lie within 0.25 LSB of its code-0 value +
code x I_lsb, and its sum within 0.25 LSB of its static whole current. The register goes through the kit's stock OpenROAD flow on sky130hd (flow/run.sh) on a
50 x 50 um die, timed one corner at a time with a 5% derate at the slow (ss, 1.60 V, 100 C) and
fast (ff, 1.95 V, -40 C) Liberty views of the kit. The flow's own `make lvs` fails as installed
(a pin-count mismatch in the platform's CDL) and is not run.

The table below gives the logic's figures in X24.

| figure | value | limit |
|---|---|---|
| testbench mismatches | 0 | 0 |
| unknown outputs after reset | 0 | 0 |
| router violations | 0 | 0 |
| setup slack, slow corner, 5% derate | 5.58 ns | at least 0 |
| hold slack, slow corner, 5% derate | 0.64 ns | at least 0 |
| setup slack, fast corner, 5% derate | 7.03 ns | at least 0 |
| hold slack, fast corner, 5% derate | 0.16 ns | at least 0 |
| register into DAC, wrong codes, every corner | 0 | 0 |

At typical the co-simulation read 995.3 uA at code 0 and 42.33 uA a code; after reset each sink carried under 0.0001% of I_0 at every corner, and the written codes lay within 0.017 LSB of their currents (X24).

The worst setup path runs from addr to rdata (8 ns of input delay and 4 ns of output delay leave
8 ns for the read multiplexer). The flow's parasitics are one nominal extraction for both
corners, and its fast view is the kit's 1.95 V, 30 mV under the top of the supply range. The
routed block is not checked for DRC here; it holds a conb_1 tie cell, which can break npc.2 on
sky130hd unless padded.

## 9. Output spectrum and LO leakage

The table below gives the output spectrum at typical with a -27 dBm, 100 MHz IF and the LO at
3.7 GHz, over a 100 ns window, with both trims applied (X26, `make spectra`, extracted core with
the other blocks as schematics: at the balun's
output into 50 ohm, and at the followers' outputs as the differential part, in dBm into the
balun's 100 ohm, and the common-mode part in dBV).

| product | frequency | out, dBm | rf_p - rf_n, dBm | (rf_p + rf_n)/2, dBV |
|---|---|---|---|---|
| wanted, f_LO + f_IF | 3.8 GHz | -27.0 | -26.4 | -62.8 |
| lower sideband, f_LO - f_IF | 3.6 GHz | -26.8 | -26.1 | -62.7 |
| LO leakage, f_LO | 3.7 GHz | -59.4 | -58.7 | -90.4 |
| 2 f_LO | 7.4 GHz | -18.5 | -22.0 | -29.4 |
| 3 f_LO - f_IF | 11.0 GHz | -42.6 | -41.7 | -66.8 |
| 3 f_LO + f_IF | 11.2 GHz | -42.7 | -41.9 | -67.1 |
| IF feedthrough | 100 MHz | -72.9 | -64.4 | -86.2 |

The mixer is double-sideband, so the lower sideband is as strong as the wanted one; the
single-sideband output comes with the quadrature pair of a later version. Over the ten
fixed-seed mismatch samples (X26) the LO leakage at the output lies between -74.6 and -56.8 dBm
with both trims applied and the IF running.

![Output spectrum at typical](spectrum.png)

### 9.1 LO-leakage trim

A part's own mismatch (M1's pair, the cascodes, the bleeds and the switches) leaves a DC
difference between the quad's two input currents, and the quad commutates it to f_LO. Before the
trim the ten samples leak -59.1 to -35.3 dBm at the output (X24). The LO-leakage DAC (lo_dac,
register field LOTRIM) sinks a differential current of (code - 16) x 6.5 uA at typical from M1's
drains, -104 to +97 uA over the codes, with its sum constant at 104 uA so that no code moves the
match or the gain. It is fed from pbl through its own pfet unit, so it is off with the macro.

The trim runs in production after the match trim, at 1.8 V and 27 C with the LO at -3 dBm a side
and no IF (trim/lo_leak.py, `python -m trim lo FILE`). It proceeds as follows:

1. The output power at f_LO is read at codes 8, 16 and 24, each from the static point with the LO
   alone over 8 LO periods after 2 ns.
2. The parabola of power (mW) against code is fitted through the three reads, and the code
   nearest its vertex is read once more.
3. That check read must agree with the fit within the reads' own error (0.12 dB and -80 dBm),
   and the code that read least, the check's or a first read's, is kept.
4. The floor, the fitted parabola placed through the check read, is the leakage that no DC
   current reaches. A floor over -55 dBm is reported as a layout fault (exit code 3), not as a
   trim miss.

The reads file is refused when truncated, garbled, holding a duplicated code, a code outside 0 to
31, a non-finite or repeated value, first reads at other codes, or reads whose parabola bends the
wrong way. The table below gives the result over the ten samples at typical (X24, zin bench).

| figure | limit | value |
|---|---|---|
| LO leakage after both trims, ten samples | at most -50 dBm (stretch -55 dBm) | -63.6 to -58.8 dBm |
| LO leakage before the LO trim, ten samples | printed | -59.1 to -35.3 dBm |
| nominal part, five corners | at most -60 dBm (stretch) | -69.6 to -62.1 dBm |
| code held at ss_hot, three samples | printed | -60.6 to -52.8 dBm |
| code held at ff_hot, three samples | printed | -67.8 to -53.5 dBm |
| Re(Zin) moved by the LO trim | at most 1 ohm | 0.010 ohm |

### 9.2 Emissions

A UWB transmitter must keep every emission under -41.3 dBm/MHz (FCC Part 15, subpart F), and a
tone puts all its power into one MHz. After the trim the LO tone lies 15.5 dB or more under that
limit at typical over the samples, and the 3 f_LO products at 11 GHz lie near it (-42.6 dBm).
2 f_LO does not: the quad's sources follow the higher of the two gates, so they swing at 2 f_LO in
common mode, the gm stage's capacitance there draws that current through the loads, and the
lattice balun passes the common mode at 7.4 GHz. The output at 2 f_LO is -18.5 dBm, 8.5 dB over
the wanted sideband and 23 dB over the emission limit, so a transmitter built on fatmix needs a
band filter that takes at least 25 dB out at 7.4 GHz. The 2 f_LO row (at most 0 dBc) is pending.

## 10. Noise

ngspice has no periodic noise analysis and its devices are silent in transient, so the output
noise floor is an estimate from .noise with the LO static: the noise of the gm stage's current
into the quad at 100 MHz, commutated to 3.8 GHz as the signal is, added to the noise of the
loads, followers and balun at 3.8 GHz (model/link.py, noise_dbm_hz). It leaves out the noise
that the switches make while they commutate and the noise folded from the LO's harmonics, so
it is a lower bound. The table below gives it by corner (M8).

| corner | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| output noise into 50 ohm at 3.8 GHz, estimate (dBm/Hz) | -155.0 | -155.6 | -156.6 | -156.0 | -154.2 |

With the typical gain of 0.3 dB the floor lies about 19 dB over the thermal noise of the 50 ohm
load referred to a matched source (-174 dBm/Hz).

## 11. Link model

The link model (model/link.py) states the conversion gain as a product of block terms,

    v(out) / EMF = Gm(f_IF) Zin/(Zin + 100) lo_factor x (2/pi) eta x Z_L(f_RF) A_sf(f_RF) sf_factor H_bal(f_RF)
    CG = |v(out) / EMF|^2 x 4 x 100 / 50

with the input match R0(code) = 2 (1/gm02)(1 + RF gm02)/(1 + k RL' gm01) for the trim code. Every
parameter comes from a block run of the extracted core at the same corner and at the code that
the production trim picks from its 1.8 V, 27 C sweep (benches/model_runs.py). The runs reach the
quad's inputs, outputs and switch gates through copies of the netlist that bring those labelled
nets out as ports. The table below names each term and its run.

| term | block | run |
|---|---|---|
| Gm(f), Zin(f) | gm stage | AC from the IF port over 10 to 510 MHz, with a short across the quad's inputs (Gm) and with the quad in place (Zin) |
| lo_factor | gm stage | transient at -27 dBm with the LO running and the short in place, against the AC value at 100 MHz |
| gm01, RL', k, RF, gm02(code) | gm stage | AC at 100 MHz at each of the 32 codes, at the corner |
| eta | quad | transient with the LO running, IF off, a 100 MHz current injected across the quad's inputs |
| Z_L(f), A_sf(f), H_bal(f) | load, followers, balun | AC current injected from op to on over 3.0 to 4.3 GHz, one switch of each pair held on and the other off |
| sf_factor | followers | the followers' gain at 3.8 GHz in the quad transient, against A_sf |
| compression | every stage | LO-static transients of the gm stage behind the source and of the output chain at IF powers from -27 to +1 dBm |
| ripple | rail | AC from the rail at 50 MHz to the output, M2's gates and the quad's input current |
| noise | gm stage, output chain | .noise of the quad's input current at 100 MHz and of the output at 3.8 GHz, LO static |

Above -15 dBm the model compresses later than the transistors: its P1dB reads 0.6 to 2.2 dB
over the transistors' own (-13.3 dBm at ss_cold to -8.0 dBm at ff_hot, X4 in
doc/characterisation.md), whose least is still 1.7 dB above the specification's -15 dBm.

The balun's own transfer is also computed from its values (model/balun.py): 0.61 dB of loss
at 3.8 GHz from a matched source, against 0.01 dB in place with the followers driving it. The
compression curve multiplies the gm stage's and the output chain's large-signal transfers, each
normalised to its value at -27 dBm. The same bench runs the whole circuit at -27 and -15 dBm
at 3.8 GHz, so each corner's model gain and compression are printed beside the transistors'.

The table below gives the terms and results at each corner.

| corner | code | model gain, dB | transistors, dB | error, dB | flatness, dB | P1dB, dBm | eta | lo_factor | sf_factor | R0, ohm | AC Re(Zin), ohm | noise (estimate), dBm/Hz |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 17 | -0.51 | -0.45 | 0.058 | 0.77 | -7.8 | 1.021 | 1.031 | 0.937 | 103.1 | 100.8 | -155.6 |
| ss_hot | 26 | -1.75 | -1.69 | 0.057 | 0.90 | -9.5 | 1.033 | 1.049 | 0.937 | 108.0 | 104.4 | -156.5 |
| ss_cold | 26 | -1.59 | -1.52 | 0.067 | 0.90 | -10.8 | 1.181 | 1.033 | 0.883 | 99.2 | 95.6 | -157.2 |
| ff_hot | 27 | -3.36 | -3.29 | 0.069 | 0.89 | -7.1 | 1.000 | 1.047 | 0.945 | 110.5 | 108.1 | -156.7 |
| ff_cold | 11 | 0.22 | 0.33 | 0.112 | 0.59 | -6.3 | 1.011 | 1.045 | 0.924 | 96.9 | 94.9 | -154.6 |

(Run X24.)

The transistors' column is the model bench's own whole-circuit run at -27 dBm, which the model
is judged against. In X24 it reads 0.38 to 0.58 dB under the conv bench's gain at the same corner
(conv reads 0.03 dB at tt, section 4), so the model lies within 0.65 dB of conv's figures. The two
runs share the netlist and code. On the previous design the model bench's run read 0.22 dB under
conv at ff_cold with the port's voltage and current equal within 0.04% (S1, characterisation
note, section 11), and within 0.03 dB in M8. The cause was not found.

eta is taken against the load of the held phase (one switch of each pair on at its gate bias) and
reads 1.00 to 1.18, so at every corner but ff_hot (1.00) the commutating quad loads op and on less
than the held one does; the product eta Z_L is what the gain uses. R0 from the equation lies 2 to 4%
over the AC Re(Zin) of the corner; the equation has no term for the port's other paths, such as the
DAC's output conductance and the gate couplings, and the trim reads the AC value, not R0. Over the
RF band the model holds eta, lo_factor and sf_factor at their values for the 3.7 GHz LO: against the
RF sweep's whole-circuit runs (X27) it reads 0.49 to 0.66 dB low at 3.8 GHz, as against conv, and
its slope over the band differs from theirs by up to 0.67 dB at 3.1 GHz and 0.32 dB at 4.2 GHz
(section 5).

## 12. Layout

The core (gm stage, quad with its loads, followers with their sinks) is drawn by klayout.db
scripts from Magic's device generators (layout/), one block a script, and assembled by
layout/core.py. It measures 118.6 x 127.3 um (15,098 um2), is clean in Magic's and KLayout's DRC,
matches its schematic in netgen, and every whole-circuit figure above is simulated on its
extraction (capacitance only, parallel fingers merged). The bias block and the DAC are simulated
as schematics. Matched pairs are drawn side by side about the core's vertical axis.

![fatmix_core layout](layout.png)

## 13. Comparison with published mixers

The reference thesis ("Development of a wireless communication architecture for sensor networks
in the aerospace domain", A. Kara Omar, Université Toulouse III, 2011) designs the transmit mixer
whose feedback input stage fatmix takes up, and compares it with published up-conversion mixers
in its section 3.7 (Table 3.4), with a 180 nm version in its Appendix B (Table B.1). The table
below types in their figures beside fatmix's. The figure of merit is the thesis's own
(section 3.7, Equation 2), 10 log(10^(CG/20) BW / (P_DC 10^(P_LO/10))) with BW in MHz, P_DC in mW
and P_LO in dBm; computed this way it reproduces every printed value except the thesis's own
130 nm mixer (30.75 against 29.78 printed). fatmix's figures are typical, extracted, with the
balun's loss included, and its P_LO is the power of one side.

| | fatmix | thesis, 130 nm (3.4) | thesis, 180 nm (B.1) | [38] | [39] | [40] | [41] | [42] |
|---|---|---|---|---|---|---|---|---|
| process (nm) | 130 (SKY130) | 130 | 180 | 180 | 180 | 180 | 130 | 130 |
| area (mm2) | 0.015 (core, no pads) | 0.86 (with pads) | | 0.3 (no inductor) | 1.96 | 0.69 | 0.47 | 3.16 (whole transmitter) |
| conversion gain (dB) | 0.30 | 0 | 0.52 | -6 | -8 | 6.5 | -2 to 0.7 | 1.1 |
| RF band (GHz) | 3.1 to 4.2 | 6 to 8.5 (simulated) | 3.1 to 4.8 | 1 to 11 | 3 to 5 | 3 to 5 | 22 to 29 | 3 to 11 |
| input | 100 ohm differential, trimmed | 100 ohm differential | 50 ohm differential | | | | | |
| LO power (dBm) | -3 a side | -3 | 0 | 3 | -5 | 0 | 3 | 0 |
| supply (V) | 1.8 | 1.8 | 2.5 | 1.8 | 1.8 | 1.0 | 1.2 | 1.2 |
| power (mW) | 21.5 | 4.2 | 16.3 | 25 | 12.96 | 11 | 8 | 9.7 |
| FoM (dB) | 20.2 | 29.78 | 20.4 (computed) | 20.02 | 22.88 | 25.85 | 26.77 | 29.71 |
| topology | Gilbert, feedback input | Gilbert, feedback input | Gilbert, feedback input | folded | Gilbert | Gilbert | dual gate | Gilbert |

Most of fatmix's power goes to the followers that drive the balun (3 mA a side) and to the gm
stage's tail (2.8 mA). The thesis's 130 nm mixer spends 4.2 mW on a 6 to 8.5 GHz band at the same
supply, with a fixed design and no trim; fatmix holds its match over supply and temperature by a
production trim.
