* gm_stage: the feedback transconductance stage of fatmix.
*
* M1 (nfet pair over a tail) turns the IF at the port into current into the quad's
* sources s_p/s_n. M2 (nfet followers, one a side) terminates the port: its gate senses
* s through a series resistor and a MIM cap, so the port sees, per side,
*   R0 = (1/gm02) (1 + RF gm02) / (1 + RL' gm01),
* with RL' the quad's input resistance and RF M2's source resistor. M2's current is set by the trim DAC's sinks at the
* port (I_fb), so the trim code sets gm02 and with it R0 ("fatmix: architecture and budgets", Gm stage; DR-1, DR-5).
* The port's common mode is v_b2 - V_GS2, about 0.45 V; M1's gates are MIM-coupled from
* the port and biased at v_g1 (a replica in the bias block), so no V_GS stack has to fit
* under 1.62 V (DR-1).
*
* Mirrors: nb biases nfet units W=2 L=0.5 at 20 uA a unit; pb biases pfet units W=4 L=0.5
* at 20 uA a unit (bias block). Sizes at tt, 1.8 V, 27 C.
*
.subckt gm_stage if_p if_n s_p s_n v_g1 v_b2 nb pb vdd vss

* --- input pair M1: 1.4 mA a side, 20 uA/um (gm/Id near 10, gm1 about 14 mS); short L for
* --- low input capacitance at 510 MHz; 5 um fingers. Separate instances for matching.
xm1p s_p g1p tail vss sky130_fd_pr__nfet_01v8 w=70 l=0.15 nf=14 ad=10.15 as=11.6 pd=74.1 ps=84.6
xm1n s_n g1n tail vss sky130_fd_pr__nfet_01v8 w=70 l=0.15 nf=14 ad=10.15 as=11.6 pd=74.1 ps=84.6

* --- tail: 2.8 mA = 140 units of the nb reference (W=2 L=0.5); L=0.5 for output resistance,
* --- V_DS about 0.25 V set by the v_g1 replica.
xmt tail nb vss vss sky130_fd_pr__nfet_01v8 w=280 l=0.5 nf=140 ad=40.6 as=40.9 pd=320 ps=322

* --- M1 gate coupling: 1.8 pF MIM from the port; 100 k of res_high_po to v_g1.
* --- corner 1/(2 pi 100k 1.9p) = 0.84 MHz, under the 1 MHz of the plan.
xc1p if_p g1p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1n if_n g1n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xr1p v_g1 g1p vss sky130_fd_pr__res_high_po w=0.35 l=100
xr1n v_g1 g1n vss sky130_fd_pr__res_high_po w=0.35 l=100

* --- feedback followers M2: about 1.26 mA a side at mid code (at least 1.5 times the 0.8 mA
* --- peak IF current at -15 dBm, DR-5), 26 uA/um, moderate inversion (DR-4).
* --- Deep n-well device: body on its own source (no body effect, as in the reference design).
xm2p vdd g2p m2p m2p sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.3 ps=62.9
xm2n vdd g2n m2n m2n sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.3 ps=62.9
* --- RF: source degeneration of M2 (the RF of R0), about 70 ohm as two res_high_po in
* --- parallel: with LO running the match needs 1/gm02 + RF near 3.2 x 50 ohm, and a wide M2
* --- with RF keeps V_GS2 (so v_b2) lower than a narrow M2 with the same R0 (DR-1 headroom).
xrfp1 m2p if_p vss sky130_fd_pr__res_high_po w=5.73 l=1.2
xrfp2 m2p if_p vss sky130_fd_pr__res_high_po w=5.73 l=1.2
xrfn1 m2n if_n vss sky130_fd_pr__res_high_po w=5.73 l=1.2
xrfn2 m2n if_n vss sky130_fd_pr__res_high_po w=5.73 l=1.2

* --- sense path s -> M2 gate: series 1.1 k with 60 fF to vss and M2's gate (through the 1 pF)
* --- make a low-pass at 1.65 GHz (AC run from s_p to g2p at tt), so 2 f_LO on s (7.4 GHz)
* --- hardly reaches M2 (DR-5) while the 10 to 510 MHz IF passes. (1.8 k put it at 1.0 GHz.)
xrsp s_p x2p vss sky130_fd_pr__res_high_po w=1.41 l=3.6
xrsn s_n x2n vss sky130_fd_pr__res_high_po w=1.41 l=3.6
xclp x2p vss sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcln x2n vss sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
* --- 1 pF MIM into M2's gate, biased from v_b2 through 200 k: corner 0.8 MHz, staggered
* --- against M1's so the two coupling corners do not coincide.
xc2p x2p g2p sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc2n x2n g2n sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xr2p v_b2 g2p vss sky130_fd_pr__res_high_po w=0.35 l=200
xr2n v_b2 g2n vss sky130_fd_pr__res_high_po w=0.35 l=200

* --- pfet bleed: 0.56 mA a side (40% of M1's current, DR-3) so the loads carry only 0.84 mA;
* --- 28 units of the pb reference (W=4 L=0.5); gate line pb is bypassed to vdd in the bias block.
xmbp s_p pb vdd vdd sky130_fd_pr__pfet_01v8 w=112 l=0.5 nf=28 ad=16.2 as=17.4 pd=120 ps=129
xmbn s_n pb vdd vdd sky130_fd_pr__pfet_01v8 w=112 l=0.5 nf=28 ad=16.2 as=17.4 pd=120 ps=129
.ends gm_stage
