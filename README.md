# fatmix

fatmix is a hard-macro, double-balanced up-conversion mixer on SKY130 for the ultra-wideband
transmitter of a sensor microcontroller: a differential 10 to 510 MHz baseband in, the 3.1 to
4.2 GHz band out, on the 1.8 V rail that the CPU shares (1.62 to 1.98 V, -40 to 85 C). Its input
is matched to 100 ohm differential by active feedback, with no inductor, and a 5-bit production
trim sets that match.

This is a first cut: all five blocks are transistors (hand-written SPICE on nfet_01v8,
pfet_01v8, res_high_po and cap_mim_m3_1) and the whole circuit does its job at every corner in
ngspice. The core is not drawn yet, the link model and the trim register are not built yet;
signoff/pending lists all that is open.

## Block diagram

```
 rail 1.8 V (+20 mV, 50 MHz in the spur bench) --0.5 ohm--1 nH-- vdd ----------------------------+
                                                                                                 |
 lo_p, lo_n --MIM--> quad: 4 nfet switches (16/0.15), gates at v_lo; R_L 405 ohm to vdd          |
 (-3 dBm/side,        sources s_p, s_n          drains op, on --> followers (76/0.15, DNW)       |
  50 ohm source)         ^  |                                      | 3 mA sinks each            |
                         |  +--1.8k--MIM--> M2 gates (v_b2)        v rf_p, rf_n                  |
                         |   (low-pass ~1.7 GHz) M2 (48/0.15) --RF 70 ohm--> if_p, if_n          |
 gm stage: M1 (70/0.15) pair + 2.8 mA tail <--MIM-- if_p, if_n     balun model (Q = 10, bench)   |
           pfet bleed 0.56 mA into s_p, s_n                         -> 50 ohm                    |
 trim[4:0] --> 5-bit DAC --> I_fb sinks at if_p, if_n (0.66 + code x 0.04 mA: M2's current)     |
 constant-gm bias (K = 8) + start-up --> nb, pb, i_dac, replicas v_g1, v_b2, v_lo ---------------+
```

Per side, the input sees R0 = (1/gm02)(1 + RF gm02)/(1 + RL' gm01), with RL' the quad's input
resistance; the trim code sets M2's current and so gm02.

## Results

Every figure below is from the sign-off run **R2**: `signoff run signoff/fatmix.toml` on commit
dac7844 (2026-12-20, 7 minutes on 8 cores), schematic netlists with estimated wire loads (the
core is not drawn yet, so nothing here is extracted). Worst over the four corners of the locked
limits (tt 1.8 V 27 C; ss 1.62 V 85 C and -40 C with high R and C; ff 1.98 V -40 C with low R
and C); mismatch rows are ten fixed-seed samples at tt, each trimmed on its own.

| row | limit | worst (where) | range | bench |
|---|---|---|---|---|
| conversion gain at 3.8 GHz, -27 dBm IF | at least -5 dB | -0.41 dB (ss_cold) | -0.41 to 0.93 dB | conv |
| conversion gain at typical (stretch) | at least 0 dB | 0.54 dB (tt) | | conv |
| supply power at typical | at most 25 mW | 19.9 mW (tt) | | conv |
| Re(Zin) after trim, LO running | 90 to 110 ohm | 91.8 ohm (ss_cold) | 91.8 to 100.9 ohm | zin |
| Re(Zin) after trim, mismatch | 90 to 110 ohm | 96.8 ohm (sample 3) | 96.8 to 101.3 ohm | zin |
| input reflection 10 to 510 MHz (stretch) | at most -10 dB | -12.4 dB (ss) | -14.0 to -12.4 dB | zin |
| supply-tone spur rejection | at least 30 dB | 36.0 dB (ss_cold) | 36.0 to 40.7 dB | spur |
| supply-tone spur rejection, mismatch | at least 30 dB | 38.7 dB (sample) | 38.7 to 41.4 dB | spur |
| feedback loop phase margin | at least 45 deg | 180 deg (loop gain under 0 dB) | | stab |
| feedback loop gain margin | at least 10 dB | 12.7 dB (ff_cold) | 12.7 to 39.5 dB | stab |
| bias start-up, 10 us and 1 ms ramps | at most 5 us | 0 us | | startup |
| gain flatness, input P1dB, model against transistors | | not measured: the link model is not built | | (pending) |
| trim logic and its flow | | not measured: not built | | (pending) |

Trim (R2, `make spreads`): untrimmed (code 16) Re(Zin) over the corners 83.4 to 108.4 ohm,
trimmed 91.8 to 100.9 ohm; over the mismatch samples 92.3 to 98.1 ohm untrimmed, 96.8 to
101.3 ohm trimmed. The codes picked were 5 (ff_cold) to 25 (ss). Trim target 139.0 ohm
(LO-static AC value), from `make trim-target` on the typical run of commit dac7844.

Operating points (R2, conv's table at the trimmed code): op/on 1.31 V at ss_hot, M1 V_DS 0.18 V
at ss_hot, DAC sink V_DS 0.21 V at ss_cold with code 31, v_b2 0.32 V under the rail at ss_hot,
M2's least current over the window 0.59 mA (ff_cold, -27 dBm; 0.37 mA in the spur bench at -20 dBm);
supply current at typical 11.0 mA.

## Set-up on a fresh machine

Two commands, each installing what it needs on first use (a virtual environment `.venv` from
requirements.txt):

    make sim     # the whole mixer at typical: trim, then conversion gain, power and Re(Zin)
    make test    # what CI runs: the Python tests, then `signoff run` on each configuration

The project needs these tools of its machine, which it does not install: **signoff** (the
project's sign-off command), ngspice 45 and the SKY130 kit under `$PDK_ROOT`. `make test` passes
on SIGNOFF PASS or SIGNOFF OPEN (all that failed is on signoff/pending, which it prints first)
and fails on SIGNOFF FAIL or ERROR. **Only SIGNOFF PASS is signed off**; fatmix is at OPEN.

Other targets: `make stab`, `make startup`, `make spur` (one bench at typical), `make spreads`
(untrimmed and trimmed spreads from the last whole run), `make trim-target` (re-derive the trim
target from the typical run).

## Files

| path | what |
|---|---|
| cells/fatmix.spice | top level (core, bias, DAC, decoupling); benches include it |
| cells/fatmix_core.spice, gm_stage.spice, quad.spice, follower.spice | the unit to be drawn (estimated wire loads marked) |
| cells/bias.spice, cells/trim_dac.spice | constant-gm bias with start-up and replicas; 5-bit trim DAC |
| benches/mixer.py | the shared whole-circuit driver of conv, zin and spur |
| benches/stab.py, benches/startup.sp, benches/balun.spice | loop return ratio; start-up deck; balun bench model |
| trim/ | production trim procedure, its target (generated), the spreads printout |
| signoff/ | sign-off configuration, the locked limits' copy, the pending list |
| tests/ | pytest tests; tests/cases (own inputs), tests/faults (deliberate-bug patches) |
| docs/review.md, docs/failures.md | the project's review table; design failures with cause and fix |
