# fatmix: the project's review table

One row for each fault found in the plan by the design review (DR-1 to DR-12) and by the
second review of the plan (cases S-1 and S-2, taken in with the first whole-circuit issue):
the test or run that covers it, what that run showed, and what is still open. Figures name
their run: **R2** is `signoff run signoff/fatmix.toml` on commit dac7844 (schematic netlists
with estimated wire loads; the core is not drawn yet, so no figure here is extracted).
Status words: *covered* (a bench or test runs it in CI and it holds), *open* (a part is not
built yet or an aim of the plan is not met; the pending row is named).

| id | finding (short) | test or run that covers it | what it showed | status |
|---|---|---|---|---|
| DR-1 | M2's gate bias above the rail | conv's operating-point table at every corner: v_b2_v, v_b2_headroom_v (vdd - v_b2), port_cm_code31_v (port with the DAC at code 31) | R2: v_b2 1.19 to 1.30 V; headroom at 1.62 V at least 0.318 V (ss_hot); port at code 31 at least 0.215 V (ss_cold). M1's gates are MIM-coupled and biased at v_g1 (replica); M2 holds the port. | covered; the v_b2 headroom margin is 18 mV at ss_hot |
| DR-2 | the LO-start step outlasts the settle | every whole-circuit run (conv, zin, spur) starts from the LO-running steady state (LO-only run, then .ic on M2's gates and the port) with a floating differential IF source, and prints m2_drift_pct and port_cm_drift_pct; over 1% fails the run | R2: all runs settled (drifts at most 0.37%) | covered for the benches; the LO turn-on with a common-mode-loaded source is open (pending: long_sweeps) |
| DR-3 | headroom checked at the wrong corner | conv prints op_v, s_v, tail_v, m1_vds_v, sink_vds_v, dac_vds_v at every corner; pfet bleed of 0.56 mA a side | R2: op/on 1.31 V at ss_hot, M1 V_DS 0.18 V at ss_hot, follower sink V_DS 0.45 V at ss_hot | covered on the schematic; the model's compression with the quad is open (pending: link_model, spec:input_p1db) |
| DR-4 | the trim error budget overspent | zin at every corner and ten mismatch samples, each trimmed at 1.8 V and 27 C and held at the corner; `make spreads` prints untrimmed and trimmed spreads from values.csv (CI runs it) | R2: trimmed 91.8 to 100.9 ohm over the corners (-8.2%, ss_cold: the 27 C to -40 C term), 96.8 to 101.3 ohm over the samples | covered; the cold corners use most of the corner budget (8.7% planned) |
| DR-5 | M2 carried less than the signal current; 2 f_LO reached its gate | series 1.1 k with 60 fF into M2's gate (low-pass at 1.65 GHz, AC run at tt); zin and conv print m2_min_ma, M2's least current over the window | R2: least current 0.59 mA (ff_cold, code 5) at -27 dBm and 0.37 mA in the spur bench at -20 dBm (ff_cold); never zero | covered at -27 dBm; at ff corners the trim picks low codes, so M2 runs under the plan's 1.2 mA there; the -15 dBm run is open with the model (pending: link_model) |
| DR-6 | the rail tone reached M2's gates and the biases | spur at every corner and ten mismatch samples (tone through 0.5 ohm and 1 nH); startup prints the 50 MHz rail-tone transfer to v_b2 and the bias currents (AC); v_g1, v_b2, v_lo from replicas decoupled to vss, pb bypassed to vdd | R2: rejection at least 36.0 dB (ss_cold), 38.7 dB in mismatch; startup at tt: 0.25 mV of a 20 mV tone on v_b2, 0.26% on I_ref | covered; the AC run from the rail to M2's gates and the output for the model's ripple term is open (pending: link_model) |
| DR-7 | follower loss and the output node's capacitance | conv at ss_hot (followers with body on source, deep n-well); quad and follower block runs (output pole 4.9 GHz at ss_hot) | R2: gain -0.22 dB at ss_hot, on the schematic | open: the extracted core (pending: core_layout, core_extracted_config) |
| DR-8 | follower sinks drop out at -15 dBm at ss_cold | follower sized for the trough (block run: 0.206 V at ss_cold at 0.8 mA peak) | the output chain alone compresses 0.6 to 0.9 dB at -15 dBm (block run) | open: the model bench that runs the whole circuit at -15 dBm beside the model (pending: link_model, spec:input_p1db) |
| DR-9 | a dead bias core or a failed operating point would pass | startup: settle against the live value from a forced-start op, ramps of 10 us and 1 ms and a dip to 0.9 V, start-up current once started; every whole-circuit run prints i_ref_ua at t = 0 against its live value (forced-start op) and fails off by 10%; a transient-fallback operating point or an ngspice error fails the run; planted fault startup_injector_open | R2: settle 0 us at every corner and ramp; i_startup 0.009 uA at tt; the planted fault fails bias_startup (faults check passed) | covered |
| DR-10 | the trim reader accepted stale or unbracketed sweeps | tests/test_trim.py on tests/cases: known, shuffled, ties in both orders, truncated, garbled, duplicated, stale, nan, inf, zero, negative, out of range, unbracketed above and below, after-end content, the CLI's exit codes | all pass in CI (pytest) | covered |
| DR-11 | plain decks cannot trim a corner or a sample | conv, zin and spur are command benches sharing benches/mixer.py: one ngspice session per run (pipe mode) trims at 1.8 V and 27 C and keeps the sample; each prints its code | R2: codes 13 (tt), 25 (ss), 5 (ff_cold), and one per mismatch sample | covered |
| DR-12 | the trim taken LO static, the row LO running | the target is derived by `make trim-target` from the typical run (trim/target.py, generated); zin prints re_zin_ac_ohm beside re_zin_ohm | the LO-running value is 28% under the AC value, not 15% (design failures note, entry 2); target 139.0 ohm; at the corners the trimmed value lands at -8.2% to +0.9%, not within the plan's +-2% | open as an aim of the plan: the temperature term dominates (DR-4); the row holds |
| S-1 | one fixed tone phase can cancel the supply spurs | spur runs the tone at 0 and 90 degrees, solves each spur for its two products and takes the sum of their magnitudes (rejection_db); it also prints what one fixed phase gives (stretch row spur_fixed_phase); tests/test_benches.py checks the solution on opposed products | R2: fixed phase 0 gives 40.9 dB at tt and 36.2 dB at ss_cold, the worst phase 40.7 and 36.0 dB: the case holds in form, but here one product dominates, so the difference is 0.2 dB | fixed |
| S-2 | no configuration holds the extracted core to the gain, Zin and spur limits | none yet: the core is not drawn | the rule (a kind analog configuration for fatmix_core running conv, zin and spur with the extracted core inside fatmix at every corner and mismatch sample, under the same locked limits) stands in the pending row | open (pending: core_extracted_config) |
