* quad: Gilbert switching quad of fatmix with its res_high_po loads, LO coupling and gate bias.
* s_p/s_n carry the gm stage's currents (0.84 mA DC each at rest plus the IF); the LO commutates them
* into the loads, so v(op) - v(on) = -R_L (i_sp - i_sn) sq(t_LO): each sideband gets (2/pi) eta_sw R_L.
* Cross-coupling: op collects from the p-side switch on lo_p (xm1) and the n-side switch on lo_n (xm4);
* on from the other two, so the LO cancels in op - on and the IF does not reach op - on directly.
* Figures below are from the designer's runs (ideal 0.84 mA sources at s, LO -3 dBm a side from 50 ohm).
* - switches: L = 0.15 for fT. W = 16 um in 4 fingers of 4 um. V_GS is 0.89 V at 0.42 mA (LO static)
*   with the body effect at s = 0.45 V, so v_lo = 0.45 V + V_GS = 1.35 V at tt (1.31 to 1.41 V over
*   the corners). RL' per side at s: 100 ohm with the LO static, 159 ohm with it running (tt).
*   8 to 16 um give the same gain; wider costs gain through the drains' load on op/on.
* - loads: res_high_po w = 2.85 um, l = 2.3 um: 405 ohm at tt, 469 ohm at ss 85 C (res high), so
*   0.84 mA drops at most 0.40 V and op/on rest at 1.226 V or more at 1.62 V.
*   gm1 R_L = 14 mS x 405 ohm = +15.1 dB. op/on node: 16 fF from the quad, 72 fF with the followers;
*   the output pole is at 6.1 GHz (tt), 4.9 GHz (ss 85 C).
* - LO coupling: cap_mim_m3_1 17 x 17 um (0.59 pF) into two gates (about 25 fF): 0.42 V of the
*   0.447 V EMF reaches the gates. The gates draw no DC current, so they stay biased at v_lo.
* - gate bias: res_high_po w = 0.35 um, l = 20 um (21 kohm) from v_lo; with the 0.59 pF the corner
*   is 13 MHz, far under the LO.
.subckt quad s_p s_n lo_p lo_n op on v_lo vdd vss
* LO coupling into the two gate lines (g_p driven by lo_p, g_n by lo_n)
xcl_p lo_p g_p sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcl_n lo_n g_n sky130_fd_pr__cap_mim_m3_1 w=17 l=17
* gate bias from v_lo through large resistors (v_lo is made and decoupled to vss in the bias block)
xrg_p v_lo g_p vss sky130_fd_pr__res_high_po w=0.35 l=20
xrg_n v_lo g_n vss sky130_fd_pr__res_high_po w=0.35 l=20
* switches: four separate instances for matching; drains shared between fingers (nf even) to keep
* the op/on junction small: ad = nf/2 x 4 um x 0.29 um
xm1 op g_p s_p vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xm2 on g_n s_p vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xm3 on g_p s_n vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xm4 op g_n s_n vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* loads R_L to vdd, one instance a side (drawn interdigitated with dummies)
xrl_p vdd op vss sky130_fd_pr__res_high_po w=2.85 l=2.3
xrl_n vdd on vss sky130_fd_pr__res_high_po w=2.85 l=2.3
.ends quad
