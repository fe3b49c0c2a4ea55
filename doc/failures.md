# fatmix: design failures

Each design failure met while building fatmix, with its cause and fix. Figures name the run
that made them: block runs by the block designers in their own run folders (plain ngspice with
the sign-off tool's corner headers), or `signoff sim` / `signoff run` of signoff/fatmix.toml.
A row still open also stands in signoff/pending.

## Gm stage and the input match

1. **Re(Zin) too low over the whole trim range.** First whole-circuit run (`signoff sim conv`,
   tt): with M2 at W = 30 um and no degeneration, the LO-static AC sweep gave 75 to 109 ohm over
   the 32 codes, against a target above 117 ohm. Cause: the quad's RL' (100 ohm LO static,
   159 ohm LO running, quad block run) makes (1 + gm1 RL') 2.4 to 3.2, so 1/gm02 alone needs to
   be near 160 ohm, while M2 at 1.26 mA gives about 110. Fix: M2 widened to 48 um (lower V_GS2,
   so v_b2 does not rise) with RF, two res_high_po in parallel (about 70 ohm), in its source:
   R0 = (1/gm02)(1 + RF gm02)/(1 + RL' gm01).
2. **The LO-running Re(Zin) is 28% under the LO-static AC value, not 15%.** `signoff sim conv`,
   tt: AC 94.6 ohm read 68.3 ohm with the LO running. Cause: RL' LO running over LO static is
   1.59 (quad block run), not sqrt(2), and gm1 RL' is 1.4 to 2.2, not near 1 (DR-12's estimate).
   Fix: the trim target is derived from the typical run (`make trim-target`, three passes):
   139.4 ohm on commit 3acab59, 139.0 ohm after the sense-path change below.
3. **Trim codes near both ends of the DAC over the corners.** `signoff sim conv`, four corners,
   first DAC (I_0 0.78 mA, I_lsb 30 uA): the trim picked code 26 at ss and 1 at ff_cold, leaving
   no room for mismatch. Cause: M2 sits at 26 uA/um, not at the bias reference's density, so gm02
   per unit of DAC current moves with process more than the constant-gm core corrects. Fix: DAC
   span widened to I_0 0.66 mA and I_lsb 40 uA (0.66 to 1.90 mA); codes now 6 (ff_cold) to 27
   (ss). Open: the span still leans on the ss end (see signoff/pending).

4a. **The sense-path low-pass fell to 1.0 GHz once M2 was widened.** AC run from s_p to M2's
   gate at tt (lead's run folder): with 1.8 k in series, M2's larger gate (through the 1 pF) and
   the 60 fF to vss put the pole at 1.03 GHz, under the plan's 1.5 to 2 GHz (it costs phase at
   510 MHz IF). Fix: 1.1 k in series: 1.66 GHz. The worst input reflection over 10 to 510 MHz
   went from -10.4 dB (R1) to -12.4 dB (R2).

## Quad, followers and balun (block runs, quad designer's run folder)

4. **v_lo of 1.0 to 1.1 V does not bias the switches.** At L = 0.15 the switch's V_GS is 0.83 to
   0.90 V at 0.42 mA (threshold about 0.7 V plus body effect at s = 0.45 V). Switch widths of 8 to
   32 um only move v_lo between 1.43 and 1.29 V. Fix: the bias block's replica delivers v_lo of
   1.23 to 1.32 V over the corners; the switch gate peaks near 1.75 V with the LO.
5. **R_L = 450 ohm dropped 0.47 V at ss_hot.** Cause: resistor corner +14% and 85 C +3.3%. Fix:
   R_L = 405 ohm (w = 2.85, l = 2.3), the largest that keeps the drop at 0.40 V.
6. **Follower of W = 40 um left its sink 0.19 V at ss_cold** even at small signal (V_GS 0.95 V at
   3 mA). Fix: W = 76 um, the smallest that holds 0.2 V at the -15 dBm trough at ss_cold
   (0.206 V); the op/on node is then 72 fF, slightly over its 70 fF share.
7. **Sinks with 10 um fingers drew 3.55 mA instead of 3.0.** Cause: narrow-width threshold
   differs from the 2 um bias unit's. Fix: 2 um fingers, as the unit.
8. **Compression of the output chain (open).** The quad and followers alone lose 0.6 to 0.9 dB at
   0.8 mA peak a side (-15 dBm); the follower's class-A limit, not the sink. Raising the sinks
   to 3.24 mA gained 0.07 dB and cost sink headroom at ss_cold; R_L of 360 ohm gained 0.1 to
   0.2 dB for 0.7 dB less gain. Left for the link model's input_p1db row (pending).

## Bias block and trim DAC (block runs, bias designer's run folder)

9. **Start-up injector from pb to nb held the core near zero (0.07 uA).** Cause: it stacks the two
   diodes (2.1 V) across a 1.62 V supply. Fix: the injector pulls pb to vss.
10. **The nb-gated pull-up let go at nb = 0.6 V at ss_cold** (pfet threshold 1.1 V cold), leaving
    2.2 us of slow self-start. Fix: the injector to vss (start-up completes during the ramp).
11. **Recovery after the dip took 2.3 us at ss_cold**: the pb bypass's charge is lost while vdd is
    low. Fix: a doubled core (2 + 16 units, K = 8): 0.77 us.
12. **I_ref mismatch sigma 12% with a 1 + 4, K = 4 core** (30 tt_mm samples). Fix: the 2 + 16,
    K = 8 core, 5.7%, for 40 uA more core current.
13. **A 0.45 V port level put v_b2 at 1.40 V at ss_hot**, against v_b2 at most vdd - 0.3 V at
    1.62 V. Fix: the replica's port level is 0.34 V at tt (0.24 V at ss_cold); the DAC sinks keep
    about 0.2 V there.
14. **The first i_ref_eq copied only the nfet half of the core** and was 10% off at ss_cold. Fix:
    a full-loop copy in the startup bench.
15. **DAC units of W = 1 or 3 um were 3 to 9% off per um** (narrow-width effect). Fix: I_0 units
    W = 3.1 um, bit units W = 4.13 um.
16. **In the startup bench the pfet load's drain at 0.9 V was forward-biased while vdd = 0.**
    Fix: the load drains sit at 0 V.

## Benches

17. **The driver read no LO-only data**: ngspice's wrdata writes the file name as given, with no
    `.data` added. Fix: the driver names the file in full.

## Input match over the ranges (second cut)

The runs named D1 to D8 below are design runs of `signoff sim` on the working
tree while the change was made (schematic, five corners, each in its own output folder); the
figures that sign the design come from the whole run named in the README.

18. **The trimmed match left its window where the ranges cross (attempt 1 of the input match at
    ff_hot).** Run R2 and the crossing runs of the first cut: 116.1 ohm at ff_hot (fast devices,
    1.62 V, 85 C, slow passives) and 90.7 ohm at slow devices, 1.98 V, -40 C, fast passives.
    Cause, split with the LO-static value at the corner: the LO-running to LO-static ratio ran from
    0.67 (ss) to 0.77 (ff_hot), because M2 sensed the quad's sources, whose resistance the LO sets
    and the static trim cannot see; and the LO-static value drifted -3% to +9% from its 27 C,
    1.8 V trim, because M2 (48/0.15 at 27 uA/um) did not track the constant-gm core and the core's
    current falls about 6% from 1.8 V to 1.62 V. Fix: a cascode pair between M1 and the quad
    (70/0.15, gates at v_cas from a replica), M2 sensing M1's drain, the switch gates biased at
    vdd, and M2 moved to the bias unit's length and density (130/0.5 at 10 uA/um). Ratio 0.96 to
    1.01 and drift -1.7% to +5.2% over the five corners; trimmed Re(Zin) 96.5 to 105.4 ohm with a
    target of 100 ohm not yet centred (D7).
19. **M2 at L = 0.5 lost transconductance.** D2: 86/0.5 at 15 uA/um gave gm02 10.3 mS against
    13.3 mS for 48/0.15, and the LO-static Re(Zin) at code 16 rose from 117 to 164 ohm, beyond the
    DAC's reach. Fix: 130/0.5 (the unit's density), a 3 pF coupling cap into M2's gate so that the
    gate's 0.6 pF does not divide the sensed swing, and RF cut to about 10 ohm.
20. **One res_high_po cannot make 10 ohm.** A 5.73 um wide resistor has about 80 ohm of end
    contacts whatever its length (121 ohm at l = 0.6, 160 ohm at l = 1.2, high corner). Fix: RF is
    twelve 5.73/0.6 resistors in parallel a side.
21. **The port turned inductive with the larger M2.** D4: with the 1.1 kohm sense resistor, M2's
    larger gate put the sense pole near 200 MHz; Re(Zin) rose from 100 ohm at 100 MHz to 148 ohm
    +107j at 510 MHz and the worst input reflection was -6.2 dB. Fix: 140 ohm (5.73/1.2): Re(Zin)
    101 + 10j ohm at 510 MHz and the reflection -20.5 to -27.5 dB over the corners (D7).
22. **The return ratio rose above -10 dB.** D5: with M1 at 140 um the loop's return ratio sat at
    -9.2 dB in band (code 31, tt), under the 10 dB gain margin row (the loop never reaches -180
    degrees, so the margin is the in-band return ratio). A smaller coupling cap moved it by only
    0.5 dB. Fix: M1 at 80 um: -10.3 dB worst (tt, code 31), -13.1 dB at code 0 (D7). M1's
    narrower width costs about 1.2 dB of conversion gain.
23. **The DAC sinks had 5 mV of margin at code 31, ss_cold.** D6: the port rested at 0.205 V
    there. Fix: the v_b2 replica's level raised from 0.34 to 0.38 V (8.0 to 9.0 kohm): 0.231 V
    (D7), with v_b2 still at least 0.41 V under vdd.
24. **The loop's return ratio reached -9.6 dB where the ranges cross.** Crossing runs of the
    schematic (slow devices, 1.98 V, -40 C, fast passives; design run D8 of the corners that
    sweeps/crossings.toml now holds, before commit 17789ed):
    -9.63 dB at code 31 with M1 at 80 um and the cascode at 70 um, under the 10 dB gain margin row.
    Cause: the return ratio goes as gm1/(gm + gmb) of the cascode, highest with slow, cold devices
    at the high supply. Fix: M1 70 um and the cascode 80 um, which moves it to -10.54 dB there
    (schematic) at no cost in conversion gain from the cascode, and the DAC's I_0 raised from 24
    to 27 units (0.81 mA) so that the slow corners, whose R0 rose about 4%, still trim under
    code 31.

## Extracted core

25. **The extracted core made every whole-circuit transient five times slower.** Magic writes one
    transistor a gate finger (710 in the core, 440 of them the tail and the follower sinks in
    2 um fingers). A 3 ns LO run of the extracted core took 32 to 38 s, against 6 s once the
    parallel fingers are merged. Fix: layout/reduce.py writes each group of parallel fingers as one
    instance with m and the kit's mult (mismatch over the total area) at the finger's width (the
    kit's narrow-width terms), and shares the junction areas out so that each junction keeps its
    total; capacitors are kept whole. The operating point matched the full extraction to eight
    digits and the 3 ns output to 0.07%. The sign-off tool takes it as the project's extraction
    (key `extracted`), which it checks against the schematic and Magic's capacitance.
26. **The time step.** With the extracted core a 2 ps step cost twice a 4 ps one; at tt the 4 ps
    run moved the conversion gain by 0.017 dB (0.319 to 0.302 dB) and Re(Zin) by 0.005 ohm.
    The benches run at 4 ps.
27. **The stability probes counted a merged instance as one finger.** The width check (every
    device gated by g2p must add up to M2's 130 um) read 5 um. Fix: the width is w times m.
28. **The trimmed spread on the extracted core keeps 3.0 ohm from its limits, not the 4 ohm aimed
    at.** R3: 93.2 ohm at ff_cold and 107.0 ohm at ss_hot with the target centred (99.82 ohm);
    the schematic gave 96.5 to 105.4 ohm. Cause: at ff_cold (1.98 V, -40 C) the LO-static value
    falls 5.8% from its trim, and at ss_hot (1.62 V, 85 C) it rises 4.5% with a running to static
    ratio of 1.023, because the cascode has only 0.195 V there with the LO static. Both cold
    corners read low whatever the supply (93.9 ohm at 1.62 V, 93.2 ohm at 1.98 V), so most of it is
    temperature: R0 follows R_B's own drift (about -3% at -40 C and +3% at 85 C) and the rest of
    M2's; the bias current's supply term (-5% at 1.62 V, +4% at 1.98 V) adds about 1 to 2%. Open as
    an aim: the row is met at every corner, sample and crossing. The next step is a DAC reference
    whose current rises with temperature faster than the constant-gm core's.

## Trim register into the DAC

29. **Codes 16 and 31 read 2.9 LSB low at ss_cold with 400 ns between writes.** First cosim run
    over the corners: every other corner settled within 0.001 LSB. Cause: a rising code charges
    its bit gate lines from the DAC's reference diode through the pass nfets, which are weak at
    1.62 V and -40 C, so a rising code takes about 1.1 us to come within 0.25 LSB. The code is
    static in use, so nothing in the macro depends on this time. Fix: each code is held for 2 us
    (0.017 LSB left at ss_cold), and the clock runs in bursts of four cycles after each step. The
    clock reaches only the register. A free-running one made the 9 us run take 31 s at tt against
    6 s with bursts, and gave the same currents to seven digits.
30. **A meas window past the end of the run read 0 A with no error.** ngspice prints 0 when the
    window starts after the last time point and cuts short one that ends after it. Fix: the
    bench checks the from and to that meas prints against the window it asked for.

## Link model

The model bench was brought up with `signoff sim signoff/fatmix.toml model` on the extracted core
of commit 5ba4dd1 (runs M1 to M7, in build/, on 2026-12-21), and by diagnostic scripts that drive
the same session by hand at one corner.

31. **A coarse step in the large-signal block runs read compression that is not there.** M2: with
    50 ps in the LO-static IF runs and 8 ps in the 3.8 GHz output runs, the gm stage read 0.16 dB
    and the output chain 0.18 dB of compression at -15 dBm at tt, against 0.05 and 0.04 dB with
    25 ps and 4 ps (settle and window doubled and tripled moved them by under 0.01 dB). Cause:
    integration error on the core's fast nodes, not the signal. Fix: 25 ps and 4 ps; the windows
    stay at one IF period and ten RF periods.
32. **R0 from the equation read 5% over the AC Re(Zin).** M1, tt: 104.4 against 99.3 ohm, and
    the code that the model would pick was 25 where the trim picked 20. Cause: RL' and k were
    taken with a short across the quad's inputs, where the cascode's input resistance is lower
    than with the quad on it. Fix: gm01 (M1's current per volt across the port) from the short,
    RL' and k from the run with the quad in place; 2.0 to 4.3% at the five corners (M7).
33. **The quad converted more than ideal commutation allows, and the model missed the
    transistors by 1.0 dB at ss_cold.** M3, M4: eta read 1.10 to 1.23 against the LO-static load,
    and the model's gain was 0.98 dB over the whole circuit's at ss_cold (0.32 dB at tt). A
    diagnostic run at ss_cold put the followers' gain at 3.8 GHz at 0.413 while the quad
    commutates and 0.477 in the AC run with the LO static (tt 0.468 against 0.506): op and on
    carry the LO's common-mode ripple, which moves the followers' operating point. Fix: the
    followers' gain is scaled by the ratio that the quad block run measures (sf_factor, 0.87 to
    0.93), and the load is taken with one switch of each pair conducting and the other held off.
    eta still reads 1.02 to 1.20 against that load, so the commutating pair loads op less than
    the held one does; eta carries that difference.
34. **With the followers corrected the model read 0.27 to 0.54 dB under the transistors.** M6.
    Cause: the gm stage's short-circuit current was taken from the LO-static AC run; with the quad
    commutating on the cascode (and in a transient with the short, whose common mode stays free)
    it is 0.23 dB (tt) to 0.47 dB (ff_hot) higher, because the static quad loads the cascode more
    and so raises RL' and the loop gain that lowers Re(Zin) (the same effect as DR-12). The
    current at 2 f_LO +- f_IF that the commutating quad also converts to the upper sideband is
    1.2% of the IF current at ff_hot, worth at most 0.1 dB. Fix: the gm stage's current at 100 MHz
    is taken with the LO running and a short across the quad's inputs (lo_factor against the AC
    value, 1.03 to 1.06). M7: the model is within 0.013 to 0.079 dB of the whole circuit at the
    five corners.
35. **The first planted faults for the model either escaped it or stopped the trim.** Tried on
    copies of the extracted core with the model bench at the five corners: the sense resistor
    drawn 0.35 um wide (about eight times its value) raised the port's resistance so far that the
    trim could not bracket its target at three corners, so the bench stopped instead of failing a
    row; the follower sinks cut to 30 units a side left the model's input P1dB at -11.7 dBm at tt,
    because the followers' gain fell with their current; the loads drawn from the 1.41 um
    resistor (twice R_L) left it at -8.5 dBm, because the gm stage sets the P1dB. The fault kept
    (the gate bias resistors fifty times short) leaves the trim in reach and reads a flatness of
    3.91 dB at ff_cold and 2.63 dB at tt.
36. **The model bench's deck found another operating point than the benches' deck.** R4: at tt
    the model's trim sweep read 148.3 ohm at code 0 against zin's 143.4 ohm on the same netlist,
    and picked code 20 where zin picked 21. Cause: the probes held voltage sources (a 0 V source
    in the short across the quad's inputs, and the gate holders). With any voltage source on
    s_p, even one in series with 1 Gohm, ngspice's operating point put the port 5.8 and 2.4 mV
    high on its two sides with M2's currents no longer matching its gate-source voltages; the
    benches' deck, with none, converges to the symmetric point, and a nodeset at the other point
    brings it back there. Fix: the probes are resistors and current sources only (the short is a
    noiseless 0.1 ohm resistor whose drop gives the current, the gates are held by Norton
    sources), and the model's sweep equals zin's to nine digits.

## Power modes

The runs below are `signoff sim signoff/fatmix.toml BENCH --corner C --samples 0` on the
extracted core while the power modes were built, W1 to W7 in that order (W7 is the design that
landed), and hand replays of their decks.

37. **The off state had no operating point.** W1, off bench: with en low, ngspice's operating
    point failed (gmin and source stepping, then the transient fallback) on the deep n-well
    junction x1.xdj2p, and with it removed on x1.xdjfn. Cause: with the macro off, if_p, if_n,
    rf_p and rf_n are held only by leakage, and the kit's pw2dn junction model on those nets
    leaves the matrix ill-conditioned. Fix: the off and wake runs never solve the off state as an
    operating point. They start active, let en fall in a transient and carry the state of the
    slow nets on (.ic on M1's and M2's gates, the port, the outputs and the bias lines).
38. **Runs through the off state crawled.** W1: the 1.2 us LO-static run from en falling had
    reached 370 ns after two minutes. Without the rf_p and rf_n junctions the same run took 1 s;
    with ngspice's trtol at 50 in place of 7 it took 0.7 s. With trtol relaxed the trapezoidal
    rule then left the rail's 1 nH ringing against the decoupling at +-1.5 mA at 1 us, against
    an off current of nanoamperes. Fix: the runs through the off state use Gear integration and
    trtol = 50 (steps of at most 5 ns LO-static, 4 ps with the LO); the active windows keep the
    defaults.
39. **The pw2dn junction model draws microamperes at small reverse bias.** W2 and a deck of one
    junction (area 68.64 um2, the follower's) between a node fed through 3.7 kohm from 1.8 V and
    a 1.8 V cathode: the node settled at 1.771 V with 7.8 uA in the resistor, while the junction's
    own current read 3e-14 A and a voltage source on the anode read no current at any bias. With
    the outputs clamped at vdd the four junctions stood for 28.7 uA of the off current. No fix in
    the circuit: the off bench leaves the four p-well to deep n-well junctions out of its top level
    (benches/power.py, without_well_junctions) and says so. The active benches keep them, as
    their capacitance counts at 3.8 GHz.
40. **The start-up node st left the rails on a wake.** W3: en rising drove st to -0.70 V (the
    channel charge of its pull-down xoffs) and then, when nb rose, to 2.16 V through the 70 fF of
    xsu1's gate (L = 20), so the injector's V_GS reached 2.16 V. Fix: xsu1 at L = 10 (half the
    gate, about 1 uA while nb is dead) and 100 fF from st to vss. st now stays within 1.87 V.
41. **Wake, attempt 1: the bleed lifted s_p to vdd before the cascode conducted.** W3: with every
    mirror on nb and pb, the bleed came on with the core while v_cas (2.45 pF from 19 uA) was still
    low, and M1's drain sat under vss (C2 had followed M2's gate down while off): the cascode's V_DS
    reached 2.03 V and M2's 2.10 V, because the DAC also pulled the port under vss before M2's
    gate rose. Fix tried: the bleed's gate on a line (pbl) switched to pb only when the wake pulse
    ended. The cascode still reached 2.01 V.
42. **Wake, attempt 2: holding the macro's currents until the pulse ended left the port free.**
    W4: with the tail, sinks, bleed and DAC held off for the pulse, the wake switches charged M1's
    gates while the port had no path down, so C1 lifted the port to 2.0 V and M1's drain to
    1.5 V, and the transient stopped at 5.32 us on the forward-biased port junction.
43. **Wake, attempt 3: the currents rise after the replicas, and the port is held down.** W5:
    the macro's mirror lines nbo and pbl follow nb and pb through a resistor (100 kohm, then
    40 kohm), the DAC's reference pfet sits on pbl, the port and output clamps are released only
    when the pulse ends, and v_cas is no longer pulled down when en falls, so the cascode feeds
    M1's drain while C2 follows M2's gate down (pulled down, it let M1's drain go 0.3 V under vss
    and the cascode's V_DS reach 2.01 V as en fell). At tt every analog device then stays within
    1.87 V on the wake and off. The cost is the start-up: I_ref settles 0.6 to 1.1 us after en
    rises (0.25 us before), as the mirror lines charge through their resistors, so the 0.5 us wake
    rows (stretch) miss: the pulse is still on then.
44. **The enable logic's stack nodes left the rail.** W6, at tt: the middle node of the NAND that
    makes on reached 2.06 V on a wake, and with its inputs swapped 2.25 V; the middle node of the
    wake pulse's NAND reached 2.14 V. Each floats near vdd while one input is low, and the other
    input's rising edge lifts it through the device's overlap. Fix: the input that changes last
    sits at the output, and 35 fF holds each middle node. At tt the wake's largest voltage is now
    1.95 V. At ff_cold, where the supply is 1.98 V, the logic's outputs still overshoot the rail
    on en's edges (2.00 to 2.14 V), so the device rows at ff_cold stand in signoff/pending.
45. **At ss_cold the wake is not complete at 2 us.** W5 to W7, wake bench at ss_cold: Re(Zin)
    2 us after en rises read 80.4 ohm with a 1 us RC pulse, 83.4 ohm with the pulse ended by a
    unit on pbl charging 3 pF, and 85.2 ohm with 6 pF (gain 0.96, 0.66 and 0.57 dB from settled).
    Cause, from the wake's node voltages: during the pulse M2's gate lags v_b2 by 0.4 V at 0.8 us
    and 0.36 V at 1 us, because the pfet switch conducts only v_b2 minus its threshold, and at
    ss_cold, with its body at vdd 0.55 V over its source, that threshold is about v_b2 itself. The
    port then sits low when the pulse ends and recovers through 200 kohm. The fix is in the core's
    layout (wider switches, or each switch's n-well on its own source), so the row stands in
    signoff/pending with its best figure.

## Power modes, closed

The runs below are `signoff sim signoff/fatmix.toml wake --corner C --samples 0` (and off, conv
and startup where named), W8 on the schematic core and W9 to W16 on the extracted core, in that
order, with hand replays of their decks. From W9 on, the DAC's I_0 is 0.99 mA (entry 51). From W12
on, the wake's LO-static run leaves out the four pw2dn junctions (entry 52). V1 and V2 are the runs
of entry 46. W16 is the design that landed.

46. **en's edges kicked the enable logic past the rails.** V1 (commit e5cd5af) and V2 (this
    change), wake and off at the five corners and conv at ff_cold, and hand replays of V1's wake
    decks with the logic nodes saved. Measured as every device's largest |V_GS|, |V_GD| or |V_DS|
    less the corner's supply, V1's wake run went 0.106 V over at tt (V_GD of the clamp's inverter
    x1.xclmp.xinn, 1.906 V), 0.141 V at ff_hot and 0.144 V at ff_cold (V_GS of x1.xbias.xonin,
    1.761 V and 2.124 V). The replays show three causes, all at en's 0.2 ns edges from the
    register's 1 kohm.
    - on was taken as en and wkb, with wkb = not (en and dl). As en rose, enr reached the on gate
      0.3 ns before wkb fell, because wkb carries the core's four switch gates and 24 fF of wiring,
      so on rose for 0.3 ns and released the clamps. The glitch's edges on the lightly loaded on
      and off nets took on to 1.86 V and off to -0.05 V. At ff_cold, enr's edge lifted onb to
      2.12 V through the gate-drain charge of xonp1.
    - While off, su floats at about 1 V. When xsu0 closes on a wake, su jumps to vdd and xsu1
      (0.42/10, gate at nb = 0) draws its added channel charge partly from st, which went to
      -0.10 V at ff_cold, so the injector's V_GD reached 2.083 V.
    - Each inverter of en drove an output of a few fF, so each input edge kicked the output past
      its rail before the output moved: xibn's V_GD reached 2.07 V at ff_cold.

    Fix: on from a NOR of enb and a slow signal from the pulse's timing node, which stands still
    on en's edges, so the logic has no race; on's pull-down from enb at L = 0.5 with 18 fF on on;
    32 fF on enb and 18 fF on enr, which stretch their edges to 0.3 to 0.6 ns; a pfet from su to
    st (gate on st, channel on su, 1/1.5), which returns the charge that xsu1 takes from st and,
    inverting as xsu1 does, tracks it over the corners (st within 0.01 V of vss as en rises). A
    second 100 fF on st did the same job less well (-0.05 V) and ended the wake pulse 65 ns
    later at tt. A 12 fF MIM from su to st also worked, but with the planted fault
    startup_left_on applied su was then held by that capacitor alone and the off bench stopped
    on a singular matrix. V2 read an excess of 0.023 to 0.032 V over wake, off and conv at every
    corner. These runs integrate through the off state with Gear and trtol = 50, which takes 20
    to 80 ps steps across en's edges, so overshoots of a few tens of mV moved by up to 15 mV
    between circuits that differed only away from the node in question.
47. **At ss_cold the wake switches could not recharge C2.** From W7's node voltages at ss_cold:
    when v_cas comes up before the tail, M1's drain and x2 rise to 1.05 V, then fall to 0.37 V as
    the tail comes on, and C2 takes M2's gate 0.4 V down with it. The switch must then return
    C2's charge (about 1.5 pC), but a 1 um pfet with its body at vdd, between 1.0 and 1.1 V at ss
    and -40 C, conducts 0.2 to 2 uA at 50 mV (a deck of one switch). W8, schematic, ss_cold:
    Re(Zin) at 2 us against settled read 93.25 against 93.02 ohm with both pairs 4 um in n-wells
    on their sources, and 92.96 against 93.08 ohm with both 8 um and the body at vdd. The
    schematic's own baseline run and one more variant stopped with "timestep too small" on a DAC
    sink's source in the measured window, and a third ran past the 15 minute time-out; these are
    schematic runs, which CI does not make. The body on the source was kept, because a body at
    vdd weakens further at 1.98 V. W9, the v_b2 pair alone 4 um in its own n-well: ss_cold 94.56
    against 94.06 ohm, but ff_hot 102.68 against 106.13 ohm.
48. **At the hot corners the pulse ended before v_b2 had settled.** W9 at ff_hot: the pulse ended
    at about 0.95 us with v_b2 47 mV short, still rising with the bias core's last 1.4%, and M2's
    gate then followed through 200 kohm (0.72 us): 18 mV low at 2 us. W10, the pulse's timing
    cap charged by half a unit: ff_hot within 0.44 ohm, but ss_cold 96.15 against 94.06 ohm,
    because the port's rise after the pulse reached M1's gate through C1 and its 1 um switch, body
    at vdd, could not hold it (20 mV over v_g1 at 1.4 us). W11 released the clamps earlier (a
    low-threshold inverter on rc) with that switch: ss_cold 96.11 ohm, no better.
49. **With both pairs in their own wells the clamps let the port go too late.** W12, both pairs
    4 um in n-wells on v_b2 and v_g1 (the core redrawn), half a unit: ss_cold 1.65 ohm from
    settled, ss_hot 1.49, ff_hot 0.35. The clamps let go with the switches, and the port's last
    20 mV reached M1's gates after they had opened. W13, the clamps released by dlo, a
    low-threshold inverter on rc, before the switches open: ss_cold 1.54, ss_hot 1.59. W14 and
    W15 raised dl's threshold (xidp 3/1, then xidn 0.42/4): ss_cold 1.19 and 0.98, ff_hot 0.44 and
    0.50, but ss_hot 1.59 and 1.82. At ss_hot v_b2, loaded through the switches by both M2 gates
    (9.7 pF in all), settles with a time constant of about 0.11 us and still moved 12 mV once the
    switches opened, and dl's threshold cannot rise past vdd - |V_tp|.
50. **Fix: a quarter unit on the pulse's timing cap.** W16: the pulse ends about 1 us after the
    mirror lines are up, once v_b2 has settled, and dlo lets the clamps go some 0.25 us earlier.
    Re(Zin) 2 us after en rises reads within 0.14 ohm of settled at ss_cold, 0.72 at ss_hot,
    0.27 at ff_hot and 0.04 at ff_cold (W15: 0.03 at tt), and the gain within 0.035 dB.
51. **The trim had no reach left at ff_hot.** R8 trimmed ff_hot to code 31, the DAC's last, and the
    target could not be centred. The codes picked ran from 15 (ff_cold) to 31 (ff_hot), 17 codes
    of the 32, all in the upper half, because I_0 (27 units, 0.81 mA) sat under the current that
    the fast corners need. Fix: I_0 of 33 units (0.99 mA), which moves every code down by about
    4.3. `make trim-target` (two passes of zin at the five corners and ten samples, 6 ps) then
    centred the target at 100.45 ohm with nothing held at the edge of reach, and the codes lie
    from 10 (ff_cold) to 26 (ff_hot), 16 at tt. The DAC sinks' V_DS at code 31 falls with the
    larger top current (row dac_sink_vds, at least 0.2 V).
52. **The pw2dn junctions skewed the wake's LO-static run.** The wake bench's run through the off
    state kept the four p-well to deep n-well junctions, and their false current (entry 39) read
    as -10.4 to +15.7 uA of supply current before the wake in R8, where the off bench, without
    them, reads 0.2 uA. A crossing run of that wake had not finished after an hour of one core,
    and the same run without them took 164 s. Fix: the LO-static runs through the off state (the
    wake bench's and make wake-full's) run in a second ngspice session on the top level without
    the junctions, and their states are carried into the full top level through .ic; the settled
    run, the LO-only runs and the measured windows keep the junctions for their capacitance at
    3.8 GHz. At tt the supply current before the wake now reads 0.07 uA (2.41 uA with them).

## Spectral purity

53. **The nominal part leaked -52.1 dBm of LO, out of a DC trim's reach.** conv at tt on the
    extracted core (commit 283eb24): lo_leak_dbm = -52.1 with identical devices. Cause: the
    core is a mirror image about its axis with the p side on the left, so g_p's coupling cap and
    bias sat beside op's load, track and jog, and each gate bus ran beside one row's on strip. op
    took 0.83 fF from g_p and 0.52 fF from g_n, on 0.79 and 1.17 fF. The balun passes
    C(g_p, op) - C(g_n, op) - C(g_p, on) + C(g_n, on), 0.69 fF here, which a mirror image of the
    layout does not cancel: it only equalises C(g_p, op) with C(g_n, on). With every LO coupling
    balanced in a copy of the reduced netlist the part read -56.9 dBm. Fix: in the quad both gate
    buses cross the whole quad, the source strips are the inner ones and screen the buses, op
    and on span each row and swap levels between the rows, and a vss wall in met3 and met4
    stands beside and over each LO cap; the op/on jog moved over the vdd strap, 5 um from the
    caps. The residue is 0.054 fF (layout/coupling.py) and conv read -56.7 dBm.
54. **Unequal loads on the quad's source nodes and M1's drains.** With the LO coupling balanced,
    s_n carried 1.6 fF more than s_p (pb's track beside s_n alone), d1n 1.0 fF more than d1p and
    g1n 0.6 fF more than g1p (M1's bands and buses at different levels for the two sides). The
    source nodes swing at 2 f_LO, and an unequal load there commutates into f_LO. The same copy
    with every net's total balanced as well read -66.1 dBm. Fix: v_cas's track runs up beside
    s_p as far as pb's beside s_n, and M1 is one row of pairs ABBAABB D AABBAAB (common
    centroid, D a dummy pair on the tail) whose drain bands and gate buses swap level at the
    axis, so the row is its own mirror image but for the two crossings. Every pair of nets is
    now within 0.17 fF side to side, and conv read -58.1 dBm at tt, -70.3 at ss_hot, -74.3 at
    ss_cold, -61.9 at ff_hot and -57.3 at ff_cold (before: -53.3 at ff_hot, -51.2 at ff_cold).
55. **At this level the figure is not resolved.** From the same reduced netlist, a shunt cap added
    to both if_p and if_n read -58.4 dBm at 0.01, 0.04 and 0.1 fF but -70.0 and -69.9 dBm at
    0.044 and 0.05 fF (-70.2 dBm at 0.044 fF and a 2 ps step), and a reordered netlist -58.4 dBm:
    the read falls on one of two values, not on a trend. The spectrum bench's 110 ns window reads
    -59.1 dBm (-52.4 dBm before), and the schematic core -65.2 dBm in conv. Open: the nominal part
    against the -60 dBm stretch row needs a read that a change of this size does not move,
    before more layout is spent on it.
56. **2 f_LO at the output lies 8 dB over the wanted sideband.** conv at tt on the extracted core
    (run P1, `signoff sim signoff/fatmix.toml conv --corner tt`) reads -18.5 dBm at 7.4 GHz
    against -26.7 dBm wanted (+8.2 dBc), with 47.6 mV of 2 f_LO in common mode and 35.9 mV
    differential at rf_p and rf_n; the schematic reads +7.9 dBc (P2), so the layout adds little.
    The quad's sources follow the higher of the two gates less V_GS, so s_p and s_n carry
    90.6 mV of 2 f_LO in common mode. Zero-volt sources placed in a copy of the schematic (P3,
    tt) split the common-mode 2 f_LO current that enters the quad from the gm stage: 0.239 mA
    from the cascode's drain and 0.147 mA from the bleed's, 0.385 mA in all (about 91 fF at the
    sources' swing), against 0.297 mA of 2 f_LO in each load resistor and 118 mV at op and on.
    The lattice balun's two arms differ at 7.4 GHz (series L against series C), so the common
    mode reaches its output, and the followers' unequal loads turn part of it differential.
    Three attempts, each on the schematic at tt with the trim run as in conv:
    - P4, the bleed's drains moved from s_p, s_n to M1's drains: 2 f_LO -19.7 dBm (+6.0 dBc),
      op's common mode 92 mV. The cascode then carries 0.84 mA and its lower gm pulls the
      LO-static Re(Zin) at code 16 from 98.0 to 86.2 ohm, so the target sits near code 6.
    - P5, P4 with the cascode halved (40 um): -22.2 dBm (+3.5 dBc), op 70 mV; Re(Zin) at code 0
      is 100.9 ohm, at the edge of the trim's reach.
    - P6, the switches halved (8 um): -19.6 dBm (+6.4 dBc) with 0.24 dB less gain; 12 um
      (P7): -18.2 dBm. P4 to P6 together (P8) leave the target (100.45 ohm) out of the trim's
      reach (67.6 to 99.0 ohm).
    Extrapolated from P3 to P5, about 30% of the common mode at op comes from the quad's own
    gate-drain and source charge, so even no capacitance at all on the gm side would leave about
    37 mV there, about -2 dBc. The remedy that reaches the row moves the match (the
    cascode's gm sets the loop's RL'), and with it the trim's range and target at every corner,
    which did not fit this step. The row second_harmonic stays pending with the landed figures.
57. **The diode gave units 23% low, and as one multi-finger device it did not simulate.** Block
    DC runs of lo_dac at tt (a DC deck on the sign-off tool's corner header, not kept): a single
    6.15 um diode at L = 2 against 1 um units read 80 uA of whole current where 104 uA was
    meant. Cause: the kit's nfet is binned by width, so the wide diode and the narrow units
    follow different fits. The same diode drawn as nf = 6 is binned by its total width too, and
    that bin's fit at L = 2 fails BSIM's parameter check (Pclm negative), so no operating point
    came out. Fix: the diode is six separate units of the sinks' own size, and I_lsb is set by
    how many there are (102.4 uA whole, 6.40 uA LSB from an ideal 20 uA at tt).
58. **The register bench could not load its register from a folder named with capitals.**
    `signoff sim ... cosim --out DIR` with capitals in DIR stopped with "Unable to open input
    file" for the lowercased path of trim_reg_cosim.vvp. Cause: ngspice lowercases the d_cosim model's sim_args, and
    the bench passed the compiled register by its absolute path. Fix: the bench passes the file's
    bare name, because ngspice runs in the bench's own folder.
59. **The LO-leakage trim's floor read -inf and the zin bench gave no figures.** The first
    `make trim-target` pass after the DAC landed (T0) lost 5 of the 10 samples at tt and 3 of the
    6 hot samples: where the check read lay under the parabola through the first three reads, the
    procedure's floor came out under 0 mW and the bench refused to print a figure that is not a
    finite number. The same run showed the three-read floor 5 to 10 dB over the check read on
    samples whose outer reads were near -35 dBm, because the outer reads' own error sets its level.
    Fix: the floor is placed through the check read, within half a code of the vertex, and a floor
    under the reads' own error is printed at their floor (-80 dBm).
60. **The check read refused a trimmable part.** In T1, the second pass of `make trim-target`,
    ff_hot sample 3 read -30.4, -36.7 and -61.5 dBm at codes 8, 16 and 24; the fit put the vertex
    at 23.5 and its check read at code 23 gave -58.7 dBm, 2.7 dB over code 24's first read, so the
    procedure stopped and the bench gave no figures. Cause: the part's response to the DAC is not
    quite a parabola of power. The leakage amplitude steps by 0.0156 sqrt(mW) from code 8 to 16 and
    by 0.0137 from 16 to 24 on that sample (8% apart on the nominal part at tt), so the vertex falls
    up to a code short. Fix: the check read is held against the fit first (a read off the fit is
    still refused), and then the code that read less, the check read's or a first read's, is kept.
61. **Open: the LO-leakage DAC slows the wake at ss_hot.** In R11 the wake bench read Re(Zin) 2 us
    after en rises 1.29 ohm from settled at ss_hot (row wake_zin_settled, at most 1.5 ohm; R9 read
    0.12 ohm), and the 0.5 us stretch rows moved further off. Two wake runs at ss_hot on copies of
    the tree isolate the DAC: without it (W19) the wake reads 0.05 ohm from settled, with its
    reference on pb instead of pbl (W18) 1.11 ohm. The DAC sinks 52 uA a side from M1's drains, so
    its turn-on moves the sense nodes that C2 couples into M2's gates; where that settles after the
    wake switches open, it decays through the 200 kohm gate resistors. Not mended in this step:
    the row is met with 0.21 ohm to spare, and the remedy (the DAC's current settled before the
    switches open, or its reference taken from a line that rises with the pulse) needs a CI run
    of its own.
62. **The planted DAC fault was not counted as caught.** In R11 the fault lo_dac_sign_inverted
    made the LO-leakage procedure refuse the reads, and the zin bench stopped without figures, so
    its row had no value; the sign-off tool counts a fault as caught only where a row goes from
    pass to fail. Fix: a part whose reads the procedure refuses keeps the register's reset code
    16, as it would leave the tester, its leakage there is printed, and lo_trim_refused flags it
    (rows lo_trim_accepted). With the fault the row reads -28.8 dBm against -50 dBm (R12).

## Input match over the binding crossings

The runs of entry 63 were made on 2026-12-22 with the benches that take a row's transient step.
On the circuit of commit ceafad2: **Z0** is `make crossings-match` together with zin at slow
devices, 1.62 V and 85 C with fast passives; **Z1** zin at ss_cold with the supply at 1.98 V at
2, 3, 4, 5 and 6 ps; **Z2** zin at tt, ss_hot and ff_hot at 3 to 7 ps, with the ff_hot run
repeated with the LO-only run's step and the measured window's step set apart; **Z3** a design
script on the benches' own driver (benches/mixer.py, outside the project): the production trim,
then the LO-static AC Re(Zin) and I_ref at the 45 crossings of tt, ss and ff with high and low R
and C; **Z4** `make crossings-power`. On the circuit of commit 223bebb (the trim DAC's shunt):
**R15** is `.ci/run` on a fresh clone on two cores; **X12** `make crossings-match`; **X13** zin at
ff_hot, ss_hot and the crossings of sweeps/crossings.toml with the passives against the devices,
at 3 and 6 ps; **X15** `make crossings-power`. On the circuit of commit f51a825 (the lvt
cascodes): **X16** is `signoff run sweeps/crossings.toml`. The runs of attempt 4 were made on
2026-12-23 on the tree of commit f5147d8 with its bias block changed, or on copies of the
configuration whose bias block and DAC lie under build/: **B0** zin at ss_cold, 1.98 V, 6 ps
with ten mismatch samples on the circuit of commit ceafad2, **B1** zin at ss_cold, 1.98 V,
3 and 6 ps with ten samples on attempt 4's first cut; **B2** `signoff run` of a copy with the
circuit of commit ceafad2 and the corners of sweeps/crossings.toml; **B3** wake runs at ss_hot
and slow nfets, fast pfets, 1.62 V, 85 C on copies; **B4** operating points of the bias block
alone; **B5** tests/test_devices.py on the tree of commit f5147d8; **B6** B1 at 6 ps on the last
cut; **X21** and **X22** `signoff run sweeps/crossings.toml` on the first and the last cut and
**X23** `make crossings-match` on the last. Runs A1 to A6 are described under attempt 3, and X24
to X28 (the circuit of commit ceafad2, which ships) in the characterisation note, section 14.

63. **Open: the trimmed match misses 90 ohm at slow devices, 1.98 V and -40 C.** Z1: zin at
    ss_cold with the supply at 1.98 V read 89.5, 89.7, 90.1, 90.7 and 90.8 ohm at steps of 2 to
    6 ps (code 26); the five corners hold no slow corner at 1.98 V. Over the 27 crossings of tt,
    ss and ff on their own passives with 1.62, 1.8 and 1.98 V and -40, 27 and 85 C (Z0) the
    trimmed value ran from 89.7 to 105.7 ohm. Cause, split with the LO-static value at each
    crossing (Z0, Z3): from its 1.8 V, 27 C trim R0 fell 4 to 7% at -40 C and rose 1 to 4% at
    85 C, because gm02 follows 1/R_B and R0 follows R_B's temperature coefficient (+0.05%/K, the
    body of res_high_po); and it fell 3 to 4% from 1.62 to 1.98 V, because I_ref and with it
    M2's current rise 10 to 11% over the supply (A1: at ss, -40 C, 13.10 to 14.47 uA and 1.40 to
    1.55 mA, the LO-static value 95.6 to 91.4 ohm). The LO-running value then scatters by up to
    4 ohm with the transient step (Z2), so a crossing within 1 ohm of the limit misses at some
    step.
    Attempt 1 (Z3, schematic blocks on the extracted core, operating points only): the core's
    pfet pair at L = 1 and 2 um, its gate line apart from pb, and pb made again by a diode fed
    from an nfet unit on nb. I_ref's supply term fell from 9.8% to 5.6%, but the new branch's
    nfet added its own channel-length modulation to every pfet mirror, the DAC's among them, and
    Re(Zin)'s supply term at tt grew from 4.0 to 6.2 ohm. Left out.
    Attempt 2 (commit 223bebb, R15): a 139 kohm res_high_po across the trim DAC's reference
    diode, with xmd at 1.35 units. The shunt takes V_GS/R, which falls with temperature, so the
    DAC's current rose faster with temperature than I_ref and cancelled most of R_B's term: the
    row read 94.5 and 94.4 ohm at 3 and 6 ps and the crossings 94.3 to 104.9 ohm (X12, X13). It
    raised the settled match at ss_cold as well, from 95.9 to 100.7 ohm, while the 0.5 us reading
    stayed near 78 ohm, so the listed stretch figure wake_zin_settled_fast grew from 17.0 to
    22.8 ohm; and the shunt drew its share while xmd's current was still rising in the wake, so
    at ff with slow passives, 1.62 V and -40 C Re(Zin) at 0.5 us read 159.1 ohm against 127.5
    (X15 against Z4). A repair of this fault may not grow a listed miss's figure by over a tenth,
    so the shunt was left out.
    Attempt 3 (commit f51a825, X16): the supply term alone, which moves the cold crossings at 1.98 V
    without moving ss_cold at 1.62 V, where the wake is read. Runs A1 to A6 are `signoff sim` or
    `signoff run` of copies of signoff/fatmix.toml whose bias block is a copy under build/: A1 zin
    at tt and ss_cold at 1.62, 1.8 and 1.98 V on the circuit before; A2 the same at 1.62 and 1.98 V
    with an ideal source holding one mirror's V_DS (xm2's, xm3's or both); A3 the cascodes of this
    attempt and their widths; A4 and A5 `signoff run` of that copy with the corners of
    sweeps/crossings.toml added, on the circuit before and on xmd at W = 4.3; A6 zin with mismatch
    samples at five corners. A2 split I_ref's 10.4% at ss, -40 C into xm2's drains on pb (6.0% left
    with xm3's V_DS held) and xm3's drain on nb (4.3% left with xm2's held); with both held I_ref
    was flat and M2's current still rose 3.2% through xmd. In each case the LO-static Re(Zin) moved
    0.37 to 0.39 ohm for each percent of M2's current, so the supply term is M2's current. xm2 has
    no room for a cascode at ss_cold, 1.62 V (pb at 0.33 V); xm3 and xmd have. Each fed its diode
    through a pfet_01v8_lvt cascode on its own mirror's gate line (xc3 on pb, xcd on pbl), whose
    lower threshold left xm3 0.43 to 0.57 V of V_SD; M2's current then rose 5.5% over the supply,
    and the row read 92.5 and 92.4 ohm at 3 and 6 ps (X16) with no other row changing its verdict at
    the seventeen corners. Left out: pfet_01v8_lvt is not one of the four devices that the
    specification names (nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1), and no check read the
    devices that a cell instantiates. tests/test_devices.py now does, and on the tree of commit
    f5147d8 it failed on xc3 and xcd (B5).
    Attempt 4: the same cascodes as pfet_01v8, whose threshold falls at short channel lengths. B4
    (the bias block with the trim DAC's diode in plain ngspice on the kit's corner files, at the
    five corners' devices, passives and temperatures and at seven crossings, at 1.62, 1.8 and 1.98
    V) set the sizes. With xc3 on pb, xm3's V_SD is V_SG(xm4) - V_SG(xc3): at L = 0.2 um and 128 um
    of width it is 0.25 to 0.42 V, and I_ref rose 4.9% from 1.62 to 1.98 V at ss, -40 C (10.4%
    before, 4.7% with the lvt pair). At L = 0.15 um xc3's own V_SD moved its threshold (DIBL) and
    left 5.5%; at L = 0.25 um xm3's V_SD fell to 0.22 V at ss_cold and the term grew to 5.4%. xm3
    went to 4.4 um so that I_ref was 20 uA at tt, xmd to 4.65 and then 4.8 um so that the DAC's
    reference was 21.3 uA. A long-channel cascode on a bias line of its own (a pfet diode over a
    resistor, fed by an nfet unit on nb) was tried first in B4: at ss_cold, 1.62 V its gate must sit
    near 0.1 V, where the line's nfet leaves saturation, and the line followed the supply's 0.36 V
    step by 0.03 to 0.28 V, so I_ref's term grew to 7.5 to 15.6%.
    In B1 and X21 xcd was 64 um wide: the row read 93.0 and 92.9 ohm, but the wake at ss_hot read
    Re(Zin) 1.87 ohm from settled 2 us after en rose (row wake_zin_settled, at most 1.5 ohm; B2 1.29
    ohm). Wake runs at ss_hot on copies (B3) read 0.09 ohm without xcd, 2.30 without xc3, 1.89 with
    pbl's capacitor cut by xcd's gate, 1.25 with xcd at 32 um and 1.39 at 16 um. In X22, with xcd at
    16 um, the row read 93.1 and 93.2 ohm, at the five corners only the rows that miss on the
    circuit of commit ceafad2 missed, and over the 27 crossings of `make crossings-match` (X23) the
    trimmed match lay between 92.5 and 106.8 ohm; but wake_zin_settled read 1.61 ohm at slow nfets,
    fast pfets, 1.62 V and 85 C, where B2 read 0.48 ohm. The same wake runs at 4 and 5 ps (B3) read
    0.16 and 1.85 ohm there (B2's circuit 0.80 and 0.02), and at ss_hot 0.56 and 1.19 ohm (without
    xcd 1.44 and 1.45; B2's circuit 0.86 and 0.80), while the settled value moved by up to 3.9 ohm
    with the step alone: at the hot corners the 2 us figure lies within the bench's step scatter,
    which these runs could not separate from the cascodes' effect. Ten mismatch samples at ss_cold,
    1.98 V, 6 ps (B6) left one beyond the trim's reach, where B0, the same run on B2's circuit,
    trimmed all ten. A repair of this fault may land only where every row holds wherever it held on
    the circuit of commit ceafad2, so attempt 4 was left out as well.
    Open: the bias block and the trim DAC are those of commit ceafad2, and the row zin_ss_hiv_cold
    stands in signoff/pending with that circuit's figures, 89.7 ohm at 3 ps and 90.8 ohm at 6 ps
    (X24). R_B's temperature term (-4 to -7% at -40 C) and the supply term are both as they were.
