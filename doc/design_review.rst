fatmix: design review
=====================

The plan was reviewed before any design work by reviewers who had no part in it (findings DR-1
to DR-12), again by case (S-1, S-2) and after the first cut (R-1 to R-5). The change of topology
that this cut makes (a cascode between M1 and the quad, the switch gates biased at the rail, M2 at
the bias unit's density) was reviewed the same way before it was built (R2-1 to R2-4). Repairs
asked of this cut are rows F-1 to F-9. Each row gives the failing case, its severity, the fix or
the reason for none, and the test or run that covers it.

Figures name their run. **R3** is ``make signoff`` (``signoff run`` of signoff/fatmix.toml and
signoff/fatmix_core.toml) on commit 90229e1 with the core drawn and extracted; **R2** is the first
cut's schematic run. Design runs D1 to D8 are described in the design failures note.

1. Review of the plan
---------------------

The table below holds the findings of the first review and of the second review's cases.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - DR-1
     - M2 as an nfet follower over M1's V_GS stack put v_b2 at 1.7 to 1.9 V at ss_cold, 1.62 V.
     - high
     - M1's gates MIM-coupled and biased at v_g1 from a replica; M2 holds the port at about 0.34 V
       over the DAC sinks; v_b2 from a replica referenced to vss.
     - conv's operating-point table at every corner (v_b2_headroom_v, port_cm_code31_v), gated by
       the project rows v_b2_headroom (at least 0.3 V) and dac_sink_vds (at least 0.2 V).
   * - DR-2
     - The LO-start step through the coupling caps outlasts the 10 ns settle.
     - high
     - A floating differential IF source; every whole-circuit run starts from the LO-running
       steady state (an LO-only run, then .ic on M2's gates and the port).
     - Every conv, zin, spur and model run prints m2_drift_pct and port_cm_drift_pct and fails
       over 1%. The LO turn-on with a common-mode-loaded source is a long sweep (``make
       lo-turn-on``, recorded in doc/characterisation.md).
   * - DR-3
     - Headroom checked at tt: at ss_hot the quad went triode near -22 dBm.
     - high
     - A pfet bleed of 40% of M1's current; the stack written for ss_hot and ss_cold.
     - conv prints op_v, s_v, m1_vds_v, cascode_vds_v, tail_v at every corner, gated by the
       project rows m1_vds, cascode_vds and tail_vds (at least 0.15 V each).
   * - DR-4
     - The trim budget had no supply term and M2 in weak inversion drifted 7% cold.
     - high
     - M2 moved to the bias unit's length and density (130/0.5 at 10 uA/um) so that gm02 follows
       1/R_B; the trim held at the corner.
     - zin at every corner and ten mismatch samples; ``make spreads`` in CI.
   * - DR-5
     - M2 carried less than the peak IF current and 2 f_LO reached its gate.
     - high
     - M2 at 1.3 mA and more at mid code; a series resistor into the sense path.
     - The model bench prints M2's least current with a -15 dBm IF (m2_min_ma); the project row
       m2_current_large_signal gates it at every corner.
   * - DR-6
     - The rail tone reached M2's gates and the bias currents.
     - high
     - v_g1, v_b2 and v_cas from replicas decoupled to vss; pb bypassed to vdd.
     - spur at every corner and ten samples; startup prints the tone's transfer to v_b2 and to
       the bias currents; the model bench's AC run from the rail to the output and to M2's gates
       at every corner (ripple_out_db, ripple_g2_db).
   * - DR-7
     - Follower loss and the output node's capacitance could not both hold at ss_hot.
     - high
     - Deep n-well followers with body on source; one budget term for both.
     - conv at every corner on the extracted core (R3); Z_L and A_sf from block runs of the
       extracted core in the model bench, with the followers' gain taken while the quad
       commutates (design failures note, entry 33).
   * - DR-8
     - The follower sinks drop out at -15 dBm at ss_cold, unseen by a model of the gm stage.
     - medium
     - Followers and sinks sized for the trough.
     - The model bench takes every stage's large-signal transfer (the gm stage behind the source,
       the load, followers and balun) and runs the whole circuit at -27 and -15 dBm at every
       corner, printing both compressions side by side (rows compression_large_signal and
       compression_model); input_p1db on the model; ``make p1db`` on the transistors.
   * - DR-9
     - A dead bias core or a failed operating point would pass.
     - high
     - settle_us against the live value; I_ref at t = 0 against a forced-start operating point;
       a transient-fallback operating point or an ngspice error fails the run.
     - startup at every corner and both ramps; the planted fault startup_injector_open.
   * - DR-10
     - The trim reader would accept stale or unbracketed sweeps.
     - medium
     - The file format and its checks; ties to the lower code whatever the order.
     - tests/test_trim.py on the cases in tests/cases.
   * - DR-11
     - Plain decks cannot trim a corner or a sample.
     - medium
     - conv, zin, spur and the model bench share one driver that trims first in the same ngspice
       session.
     - Each run prints its code (project row trim_code).
   * - DR-12
     - The trim is taken with the LO static and the row with it running.
     - high
     - The trim target is the LO-static value that centres the LO-running spread; with the
       cascode the two differ by 1 to 3%, not 28%.
     - zin prints re_zin_ac_ohm, re_zin_ac_corner_ohm and re_zin_ohm; ``make trim-target``.
   * - S-1
     - One fixed tone phase can cancel the supply spurs.
     - medium
     - The tone at 0 and 90 degrees; each spur solved for its two products.
     - spur (rejection_db) and the recorded row spur_fixed_phase; tests/test_benches.py.
   * - S-2
     - No configuration held the extracted core to gain, Zin and spur.
     - high
     - fatmix_core carries its layout and extraction in signoff/fatmix.toml, so every
       whole-circuit row runs on the extracted core.
     - R3.

2. Review of the revised plan
-----------------------------

The table below holds the findings of the review of the revised plan (corners, drawn core).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - R-1
     - CI outgrows 30 minutes once the core is extracted.
     - high
     - Parallel fingers merged (layout/reduce.py, five times faster) and a 4 ps step (0.017 dB
       from 2 ps); the untrimmed run is kept.
     - CI's time on a fresh clone, in the closing note.
   * - R-2
     - A pending row waives every corner of that row.
     - medium
     - No locked transistor row is pending; a row pended later gets a project row at the corners
       where it is met.
     - signoff/pending, printed by CI.
   * - R-3
     - The flat extracted core has no devices or blocks for the benches to probe.
     - high
     - M2's current from copies of RF; stability probes on every device gated by g2p or g2n with a
       width check; inner nets by their schematic names (x1.xcore.xgm_g2p); startup's nb load at
       the macro's 440 units; the model's block runs reach the quad's inputs, outputs and gates
       through copies of the netlist and the top level that bring those labelled nets out as
       ports.
     - Every bench on the extracted core (R3); tests/test_benches.py and tests/test_model.py.
   * - R-4
     - The drift fix has little room at 1.62 V.
     - high
     - Project rows that gate the window at every corner.
     - v_b2_headroom, dac_sink_vds, m2_current_large_signal, m1_vds, cascode_vds, tail_vds (R3).
   * - R-5
     - Deep n-well junctions in a listed cell fail LVS.
     - medium
     - pw2dn at rf_p, rf_n and the port (M2's p-well) and ps2dn to vss, in cells/fatmix.spice.
     - conv at ss_hot with and without them (design failures note).
   * - R2-1
     - With a resistor level for v_cas the cascode would leave saturation at ss, 85 C, 1.62 V.
     - high
     - Reason for none: in the design M1's drain rests at 0.48 V at ss_hot with v_cas at 1.39 V
       (not 0.61 V and 1.57 V, which came from a generic core), the cascode keeps 0.195 V, and the
       LO-running to LO-static ratio stays at 0.977 to 1.023 over the corners (R3).
     - conv's cascode_vds_v and m1_vds_v at every corner, gated at 0.15 V; zin's ratio (R3).
   * - R2-2
     - The pfet feeding the v_cas replica has 0.22 V at 1.62 V.
     - medium
     - Reason for none: the figures that the feed sets (M1's and the cascode's V_DS) are gated at
       every corner, and v_cas measured 1.29 to 1.39 V over the corners (R3).
     - conv's v_cas_v, m1_vds_v and cascode_vds_v (R3).
   * - R2-3
     - A loop that never reaches 0 dB or -180 degrees gives no margins.
     - low
     - Reason for none: the locked row defines the phase margin of such a loop as 180 degrees, and
       the gain margin falls back to the least of -20 log abs(T), a lower bound.
     - tests/test_benches.py (a loop that never reaches unity).
   * - R2-4
     - The replicas' narrow fingers sit up to 41 mV off their devices.
     - low
     - Reason for none: the offsets are inside the V_DS figures gated at every corner.
     - conv's operating-point table (R3).

3. Repairs of this cut
----------------------

The table below holds the repairs asked of the cut that draws the core.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - F-1
     - The review table was not where the specification names it.
     - low
     - One documentation folder, doc/, with this table.
     - This file.
   * - F-2
     - Sources did not follow the Style paragraph.
     - low
     - Banners, label comments, no references to the plan in the code.
     - Read, file by file.
   * - F-3
     - The deep n-well junctions were in neither the schematic nor the extraction.
     - medium
     - Placed in the top level with the drawn areas.
     - conv at ss_hot with and without them (design failures note).
   * - F-4
     - The trimmed spread sat low in its window (1.8 ohm from the limit).
     - high
     - The target centred over the corners and samples of the extracted core (``make
       trim-target``): 99.82 ohm.
     - ``make spreads`` in CI prints the worst margin.
   * - F-5
     - The benches could not probe the flat extracted core.
     - high
     - As R-3.
     - As R-3.
   * - F-6
     - benches/startup.sp named the kit by an absolute path.
     - low
     - ``.lib $PDK_ROOT/...`` (ngspice reads the variable).
     - A hand run of the deck.
   * - F-7
     - The trimmed match drifted out of its window where the ranges cross (116.1 ohm).
     - high
     - The cascode, M2 at the unit's density and the sized sense path (attempt 1).
     - zin at the five corners (R3) and at the crossings (``make crossings``).
   * - F-8
     - The reflection was taken at the trim's supply and temperature.
     - low
     - Taken after trim at the corner's own supply and temperature.
     - zin's s11_db (R3).
   * - F-9
     - Trimmed Re(Zin) misses 90 ohm at ss, 1.98 V, -40 C.
     - medium
     - None landed: four attempts left out (design failures note, entry 63); the row is pending.
     - Row zin_ss_hiv_cold at 3 and 6 ps (X24); tests/test_devices.py.

4. Version 2: power modes
-------------------------

The power modes (an enable, an off state, a wake within 2 us and the register v2) were reviewed
by reading before they were built (V-1 to V-3), and the last landing's review asked for four
repairs (R3-1 to R3-4). **R8** is ``.ci/run`` on a fresh clone of commit 3942e7b; its figures are
in the datasheet's power-mode section.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - V-1
     - Keepers holding M1's and M2's gates while off would drive the replica diodes through the
       100 and 200 kohm resistors, about 12 uA against a 1 uA row.
     - high
     - Nothing is held while off. The bias block pulls nb, the replicas and i_dac to vss and pb to
       vdd, and a wake pulse from en (0.6 to 1.1 us, made in the bias block) closes pfet switches
       across the four gate resistors so that the coupling caps charge from the live replicas.
     - off (off_current_typical, off_current, off_going_current) and wake (wake_gain, wake_zin)
       at the five corners; the planted fault startup_left_on.
   * - V-2
     - A core change without its redraw leaves a stale extraction and a failing LVS.
     - high
     - The wake switches sit in gm_stage, so the core gained the port wkb and was redrawn,
       re-extracted and re-signed in the same landing; the trim target was re-centred (``make
       trim-target``). Centred, it fell to 99.13 ohm, under ff_hot's code-31 value (99.43 ohm),
       so the trim could no longer reach ff_hot; the derivation now stops at the edge of reach
       (99.73 ohm). The mirror lines (nbo, pbl) and the port clamps are outside the core, so the
       core's ports are otherwise unchanged.
     - fatmix_core's DRC, LVS and core_conv_gain in R8; zin at the corners and samples.
   * - V-3
     - A 2 us LO-running wake costs 35 to 100 minutes a corner on one thread.
     - high
     - In CI the wake is LO-static (5 us off, then 2 us from en rising), and the gain and Re(Zin)
       are measured from the state reached at 0.5 and 2 us through the usual LO-only run and
       window. The LO-running wake is ``make wake-full`` (3 us at typical), for the
       characterisation note.
     - wake at the five corners in R8; ``make wake-full`` (X9, started, not finished in this
       step).
   * - R3-1
     - CI may run on two cores, where the last landing took 65 min of the 120.
     - high
     - The new runs are short: the off bench's LO-static runs relax ngspice's truncation check and
       integrate with Gear, the wake's slow run is LO-static, the off fault is aimed at one
       corner. The untrimmed spread is an operating point and an AC point, not a transient. The
       whole-circuit step went from 4 to 6 ps after a step study at ff_cold (S1, characterisation
       note, section 11), which saved a quarter of the CPU time of those benches. No step met
       the study's test on Re(Zin), not 4 ps either, because Re(Zin) scatters by 0.8 ohm from step
       to step with no trend.
     - R8 on eight cores: 32 min 27 s, user + sys 171.2 min. The review's two-core run of e5cd5af:
       85 min 48 s. R9, ``.ci/run`` on a fresh clone of 5db983b on two cores (``taskset -c 0,1``):
       green in 67 min 58 s, user + sys 127.1 min; R10 on eight cores 24 min 12 s, user + sys
       140.2 min (characterisation note, section 4).
   * - R3-2
     - The quad's gates reach 2.39 V over vss at ff_cold, and no bench printed device voltages.
     - medium
     - benches/device_voltages.py lists every transistor of the macro from the deck and takes its
       largest |V_GS|, |V_GD|, |V_DS| and |V_GB| inside ngspice; conv, off and wake print them
       and write a table with each device's name.
     - device_vgs, device_vgd and device_vds rows of conv, off and wake at every corner (1.98 V),
       device_vgb printed.
   * - R3-3
     - benches/sweeps.py repeated mixer.py's figure check, ``make spectra`` ran the typical part
       twice, and the sweep targets redrew the core when the venv was newer.
     - low
     - One ``print_figures`` in mixer.py, one spectra run, the venv an order-only prerequisite.
     - tests/test_sweeps.py; ``make -n spectra plots p1db``.
   * - R3-4
     - An IF source that fixes the port's common mode moves Re(Zin) and the gain (X8).
     - medium
     - None in this step: it stays a condition of use in the datasheet.
     - X8 in the characterisation note.

5. Version 2: power modes, closed
---------------------------------

The review of the power modes' landing asked for four more repairs (R4-1 to R4-4). **W17** is
``signoff sim signoff/fatmix.toml wake off --corner tt,ss_hot,ss_cold,ff_hot,ff_cold --samples 0``
on the design that landed, with conv, startup, cosim and stab runs beside it (design failures
note, entries 46 to 52).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - R4-1
     - At ss_cold Re(Zin) read 85.0 ohm 2 us after en rose (settled 93.5 ohm), and at ss_hot and
       ff_hot the 2 us value sat 3.5 and 3.7 ohm from the settled one.
     - high
     - Each wake switch pair in an n-well on its own source (v_b2, v_g1), 4 um wide; the pulse's
       timing cap charged by a quarter unit, so the pulse ends once v_b2 has settled; the clamps
       let go some 0.25 us before the switches open. The core was redrawn (area unchanged,
       15,098 um2), extracted and signed on fatmix_core.
     - Rows wake_zin (90 to 110 ohm) and wake_zin_settled (within 1.5 ohm of settled) at the five
       corners: W17 reads 94.2 to 105.5 ohm and within 0.12 ohm of settled.
   * - R4-2
     - The 1.98 V device rows cannot hold at ff_cold, where the supply is 1.98 V, and the wake
       drove logic outputs 0.106 V past the rail at tt and 0.144 V at ff_cold.
     - medium
     - The enable logic without its race, slower edges on en's inverters and a charge return on
       st (entry 46). The 1.98 V rows at ff_cold stay pending with their analysis.
     - Rows rail_excess_conv, rail_excess_off and rail_excess_wake (at most 0.1 V over the
       corner's supply) at the five corners: W17 reads at most 0.059 V.
   * - R4-3
     - benches/mixer.py had grown to 805 lines and its Session class to 153.
     - low
     - The off and wake runs, the LO-static run through en's edges, the off-state options and the
       top level without its well junctions moved to benches/power.py.
     - tests/test_benches.py; the off and wake benches in CI.
   * - R4-4
     - ff_hot trimmed to code 31, the DAC's last, and the trim target was held at the edge of
       reach.
     - medium
     - I_0 of the trim DAC from 0.81 to 0.99 mA (33 units), then ``make trim-target``: the target
       is centred at 100.45 ohm with nothing held.
     - zin at the corners and samples: codes 10 (ff_cold) to 26 (ff_hot); row dac_sink_vds at
       code 31 (0.214 V at ss_cold in W17).


6. Version 2: spectral purity
-----------------------------

The spectral-purity step answers the review findings V-2 and V-5 and the plan's second risk (the
LO-leakage DAC's capacitance against 2 f_LO). Runs are named in the characterisation note,
section 13; **R12** is ``.ci/run`` on a fresh clone of commit d2ba701 (characterisation note,
section 4).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - V-5
     - The nominal extracted part leaked -52.1 dBm of LO (P1), in quadrature with what a DC trim
       moves, against a -55 dBm row.
     - high
     - The quad's gate buses cross the whole quad with the source strips between them and the
       outputs, vss walls stand by the LO caps, the op/on jog moved, and M1 is one common-centroid
       row (ABBAABB D AABBAAB); every LO coupling to op, on, s_p and s_n is balanced to 0.05 fF
       and every net against its mirror to 0.17 fF (layout/coupling.py). The trim procedure
       reports its floor, through the check read; a floor over -55 dBm is a layout fault.
     - Row lo_leak_nominal (stretch, at most -60 dBm) at the five corners: R12 reads -69.6 to
       -62.1 dBm; row lo_floor on the nominal part.
   * - V-2
     - The LO-leakage DAC needs M1's drains, so the core gains ports and would leave a stale
       extraction.
     - high
     - fatmix_core gained d1p and d1n and was redrawn, extracted and signed on fatmix_core in the
       same landing (area unchanged, 15,098 um2); ``make trim-target`` re-centred the target
       (100.45 ohm, T1).
     - fatmix_core's DRC, LVS and core_conv_gain in CI (R12).
   * - risk 2
     - The DAC's capacitance at the quad's inputs would add to the 2 f_LO current.
     - medium
     - The DAC sinks from M1's drains, which the cascodes hold (5.5 mV of 2 f_LO there against
       91 mV at the quad's inputs, P3), so its 24 fF a side stays off the switching node.
     - conv's lo2_dbc at the five corners (R12).
   * - 2 f_LO
     - 2 f_LO at the output lies 8 dB over the wanted sideband (P1); the quad's inputs carry
       91 mV of it in common mode, and the gm stage's 0.385 mA into them flows through the loads.
     - medium
     - Three recorded attempts (design failures note, entry 56) gained 2 to 4.7 dB and each moved
       the match out of the trim's centre; no capacitance at all on the gm side would still leave
       about -2 dBc. Pending with its best figure.
     - Rows second_harmonic (gate 0 dBc, pending) and second_harmonic_stretch at the five
       corners, second_harmonic_common_mode printed (R12).
   * - trim
     - A DC trim must null the samples' leakage without moving the match, and a slip in the DAC
       must not pass as a trimmed part.
     - high
     - lo_dac (signed 5-bit steering DAC, 6.5 uA steps at tt, sum constant) and trim/lo_leak.py
       (three reads, the parabola of power, a check read, the floor), run after the match trim.
     - Rows lo_leak_trimmed (gate -50 dBm, stretch -55 dBm) over ten samples at tt: R12 reads
       -63.6 to -58.8 dBm; lo_trim_zin_shift (at most 1 ohm), 0.010 ohm; tests/test_lo_leak.py;
       the planted fault lo_dac_sign_inverted (F1, and in R12).
   * - wake
     - The DAC's turn-on at M1's drains reaches M2's gates through C2 after the wake switches
       open: Re(Zin) 2 us after en rises reads 1.29 ohm from settled at ss_hot (0.12 in R9).
     - low
     - Open (design failures note, entry 61): the row is met with 0.21 ohm to spare; W18 and W19
       isolate the DAC.
     - Row wake_zin_settled at the five corners (R12).
