# fatmix

fatmix is a hard-macro, double-balanced up-conversion mixer on SKY130 for the ultra-wideband
transmitter of a sensor microcontroller. It takes a differential 10 to 510 MHz baseband to the
3.1 to 4.2 GHz band on the 1.8 V rail that the CPU shares (1.62 to 1.98 V, -40 to 85 C). Its input
is matched to 100 ohm differential by active feedback, with no inductor, and a 5-bit production
trim sets that match; a second trim nulls the LO leakage of each part.

All six blocks are transistors (hand-written SPICE on nfet_01v8, pfet_01v8, res_high_po and
cap_mim_m3_1), and an enable turns the whole macro off between bursts and back on within 2 us. The mixer core is drawn by a klayout.db script, DRC-clean in Magic and KLayout and
matched in netgen LVS, and every whole-circuit row is simulated on its extraction. A Python link
model built from block runs of that extraction judges flatness and compression, and a
SystemVerilog trim register, run through the stock OpenROAD flow, drives both trim DACs. The
datasheet is doc/datasheet.md; signoff/pending lists what is open.

![fatmix_core layout](doc/layout.png)

## Block diagram

```
 rail 1.8 V (+20 mV, 50 MHz in the spur bench) --0.5 ohm--1 nH-- vdd ----------------------------+
                                                                                                 |
 lo_p, lo_n --MIM--> quad: 4 nfet switches (16/0.15), gates biased at vdd; R_L 405 ohm to vdd     |
 (-3 dBm/side,        sources s_p, s_n          drains op, on --> followers (76/0.15, DNW)       |
  50 ohm source)         ^                                         | 3 mA sinks each            |
                      cascode (80/0.15, gates at v_cas)            v rf_p, rf_n                  |
                         ^  d1p, d1n --140 ohm--3 pF--> M2 gates (v_b2)                           |
 gm stage: M1 (70/0.15) pair + 2.8 mA tail      M2 (130/0.5, DNW) --RF 10 ohm--> if_p, if_n       |
           M1 gates MIM-coupled from the port   balun model (Q = 10, bench) -> 50 ohm            |
           pfet bleed 0.56 mA into s_p, s_n                                                      |
 trim[4:0] --> 5-bit DAC --> sinks at if_p, if_n (0.99 mA + code x 42 uA: M2's current)           |
 lotrim[4:0] --> steering DAC --> sinks at d1p, d1n ((code - 16) x 6.5 uA differential, 104 uA)  |
 en --> constant-gm bias (K = 8) + start-up --> nb, pb, replicas v_g1, v_b2, v_cas ---------------+
        wake pulse (1.0 to 1.7 us) --> wkb: pfet switches across M1's and M2's gate resistors
        nbo, pbl (nb, pb through 40 kohm) --> tail, sinks, bleed, DAC references
        on (en, from 0.25 us before the pulse ends) --> clamps: if_p, if_n to vss, rf_p, rf_n to vdd
```

Per side, the input sees R0 = (1/gm02)(1 + RF gm02)/(1 + RL' gm01). The cascode makes RL' the
1/(gm + gmb) of a constant-gm device, which the LO hardly moves, so the LO-static trim holds with
the LO running. M2 runs at the bias unit's length and density, so gm02 follows the bias resistor
over temperature. The trim code sets M2's current and so gm02. The code is held at the part's
supply and temperature, so the trimmed match falls in the cold (R0 follows the bias resistor) and
with the supply (M2's current rises 10 to 11% from 1.62 to 1.98 V): at slow devices, 1.98 V and
-40 C it misses the specification's 90 ohm (pending; four attempts in the design failures note,
entry 63).

## Results

The table below gives each row's worst figure over the five locked corners (tt 1.8 V 27 C; ss
1.62 V 85 C and -40 C with high R and C; ff 1.98 V -40 C with low R and C; ff 1.62 V 85 C with
high R and C), and the project's row at slow devices with 1.98 V and -40 C. **X24** is `signoff
run sweeps/crossings.toml` on the tree of this design, which runs every bench, row, sample and
planted fault of signoff/fatmix.toml at the five corners (CI's run) and at the twelve crossings
of that file; **X28** is `signoff run signoff/fatmix_core.toml` on the same tree (SIGNOFF PASS).
Both run the extracted core (Magic's extraction with its parallel fingers merged) with the bias
block, both DACs and the clamps as schematics, and the link model from block runs of the same
netlists. Mismatch rows are ten fixed-seed samples at tt, each trimmed on its own. The datasheet
gives least, typical and greatest for every row. **R18**, `.ci/run` on a fresh clone of commit
941884e with ../shared beside it and an empty HOME, on two cores (`taskset -c 0,1`), is green
(fatmix SIGNOFF OPEN with only the rows of signoff/pending open, fatmix_core SIGNOFF PASS, the
five planted faults of the macro and the layout fault of the core caught) in 24 min 46 s, with
47.5 min of user and system time, and its values equal X24's at the five corners row for row
(doc/characterisation.md, section 4).

| row | limit | worst (where) | range | from | bench |
|---|---|---|---|---|---|
| conversion gain at 3.8 GHz, -27 dBm IF | at least -5 dB | -2.71 dB (ff_hot) | -2.71 to 0.71 dB | X24, extracted | conv |
| conversion gain at typical (stretch) | at least 0 dB | 0.03 dB (tt) | | X24, extracted | conv |
| supply power at typical | at most 25 mW | 21.8 mW (tt) | | X24, extracted | conv |
| Re(Zin) after trim, LO running | 90 to 110 ohm | 93.9 ohm (ff_cold), 105.7 ohm (ss_hot) | 93.9 to 105.7 ohm | X24, extracted | zin |
| Re(Zin) after trim, mismatch | 90 to 110 ohm | 97.9 ohm (sample 6) | 97.9 to 99.5 ohm | X24, extracted | zin |
| Re(Zin) after trim, ss at 1.98 V and -40 C, 3 and 6 ps (project) | 90 to 110 ohm | 89.7 ohm (3 ps), pending | 89.7 to 90.8 ohm | X24, extracted | zin |
| input reflection 10 to 510 MHz (stretch) | at most -10 dB | -19.7 dB (ff_hot) | -28.3 to -19.7 dB | X24, extracted | zin |
| supply-tone spur rejection | at least 30 dB | 35.9 dB (ss_cold) | 35.9 to 40.0 dB | X24, extracted | spur |
| supply-tone spur rejection, mismatch | at least 30 dB | 39.3 dB (sample 1) | 39.3 to 40.6 dB | X24, extracted | spur |
| feedback loop phase margin | at least 45 deg | 180 deg (return ratio under 0 dB) | | X24, extracted | stab |
| feedback loop gain margin | at least 10 dB | 13.8 dB (ff_cold) | 13.8 to 35.5 dB | X24, extracted | stab |
| bias start-up, 10 us and 1 ms ramps, en high | at most 5 us | 0 us | | X24, schematic | startup |
| gain flatness, IF 10 to 510 MHz | within 2 dB | 0.90 dB (ss_cold) | 0.59 to 0.90 dB | X24, model | model |
| input P1dB | at least -15 dBm | -10.8 dBm (ss_cold) | -10.8 to -6.3 dBm | X24, model | model |
| model against transistors at 3.8 GHz | within 1 dB | 0.11 dB (ff_cold) | 0.06 to 0.11 dB | X24, model | model |
| register: bench mismatches, unknown outputs after reset | 0, 0 | 0, 0 | | X24, RTL in Icarus | logic |
| register flow: router violations | 0 | 0 | | X24, OpenROAD | flow |
| register flow: setup, hold slack, slow and fast, 5% derate | at least 0 ns | 0.16 ns (hold, fast) | 0.16 to 7.03 ns | X24, OpenROAD | flow |
| core conversion gain (fatmix_core configuration) | at least -5 dB | -2.71 dB (ff_hot) | | X28, extracted | conv |
| off current, en low, LO and IF applied (project) | at most 1 uA at tt, 20 uA elsewhere | 0.25 uA (ff_hot) | 0.18 to 0.25 uA | X24, extracted | off |
| supply current from 1 us after en falls (project) | at most 10 uA | 1.55 uA (ss_cold) | 0.89 to 1.55 uA | X24, extracted | off |
| output with en low, 3.8 GHz and LO (project) | at most -60 dBm | -95.2 dBm (LO, ff_hot) | | X24, extracted | off |
| gain 2 us after en rises, from settled (project) | within 1 dB | 0.044 dB (ss_hot) | | X24, extracted | wake |
| Re(Zin) 2 us after en rises (project) | 90 to 110 ohm | 93.8 ohm (ff_cold), 104.3 ohm (ss_hot) | | X24, extracted | wake |
| Re(Zin) 2 us after en rises, from settled (project) | within 1.5 ohm | 1.29 ohm (ss_hot) | 0.03 to 1.29 ohm | X24, extracted | wake |
| bias settled after en rises (project) | at most 2 us | 1.08 us (ss_cold) | 0.63 to 1.08 us | X24, schematic | startup |
| largest V_GS, V_GD, V_DS over the corner's supply (project) | at most 0.1 V | 0.058 V (off and wake, ss_cold) | | X24, extracted | conv, off, wake |
| largest V_GS, V_GD, V_DS of every device (project) | at most 1.98 V | 1.85 V (wake, tt); ff_cold 1.9804 to 2.034 V, pending | | X24, extracted | conv, off, wake |
| LO leakage after both trims, mismatch (project) | at most -50 dBm (stretch -55) | -58.8 dBm (sample 3) | -63.6 to -58.8 dBm; -59.1 to -35.3 before the LO trim | X24, extracted | zin |
| LO leakage, nominal part (project, stretch) | at most -60 dBm | -62.1 dBm (tt) | -69.6 to -62.1 dBm | X24, extracted | zin |
| Re(Zin) moved by the LO trim (project) | at most 1 ohm | 0.010 ohm (sample 3) | | X24, extracted | zin |
| 2 f_LO at the output, from the wanted sideband (project) | at most 0 dBc | +9.9 dBc (ff_cold), pending | +7.3 to +9.9 dBc | X24, extracted | conv |

The project's own rows gate the stack at every corner: v_b2 at least 0.40 V under vdd (ss_hot),
the DAC sinks' V_DS at code 31 at least 0.214 V (ss_cold), M1's V_DS at least 0.200 V (ss_cold),
the cascode's at least 0.192 V (ss_hot), the tail's at least 0.172 V (ss_cold), M2's least
current with a -15 dBm IF at least 0.63 mA (ss_cold), and no wrong code when the register drives
the bias block's en and both DACs in co-simulation. The transistors compress by 0.03 to 0.43 dB
from -27 to -15 dBm, the model by 0.06 to 0.37 dB. The output noise floor, an estimate from
.noise with the LO static, is -157.2 to -154.6 dBm/Hz. The core measures 118.6 x 127.3 um
(15,098 um2).

Input match over the ranges (X24, X25): the trim holds its code at every supply and temperature.
Over every crossing of 1.62, 1.8 and 1.98 V with -40, 27 and 85 C, for tt, ss and ff on their own
passives, the trimmed Re(Zin) lies between 89.7 and 105.7 ohm at the benches' 6 ps step and at 3 ps
(`make crossings-match`, X25 in doc/characterisation.md, section 14). It is lowest cold at slow
devices, because R0 follows the bias resistor's temperature coefficient and falls as M2's current
rises with the supply: the trimmed match misses the specification's 90 ohm at slow devices, 1.98 V
and -40 C (89.7 ohm at 3 ps, 90.8 ohm at 6 ps; pending after four recorded attempts). With the
passives against the devices it lies between 95.5 and 104.7 ohm, except at slow devices, 1.62 V and
85 C with fast passives, where it reads 112.7 ohm, over the specification's 110 ohm (pending).

Spectral purity (X24): the LO-leakage trim (trim/lo_leak.py, `python -m trim lo FILE`) runs after
the match trim at 1.8 V and 27 C: three reads of the output at f_LO with the LO alone, the
parabola of power against code, a check read, and the fitted floor, which over -55 dBm marks a
layout fault. Over the ten samples it brings the LO leakage from -59.1 to -35.3 dBm down to -63.6
to -58.8 dBm and moves Re(Zin) by at most 0.010 ohm; the nominal part leaks -69.6 to -62.1 dBm
over the corners with the symmetric layout (V-5). 2 f_LO at the output lies 7.3 to 9.9 dB over
the wanted sideband (pending after three recorded attempts; a band filter must take it out).

Power modes (X24): with en low the macro draws 0.18 to 0.25 uA over the corners (0.19 uA at typical)
and 0.89 to 1.55 uA from 1 us after en falls; its output at 3.8 GHz and at the LO lies at -119.9 dBm
and -95.2 dBm or less. Two microseconds after en rises the gain lies within 0.044 dB and Re(Zin)
within 1.29 ohm of their settled values at every corner (93.8 to 104.3 ohm), so the macro is back on
within 2 us; the LO-leakage DAC still slows the wake at the hot corners (design failures note, entry
61, open), and at ss_hot the 2 us figure lies within the bench's scatter with the transient step
(entry 63). Each wake draws 15.6 to 38.2 nJ from vdd (31.4 nJ at typical). No transistor's |V_GS|,
|V_GD| or |V_DS| exceeds the corner's supply by more than 0.058 V in conv, off or wake. The
project's 1.98 V rows hold at the four corners under 1.98 V of supply; at ff_cold, where the supply
is 1.98 V itself, the conversion window reaches 1.9805 V and the off and wake runs 2.012 and 2.034 V
(pending, by analysis). At the twelve crossings of X24 every power-mode row holds but four, all
pending: Re(Zin) at the listed crossing (112.6 ohm 2 us after en rises), Re(Zin) 2 us after en rises
3.82 ohm from settled at slow nfets and fast pfets, 1.62 V and -40 C, and wrong trim-DAC codes with
the register driving it at fast nfets and slow pfets (3 codes) and at slow devices with fast
passives (2 codes), both at 1.62 V and -40 C.

Trim (X24, `make spreads`): untrimmed (code 16, LO static at the corner) Re(Zin) over the corners
89.1 to 121.4 ohm, trimmed 93.9 to 105.7 ohm (worst margin 3.9 ohm); over the mismatch samples
97.3 to 104.1 ohm untrimmed, 97.9 to 99.5 ohm trimmed. The trim target is 100.45 ohm (LO-static
AC value), centred by `make trim-target` on the corners and samples of the extracted core; the
codes picked run from 11 (ff_cold) to 27 (ff_hot), 17 at tt, 13 to 19 over the samples at tt and
21 to 30 over the three samples run at each hot corner.

## Set-up on a fresh machine

Two commands, each installing what it needs on first use (a virtual environment `.venv` from
requirements.txt, then the core's layout and extraction in build/):

    make sim     # the whole mixer at typical: trim, then conversion gain, power and Re(Zin)
    make test    # what CI runs: the Python tests, then `signoff run` on each configuration

The project needs these tools of its machine, which it does not install: **signoff** (the
project's sign-off command), ngspice (with d_cosim), Magic and netgen, Icarus Verilog, Yosys and
OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the klayout Python module of
`$PYTHON_EXE`, and the SKY130 kit under `$PDK_ROOT` (every target that simulates or draws stops
at once with a message where PDK_ROOT is unset or lacks the kit's models and Magic files). `make test` passes on SIGNOFF PASS or
SIGNOFF OPEN (all that failed is on signoff/pending, which it prints first) and fails on SIGNOFF
FAIL or ERROR. **Only SIGNOFF PASS is signed off**: the last line of each `signoff run` says which it is.

Other targets: `make stab`, `make startup`, `make spur`, `make model`, `make cosim`, `make off`,
`make wake` (one bench at typical); `make logic` and `make flow` (the register's bench and flow);
`make layout` (draw, extract and reduce the core); `make layout-png` (doc/layout.png, drawn by
layout/plot.py); `make spreads`; `make trim-target` (centre the trim target on a whole zin run);
`make crossings`, `make crossings-power`, `make crossings-match`, `make flatness`, `make p1db`, `make lo-power`, `make rf-band`, `make spectra`,
`make lo-turn-on` and `make wake-full` (runs outside CI, recorded in doc/characterisation.md);
`make plots` (the datasheet's plots from a sign-off run and the sweeps, by doc/plots.py).

## Files

The table below lists the project's folders and main files.

| path | what |
|---|---|
| cells/fatmix.spice | top level (core, bias, DAC, deep n-well junctions, decoupling); benches include it |
| cells/fatmix_core.spice, gm_stage.spice, quad.spice, follower.spice | the drawn core and its blocks |
| cells/bias.spice, cells/trim_dac.spice | constant-gm bias with start-up, replicas, enable and wake pulse; 5-bit trim DAC |
| cells/lo_dac.spice | the LO-leakage trim's signed 5-bit steering DAC |
| cells/clamp.spice | the port and output clamps of the off state |
| layout/ | the core's klayout.db scripts (one a block, core.py assembles), the finger merge, the plot, the coupling table (coupling.py) |
| benches/mixer.py | the shared whole-circuit driver of conv, zin, spur and flat, with both production trims |
| benches/power.py | the off and wake benches: runs through en's edges on that driver |
| benches/device_voltages.py | every transistor's largest V_GS, V_GD, V_DS and V_GB in a run |
| benches/model_runs.py | the model bench: block runs of the extracted core, the link model, the whole circuit beside it |
| benches/stab.py, benches/startup.sp, benches/balun.spice | loop return ratio; start-up deck; balun bench model |
| benches/cosim.py, benches/trim_reg_cosim.sv | the trim register in Icarus (d_cosim) driving both DACs' transistors |
| benches/logic.py, benches/logic/ | the trim register's self-checking testbench and Icarus reset test |
| benches/flow.py, flow/ | the trim register through the stock OpenROAD flow (sky130hd), and its timing at two corners |
| benches/sweeps.py, sweeps/ | the runs outside CI (crossings, flatness, P1dB, LO power, RF band, LO turn-on, spectra) |
| model/ | the link model (link.py: the equations; fit.py: parameters from block-run phasors; balun.py) |
| rtl/trim_reg.sv | the trim register |
| trim/ | the production trims (procedure.py for the match, lo_leak.py for the LO leakage), the match target (generated), the spreads printout |
| signoff/ | both sign-off configurations, the locked limits' copies, the pending list |
| tests/ | pytest tests; tests/cases (own inputs), tests/faults (deliberate-bug patches) |
| doc/datasheet.md | the datasheet; its plots come from doc/plots.py and its characteristics table from doc/characteristics.py |
| doc/design_review.rst, doc/failures.md, doc/characterisation.md | the review table; design failures with cause and fix; the runs outside CI |
