# fatmix

fatmix is a hard-macro, double-balanced up-conversion mixer on SKY130 for the ultra-wideband
transmitter of a sensor microcontroller. It takes a differential 10 to 510 MHz baseband to the
3.1 to 4.2 GHz band on the 1.8 V rail that the CPU shares (1.62 to 1.98 V, -40 to 85 C). Its input
is matched to 100 ohm differential by active feedback, with no inductor, and a 5-bit production
trim sets that match.

All five blocks are transistors (hand-written SPICE on nfet_01v8, pfet_01v8, res_high_po and
cap_mim_m3_1), and an enable turns the whole macro off between bursts and back on within 2 us. The mixer core is drawn by a klayout.db script, DRC-clean in Magic and KLayout and
matched in netgen LVS, and every whole-circuit row is simulated on its extraction. A Python link
model built from block runs of that extraction judges flatness and compression, and a
SystemVerilog trim register, run through the stock OpenROAD flow, drives the trim DAC. The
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
 en --> constant-gm bias (K = 8) + start-up --> nb, pb, replicas v_g1, v_b2, v_cas ---------------+
        wake pulse (1.0 to 1.7 us) --> wkb: pfet switches across M1's and M2's gate resistors
        nbo, pbl (nb, pb through 40 kohm) --> tail, sinks, bleed, DAC reference
        on (en, from 0.25 us before the pulse ends) --> clamps: if_p, if_n to vss, rf_p, rf_n to vdd
```

Per side, the input sees R0 = (1/gm02)(1 + RF gm02)/(1 + RL' gm01). The cascode makes RL' the
1/(gm + gmb) of a constant-gm device, which the LO hardly moves, so the LO-static trim holds with
the LO running. M2 runs at the bias unit's length and density, so gm02 follows the bias resistor
over temperature. The trim code sets M2's current and so gm02.

## Results

The table below gives each row's worst figure over the five locked corners (tt 1.8 V 27 C; ss
1.62 V 85 C and -40 C with high R and C; ff 1.98 V -40 C with low R and C; ff 1.62 V 85 C with
high R and C). **R8** is `.ci/run` on a fresh clone of commit 3942e7b with an empty HOME: the
extracted core (Magic's extraction with its parallel fingers merged) with the bias block, DAC and
clamps as schematics, and the link model from block runs of the same netlists. It is green
(fatmix SIGNOFF OPEN with only the rows of signoff/pending open, fatmix_core SIGNOFF PASS, the
four planted faults of the macro and the layout fault of the core caught) in 32 min 27 s on 8
cores, with 171.2 min of user and system time while `make wake-full` ran beside it on one core
(doc/characterisation.md, section 4). Mismatch
rows are ten fixed-seed samples at tt, each trimmed on its own. The datasheet gives least,
typical and greatest for every row.

| row | limit | worst (where) | range | from | bench |
|---|---|---|---|---|---|
| conversion gain at 3.8 GHz, -27 dBm IF | at least -5 dB | -2.32 dB (ff_hot) | -2.32 to 0.95 dB | R8, extracted | conv |
| conversion gain at typical (stretch) | at least 0 dB | 0.32 dB (tt) | | R8, extracted | conv |
| supply power at typical | at most 25 mW | 21.5 mW (tt) | | R8, extracted | conv |
| Re(Zin) after trim, LO running | 90 to 110 ohm | 93.5 ohm (ff_cold), 107.1 ohm (ss_hot) | 93.5 to 107.1 ohm | R8, extracted | zin |
| Re(Zin) after trim, mismatch | 90 to 110 ohm | 96.8 ohm (sample 9) | 96.8 to 98.0 ohm | R8, extracted | zin |
| input reflection 10 to 510 MHz (stretch) | at most -10 dB | -19.8 dB (ff_hot) | -27.9 to -19.8 dB | R8, extracted | zin |
| supply-tone spur rejection | at least 30 dB | 36.2 dB (ss_cold) | 36.2 to 40.1 dB | R8, extracted | spur |
| supply-tone spur rejection, mismatch | at least 30 dB | 39.1 dB (sample 10) | 39.1 to 40.9 dB | R8, extracted | spur |
| feedback loop phase margin | at least 45 deg | 180 deg (return ratio under 0 dB) | | R8, extracted | stab |
| feedback loop gain margin | at least 10 dB | 14.2 dB (ff_cold) | 14.2 to 36.1 dB | R8, extracted | stab |
| bias start-up, 10 us and 1 ms ramps, en high | at most 5 us | 0 us | | R8, schematic | startup |
| gain flatness, IF 10 to 510 MHz | within 2 dB | 0.79 dB (ss_cold) | 0.51 to 0.79 dB | R8, model | model |
| input P1dB | at least -15 dBm | -10.9 dBm (ss_cold) | -10.9 to -6.6 dBm | R8, model | model |
| model against transistors at 3.8 GHz | within 1 dB | 0.10 dB (ff_cold) | 0.004 to 0.10 dB | R8, model | model |
| register: bench mismatches, unknown outputs after reset | 0, 0 | 0, 0 | | R8, RTL in Icarus | logic |
| register flow: router violations | 0 | 0 | | R8, OpenROAD | flow |
| register flow: setup, hold slack, slow and fast, 5% derate | at least 0 ns | 0.16 ns (hold, fast) | 0.16 to 7.03 ns | R8, OpenROAD | flow |
| core conversion gain (fatmix_core configuration) | at least -5 dB | -2.32 dB (ff_hot) | | R8, extracted | conv |
| off current, en low, LO and IF applied (project) | at most 1 uA at tt, 20 uA elsewhere | 0.27 uA (ff_hot) | 0.18 to 0.27 uA | R8, extracted | off |
| supply current from 1 us after en falls (project) | at most 10 uA | 2.4 uA (ff_hot) | 1.2 to 2.4 uA | R8, extracted | off |
| output with en low, 3.8 GHz and LO (project) | at most -60 dBm | -72.5 dBm (LO, ff_hot) | | R8, extracted | off |
| gain 2 us after en rises, from settled (project) | within 1 dB | 0.58 dB (ss_cold) | | R8, extracted | wake |
| Re(Zin) 2 us after en rises (project) | 90 to 110 ohm | 93.3 ohm (ff_cold), 103.5 ohm (ss_hot); ss_cold 85.0 ohm, pending | | R8, extracted | wake |
| bias settled after en rises (project) | at most 2 us | 1.09 us (ss_cold) | 0.63 to 1.09 us | R8, schematic | startup |
| largest V_GS, V_GD, V_DS of every device (project) | at most 1.98 V | 1.91 V (wake, tt); ff_cold 1.9804 to 2.12 V, pending | | R8, extracted | conv, off, wake |

The project's own rows gate the stack at every corner: v_b2 at least 0.41 V under vdd (ss_hot),
the DAC sinks' V_DS at code 31 at least 0.222 V (ss_cold), M1's V_DS at least 0.202 V (ss_cold),
the cascode's at least 0.195 V (ss_hot), the tail's at least 0.173 V (ss_cold), M2's least
current with a -15 dBm IF at least 0.62 mA (ss_cold), and no wrong code when the register drives
the bias block's en and the DAC in co-simulation. The transistors compress by 0.05 to 0.42 dB
from -27 to -15 dBm, the model by 0.11 to 0.38 dB. The output noise floor, an estimate from
.noise with the LO static, is -156.8 to -154.4 dBm/Hz. The core measures 118.6 x 127.3 um
(15,098 um2).

Power modes (R8): with en low the macro draws 0.18 to 0.27 uA over the corners (0.18 uA at
typical) and 1.2 to 2.4 uA from 1 us after en falls; its output at 3.8 GHz and at the LO lies at
-119 dBm and -72.5 dBm or less. Two microseconds after en rises the gain is within 0.58 dB of
its settled value at every corner, and Re(Zin) reads 93.3 to 103.5 ohm, except at ss_cold (85.0 ohm,
pending: the wake switches conduct too little there). Each wake draws 12.6 to 36.6 nJ from vdd
(30.5 nJ at typical). Every transistor's |V_GS|, |V_GD| and |V_DS| stays within 1.98 V at the
four corners under 1.98 V of supply; at ff_cold the conversion window reaches 1.9804 V and the
off and wake runs 2.02 and 2.12 V, where the enable logic overshoots the rail on en's edges
(pending).

Trim (R8, `make spreads`): untrimmed (code 16, LO static at the corner) Re(Zin) over the corners
93.2 to 127.3 ohm, trimmed 93.5 to 107.1 ohm (worst margin 2.9 ohm); over the mismatch samples
102.2 to 111.8 ohm untrimmed, 96.8 to 98.0 ohm trimmed. The trim target is 99.73 ohm
(LO-static AC value), centred by `make trim-target` on the corners and samples of the extracted
core and held at the edge of ff_hot's reach: centred, it would fall to 99.40 ohm, under ff_hot's
code-31 value of 99.43 ohm.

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
`make crossings`, `make crossings-power`, `make flatness`, `make p1db`, `make lo-power`, `make rf-band`, `make spectra`,
`make lo-turn-on` and `make wake-full` (runs outside CI, recorded in doc/characterisation.md);
`make plots` (the datasheet's plots from a sign-off run and the sweeps, by doc/plots.py).

## Files

The table below lists the project's folders and main files.

| path | what |
|---|---|
| cells/fatmix.spice | top level (core, bias, DAC, deep n-well junctions, decoupling); benches include it |
| cells/fatmix_core.spice, gm_stage.spice, quad.spice, follower.spice | the drawn core and its blocks |
| cells/bias.spice, cells/trim_dac.spice | constant-gm bias with start-up, replicas, enable and wake pulse; 5-bit trim DAC |
| cells/clamp.spice | the port and output clamps of the off state |
| layout/ | the core's klayout.db scripts (one a block, core.py assembles), the finger merge, the plot |
| benches/mixer.py | the shared whole-circuit driver of conv, zin, spur and flat |
| benches/power.py | the off and wake benches: runs through en's edges on that driver |
| benches/device_voltages.py | every transistor's largest V_GS, V_GD, V_DS and V_GB in a run |
| benches/model_runs.py | the model bench: block runs of the extracted core, the link model, the whole circuit beside it |
| benches/stab.py, benches/startup.sp, benches/balun.spice | loop return ratio; start-up deck; balun bench model |
| benches/cosim.py, benches/trim_reg_cosim.sv | the trim register in Icarus (d_cosim) driving the DAC's transistors |
| benches/logic.py, benches/logic/ | the trim register's self-checking testbench and Icarus reset test |
| benches/flow.py, flow/ | the trim register through the stock OpenROAD flow (sky130hd), and its timing at two corners |
| benches/sweeps.py, sweeps/ | the runs outside CI (crossings, flatness, P1dB, LO power, RF band, LO turn-on, spectra) |
| model/ | the link model (link.py: the equations; fit.py: parameters from block-run phasors; balun.py) |
| rtl/trim_reg.sv | the trim register |
| trim/ | production trim procedure, its target (generated), the spreads printout |
| signoff/ | both sign-off configurations, the locked limits' copies, the pending list |
| tests/ | pytest tests; tests/cases (own inputs), tests/faults (deliberate-bug patches) |
| doc/datasheet.md | the datasheet; its plots come from doc/plots.py and its characteristics table from doc/characteristics.py |
| doc/design_review.rst, doc/failures.md, doc/characterisation.md | the review table; design failures with cause and fix; the runs outside CI |
