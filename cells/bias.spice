* ----------------------------------------------------------------------------------------------
* bias: constant-gm bias with start-up and replica gate biases
* ----------------------------------------------------------------------------------------------
* Mirror units: nfet 2/0.5 and pfet 4/0.5, 20 uA each. About 200 uA of supply in all. en low holds
* every current of the macro off: nb at vss, pb at vdd, v_g1, v_b2 and i_dac at vss.
* Sizes at tt, 1.8 V, 27 C. W and L in um.
.subckt bias vdd vss en nb nbo pb pbl i_dac v_g1 v_b2 v_cas wkb on

* ---- constant-gm core ----
* The unit nfet's gm is fixed by R_B and K, so every nfet mirror of the macro holds gm x R over
* process and temperature. Two units a side and K = 8 halve I_ref's mismatch against one unit and
* K = 4 (sigma 5.7% against 12% in 30 samples). Every unit is a separate instance.

* reference diode, V_GS 0.83 V. Benches read I_ref as xmr's drain current
xmr  nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr2 nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 16 units on R_B (K = 8). pb at 0.57 V (0.34 V at ss_cold) keeps them saturated
xm2a pb nb ns vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2b pb nb ns vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2c pb nb ns vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2d pb nb ns vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2e pb nb ns vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2f pb nb ns vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2g pb nb ns vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2h pb nb ns vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2i pb nb ns vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2j pb nb ns vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2k pb nb ns vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2l pb nb ns vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2m pb nb ns vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2n pb nb ns vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2o pb nb ns vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2p pb nb ns vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* R_B, 20 uA a unit. The width of 2.85 keeps its mismatch small
xrb ns vss vss sky130_fd_pr__res_high_po w=2.85 l=25.7

* pfet mirror, two units a side
xm3a nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3b nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4a pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4b pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* mirror line decoupling, 1.8 pF each
* pb is bypassed to vdd, so a rail tone moves the pfet gates with their sources (50 MHz tone under
* 0.3% on I_ref, 0.45% on the pfet units). A larger pb cap recovers slower after a supply dip,
* because xm2a-p hold pb at vss while vdd is down (0.8 us at ss_cold with this one).
xcnb nb vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcpb pb vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ---- start-up ----
* The start-up path draws about 17 nA at tt once the core is live (startup bench, i_startup_ua).

* pull-up of st, fully on while nb is dead. L=10 keeps it near 1 uA. xsu0 cuts it off while en
* is low, where it would otherwise draw that 1 uA into the held-down st for as long as the macro
* sleeps.
xsu0 su  enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xsu1 st  nb  su  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10
* pull-down of st, 1/40 of a unit, so st is let go only once nb passes about 0.7 V
xsu2 st nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4
* 100 fF on st, because nb's rise couples through xsu1's gate into it: with L=20 and no cap, st
* went 0.36 V over vdd on a wake, and 0.7 V under vss from xoffs's channel charge when en rose.
* xcsu gives st back the charge that xsu1's channel draws from it when xsu0 closes on a wake and
* su jumps from about 1 V to vdd: without it st went 0.10 V under vss at ff_cold. It is a pfet
* with its channel on su, so it inverts as xsu1 does and tracks it over the corners. A larger xcst
* slows the start-up instead (200 fF ended the wake pulse 65 ns later at tt).
xcsu su  st  su  vdd sky130_fd_pr__pfet_01v8 w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcst st vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* xsu3: injector, pulls pb toward vss while st is high (10 to 100 uA for about 1 us). Not from pb to nb: that
* stacks the diodes xm4 and xmr across the supply (2.1 V at ss_cold) and holds the core near zero.
xsu3 pb st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5

* ---- enable ----
xien  enb en  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xien2 enb en  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xibp  enr enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xibn  enr enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* 32 fF on enb and 18 fF on enr stretch their edges from 0.1 to 0.3 ns to 0.3 to 0.6 ns. Without
* them each edge kicked the other node past its rail through the inverter's gate-drain charge, and
* xibn's V_GD reached 2.07 V at ff_cold.
xcenb enb vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcenr enr vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* ---- off state ----
* Pull-downs are L=0.5 so that their leakage, taken from the live nb and replicas, stays under
* 0.01% of a unit at ff_hot.
xoffp  pb    en  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xoffn  nb    enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
xoffs  st    enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
xoffg1 v_g1  enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
xoffb2 v_b2  enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
* v_cas is left to its replica diode, which lowers it over microseconds: meanwhile the cascode
* feeds M1's drain while C2 (3 pF) follows M2's gate down. Pulled down with the others, it let
* C2 take M1's drain 0.3 V under vss, and the cascode's V_DS reached 2.01 V as en fell.
xoffd  i_dac enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5

* ---- wake pulse ----
* wkb is low from en rising until rc crosses dl's threshold, and closes the core's switches
* across the 100 and 200 kohm gate resistors meanwhile, so that the coupling caps charge while
* the macro's currents rise on nbo and pbl. rc is charged by a quarter unit on pbl, so the pulse
* ends about 1 us (0.75 V x 6 pF / 5 uA) after the mirror lines are up, however long the core
* took to start (an RC from en gave 0.7 us at ff_cold and 1.36 us at ff_hot). v_b2, loaded by
* both of M2's gates through the switches, settles with a time constant of about 0.11 us: with a
* whole unit the pulse ended at the hot corners while v_b2 was still 30 mV short, and Re(Zin)
* read 3.4 ohm under its settled value 2 us after en rose.
* xrcd empties rc as soon as en falls, so that a short sleep still gets a whole pulse.
xrw  rc  pbl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcw  rc  vss     sky130_fd_pr__cap_mim_m3_1 w=55 l=55
xrcd rc  enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* long devices limit the crossover current while rc ramps through the threshold; the strong
* pfet puts dl's threshold as high as vdd - |V_tp| allows, to end the pulse late
xidp dl  rc  vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1
xidn dl  rc  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4
* dlo falls at about 0.5 V on rc, some 0.25 us before dl, and lets the clamps go while the wake
* switches still hold M1's and M2's gates. Released with the switches, the port's last 20 mV of
* rise reached M1's gates through C1 after the switches had opened.
xilp dlo rc  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4
xiln dlo rc  vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
* wkb = not (en and dl)
xwp1 wkb enr vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xwp2 wkb dl  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* dl sits at the output, so the middle node wn is held at vss once the pulse ends (the other way
* round it floated then, and reached 2.14 V). It floats near vdd while en is low, so 35 fF keeps
* enr's rising edge from lifting it over vdd through xwn2's overlap.
xwn1 wkb dl  wn  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xwn2 wn  enr vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xcwn wn  vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* ---- the macro's mirror lines ----
* nbo and pbl, which bias the tail, sinks, bleed and DAC, follow nb and pb through 40 kohm with
* a time constant of about 0.15 us, so on a wake those currents rise after v_cas, v_b2 and v_g1.
* Driven straight from nb and pb, they came on while the cascode's and M2's gates were still
* low, pulled the port and M1's drain under vss and lifted s_p to vdd: the cascode's V_DS reached
* 2.03 V and M2's 2.10 V. No DC flows in either resistor.
xrnb nb  nbo vss sky130_fd_pr__res_high_po w=0.35 l=40
xrpb pb  pbl vss sky130_fd_pr__res_high_po w=0.35 l=40
* pbl carries only the bleed's gates (1 pF), so it gets 2.4 pF more; nbo has 440 units' 3.7 pF
xcpl pbl vdd sky130_fd_pr__cap_mim_m3_1 w=35 l=35
* quick release when en falls
xnbd nbo enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xpbu pbl en  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15

* ---- on ----
* on = en and not dlo: high from some 0.25 us before the wake pulse ends. It releases the port
* and output clamps, so that the port is held near vss while the coupling caps charge, not pushed
* up through C1. dlo holds still on en's edges. Taken as en and wkb, on rose for 0.3 ns as en
* rose, until wkb fell, and that glitch's edges took it 0.06 V over vdd and the clamp's off
* 0.05 V under vss.
* dlo at the output of the pfet stack, as in the wkb gate
xonp1 onp enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xonp2 on  dlo onp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* L=0.5 and 18 fF: on falls in about 0.5 ns as en falls, slow enough for the clamp's inverter
xonn1 on  enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
xonn2 on  dlo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xcon  on  vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* ---- outputs ----
* xmd: I_ref into the trim DAC's diode (i_dac near 0.83 V), from pbl so that the DAC rises with
* the other mirrors
xmd i_dac pbl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- replica gate biases ----
* Each replica sits on a copy of I_ref through a res_high_po, so its level moves as I_ref x R,
* as the V_DS,sat of the macro's sinks does. Gate loads only, decoupled to vss.

* v_g1: two pfet units, 2.5% wider for their lower V_SD, 40 uA
xpg1a v_g1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=4.1 l=0.5 ad=1.19 as=1.19 pd=8.78 ps=8.78
xpg1b v_g1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=4.1 l=0.5 ad=1.19 as=1.19 pd=8.78 ps=8.78
* M1 at its 20 uA/um
xrg1 v_g1 v_g1 tg1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
* tail level, 6.3 kohm x 40 uA = 0.25 V
xrt1 tg1 vss vss sky130_fd_pr__res_high_po w=1.41 l=26.0
xcg1 v_g1 vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* v_b2: 2.1 pfet units in two fingers, 42 uA
xpb2 v_b2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=8.86 l=0.5 nf=2 ad=1.29 as=2.57 pd=9.44 ps=18.9
* M2 at its 10 uA/um, body on source as in M2
xrb2 v_b2 v_b2 tb2 tb2 sky130_fd_pr__nfet_01v8 w=4.2 l=0.5 ad=1.22 as=1.22 pd=9 ps=9
* port level, 9 kohm x 42 uA = 0.37 V. It sets the DAC sinks' V_DS (over 0.2 V at ss_cold and
* code 31) against the headroom of xpb2 (v_b2 at least 0.3 V under vdd).
xrt2 tb2 vss vss sky130_fd_pr__res_high_po w=1.41 l=37.6
xcb2 v_b2 vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* v_cas: one pfet unit, 2.5% wider, about 19 uA
xplo v_cas pb vdd vdd sky130_fd_pr__pfet_01v8 w=4.1 l=0.5 ad=1.19 as=1.19 pd=8.78 ps=8.78
* cascode at 20 uA/um (the cascode runs at 17.5), body at vss, v_cas 1.39 V
xrlo v_cas v_cas tlo vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* M1's drain level, 25 kohm x 19 uA = 0.48 V (w=0.69 halves its length)
xrt3 tlo vss vss sky130_fd_pr__res_high_po w=0.69 l=52.3
xclo v_cas vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
.ends bias
