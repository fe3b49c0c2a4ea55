* ----------------------------------------------------------------------------------------------
* quad: Gilbert switching quad with its loads
* ----------------------------------------------------------------------------------------------
* Sizes at tt, 1.8 V, 27 C. W and L in um.
.subckt quad s_p s_n lo_p lo_n op on v_lo vdd vss

* ---- LO coupling ----
* 0.59 pF into about 25 fF of gates, so 0.42 V of the 0.447 V EMF reaches them
xcl_p lo_p g_p sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcl_n lo_n g_n sky130_fd_pr__cap_mim_m3_1 w=17 l=17

* ---- gate bias ----
* fatmix_core ties v_lo to vdd, because above the cascode the switches need their gates near the
* rail. 21 kohm with the 0.59 pF puts the corner at 13 MHz, far under the LO.
xrg_p v_lo g_p vss sky130_fd_pr__res_high_po w=0.35 l=20
xrg_n v_lo g_n vss sky130_fd_pr__res_high_po w=0.35 l=20

* ---- switches ----
* L=0.15 for fT. Wider switches cost gain through their drains on op/on, so the drains are shared
* between fingers to keep the junction small (ad = nf/2 x 4 x 0.29).
xm1 op g_p s_p vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xm2 on g_n s_p vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xm3 on g_p s_n vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xm4 op g_n s_n vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* ---- loads ----
* 405 ohm (469 ohm at ss, 85 C), so 0.84 mA drops at most 0.40 V and op/on stay at 1.22 V or more
* at 1.62 V. With the followers op/on carry 72 fF, a pole at 6.1 GHz (4.9 GHz at ss, 85 C).
xrl_p vdd op vss sky130_fd_pr__res_high_po w=2.85 l=2.3
xrl_n vdd on vss sky130_fd_pr__res_high_po w=2.85 l=2.3
.ends quad
