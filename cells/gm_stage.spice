* ----------------------------------------------------------------------------------------------
* gm_stage: feedback transconductance stage of fatmix
* ----------------------------------------------------------------------------------------------
* Mirror units: nb biases nfet 2/0.5 at 20 uA, pb biases pfet 4/0.5 at 20 uA (bias block).
* Sizes at tt, 1.8 V, 27 C. W and L in um.
.subckt gm_stage if_p if_n s_p s_n d1p d1n v_g1 v_b2 v_cas nb pb wkb vdd vss

* ---- input pair M1 ----
* 1.4 mA a side at 20 uA/um; 70 um keeps the loop's return ratio under -10 dB at every crossing
xm1p d1p g1p tail vss sky130_fd_pr__nfet_01v8 w=70 l=0.15 nf=14 ad=10.15 as=11.6 pd=74.1 ps=84.6
xm1n d1n g1n tail vss sky130_fd_pr__nfet_01v8 w=70 l=0.15 nf=14 ad=10.15 as=11.6 pd=74.1 ps=84.6

* ---- cascode ----
* Sets M1's load, and so RL' of the match, to 1/(gm + gmb) of a constant-gm device instead of the
* switches' LO-dependent resistance; gates at v_cas hold M1's drain near 0.5 V. Wider than M1 so
* that gm1 RL', the loop's gain, stays low
xmcp s_p v_cas d1p vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=85.8 ps=96.5
xmcn s_n v_cas d1n vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=85.8 ps=96.5

* ---- tail ----
* 2.8 mA, 140 nb units; V_DS about 0.25 V from the v_g1 replica
xmt tail nb vss vss sky130_fd_pr__nfet_01v8 w=280 l=0.5 nf=140 ad=40.6 as=40.9 pd=320 ps=322

* ---- M1 gate coupling ----
* 1.8 pF and 100 kohm: corner 0.84 MHz
xc1p if_p g1p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1n if_n g1n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xr1p v_g1 g1p vss sky130_fd_pr__res_high_po w=0.35 l=100
xr1n v_g1 g1n vss sky130_fd_pr__res_high_po w=0.35 l=100

* ---- feedback followers M2 ----
* The bias unit's length and density (10 uA/um at 1.3 mA), so gm02 follows 1/R_B over
* temperature; deep n-well with the body on the source
xm2p vdd g2p m2p m2p sky130_fd_pr__nfet_01v8 w=130 l=0.5 nf=26 ad=18.85 as=20.3 pd=137.5 ps=148.1
xm2n vdd g2n m2n m2n sky130_fd_pr__nfet_01v8 w=130 l=0.5 nf=26 ad=18.85 as=20.3 pd=137.5 ps=148.1

* ---- RF, about 10 ohm a side ----
* Twelve short resistors in parallel because the contacts dominate a single one
xrfp0  m2p if_p vss sky130_fd_pr__res_high_po w=5.73 l=0.6
xrfp1  m2p if_p vss sky130_fd_pr__res_high_po w=5.73 l=0.6
xrfp2  m2p if_p vss sky130_fd_pr__res_high_po w=5.73 l=0.6
xrfp3  m2p if_p vss sky130_fd_pr__res_high_po w=5.73 l=0.6
xrfp4  m2p if_p vss sky130_fd_pr__res_high_po w=5.73 l=0.6
xrfp5  m2p if_p vss sky130_fd_pr__res_high_po w=5.73 l=0.6
xrfp6  m2p if_p vss sky130_fd_pr__res_high_po w=5.73 l=0.6
xrfp7  m2p if_p vss sky130_fd_pr__res_high_po w=5.73 l=0.6
xrfp8  m2p if_p vss sky130_fd_pr__res_high_po w=5.73 l=0.6
xrfp9  m2p if_p vss sky130_fd_pr__res_high_po w=5.73 l=0.6
xrfp10 m2p if_p vss sky130_fd_pr__res_high_po w=5.73 l=0.6
xrfp11 m2p if_p vss sky130_fd_pr__res_high_po w=5.73 l=0.6
xrfn0  m2n if_n vss sky130_fd_pr__res_high_po w=5.73 l=0.6
xrfn1  m2n if_n vss sky130_fd_pr__res_high_po w=5.73 l=0.6
xrfn2  m2n if_n vss sky130_fd_pr__res_high_po w=5.73 l=0.6
xrfn3  m2n if_n vss sky130_fd_pr__res_high_po w=5.73 l=0.6
xrfn4  m2n if_n vss sky130_fd_pr__res_high_po w=5.73 l=0.6
xrfn5  m2n if_n vss sky130_fd_pr__res_high_po w=5.73 l=0.6
xrfn6  m2n if_n vss sky130_fd_pr__res_high_po w=5.73 l=0.6
xrfn7  m2n if_n vss sky130_fd_pr__res_high_po w=5.73 l=0.6
xrfn8  m2n if_n vss sky130_fd_pr__res_high_po w=5.73 l=0.6
xrfn9  m2n if_n vss sky130_fd_pr__res_high_po w=5.73 l=0.6
xrfn10 m2n if_n vss sky130_fd_pr__res_high_po w=5.73 l=0.6
xrfn11 m2n if_n vss sky130_fd_pr__res_high_po w=5.73 l=0.6

* ---- sense path, M1's drain to M2's gate ----
* 140 ohm into 60 fF and M2's gate. The series resistor was 1.1 kohm until M2 grew: with its
* larger gate that put a pole near 200 MHz and made the port inductive
xrsp d1p x2p vss sky130_fd_pr__res_high_po w=5.73 l=1.2
xrsn d1n x2n vss sky130_fd_pr__res_high_po w=5.73 l=1.2
xclp x2p vss sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcln x2n vss sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
* 3 pF against M2's gate (about 0.6 pF), so most of the sensed swing reaches it
xc2p x2p g2p sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xc2n x2n g2n sky130_fd_pr__cap_mim_m3_1 w=38 l=38
* 200 kohm from v_b2: corner 0.27 MHz, staggered against M1's
xr2p v_b2 g2p vss sky130_fd_pr__res_high_po w=0.35 l=200
xr2n v_b2 g2n vss sky130_fd_pr__res_high_po w=0.35 l=200

* ---- wake switches ----
* Closed while wkb is low, for about 0.5 us after en rises, so that the four coupling caps charge
* from the replicas in tens of ns instead of through 100 and 200 kohm (0.18 and 0.6 us). pfets,
* because v_g1 reaches 1.25 V at ss_cold, where an nfet from a 1.62 V gate would hardly conduct.
* Off, their gates sit at vdd, 0.4 V over either end.
* Each switch sits in an n-well on its own source and is 4 um wide. With the body at vdd and
* 1 um they conducted only microamperes near v_b2 and v_g1 (1.07 to 1.1 V at ss_cold), too little
* to recharge C2 after M1's drain settled or to hold M1's gates while the port rose, and M2's gate
* was still 0.12 V low 2 us after en rose
xw1p v_g1 wkb g1p v_g1 sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xw1n v_g1 wkb g1n v_g1 sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xw2p v_b2 wkb g2p v_b2 sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xw2n v_b2 wkb g2n v_b2 sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- pfet bleed ----
* 0.56 mA a side, 28 pb units, so the loads carry 0.84 mA
xmbp s_p pb vdd vdd sky130_fd_pr__pfet_01v8 w=112 l=0.5 nf=28 ad=16.2 as=17.4 pd=120 ps=129
xmbn s_n pb vdd vdd sky130_fd_pr__pfet_01v8 w=112 l=0.5 nf=28 ad=16.2 as=17.4 pd=120 ps=129
.ends gm_stage
