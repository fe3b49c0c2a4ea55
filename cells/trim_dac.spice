* ----------------------------------------------------------------------------------------------
* trim_dac: 5-bit current DAC for the feedback followers M2
* ----------------------------------------------------------------------------------------------
* One sink a side, I_0 + code x I_lsb with trim4 the MSB. I_0 = 0.99 mA and I_lsb = 42 uA.
* Sizes at tt, 1.8 V, 27 C. W and L in um.
.subckt trim_dac trim4 trim3 trim2 trim1 trim0 i_ref ifb_p ifb_n vdd vss

* reference diode, I_ref of 20 uA from the bias block
xmref i_ref i_ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The sinks are switched at their gates, so no switch carries sink current and every unit keeps
* the whole V_DS under the port (0.35 V at tt). Every code step adds whole units, so the DAC is
* monotonic by construction. Units are separate instances, so that mismatch is drawn per unit.
* Unit widths are 3% over their ratio to the reference to make up for their lower V_DS.

* ---- side p ----

* I_0, 33 units of 30 uA (W=3.1, 1.5 reference units) on i_ref. With 27 the fast hot corner
* trimmed to code 31, the DAC's last; 33 puts every corner and sample inside codes 2 to 29
xu0p0  ifb_p i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
xu0p1  ifb_p i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
xu0p2  ifb_p i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
xu0p3  ifb_p i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
xu0p4  ifb_p i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
xu0p5  ifb_p i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
xu0p6  ifb_p i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
xu0p7  ifb_p i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
xu0p8  ifb_p i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
xu0p9  ifb_p i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
xu0p10 ifb_p i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
xu0p11 ifb_p i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
xu0p12 ifb_p i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
xu0p13 ifb_p i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
xu0p14 ifb_p i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
xu0p15 ifb_p i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
xu0p16 ifb_p i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
xu0p17 ifb_p i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
xu0p18 ifb_p i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
xu0p19 ifb_p i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
xu0p20 ifb_p i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
xu0p21 ifb_p i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
xu0p22 ifb_p i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
xu0p23 ifb_p i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
xu0p24 ifb_p i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
xu0p25 ifb_p i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
xu0p26 ifb_p i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
xu0p27 ifb_p i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
xu0p28 ifb_p i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
xu0p29 ifb_p i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
xu0p30 ifb_p i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
xu0p31 ifb_p i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
xu0p32 ifb_p i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
* bit 0 (trim0), 1 unit on g0. Bit units are 42 uA (W=4.13, 2 reference units)
xb0p0 ifb_p g0 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
* bit 1 (trim1), 2 units on g1
xb1p0 ifb_p g1 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb1p1 ifb_p g1 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
* bit 2 (trim2), 4 units on g2
xb2p0 ifb_p g2 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb2p1 ifb_p g2 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb2p2 ifb_p g2 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb2p3 ifb_p g2 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
* bit 3 (trim3), 8 units on g3
xb3p0 ifb_p g3 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb3p1 ifb_p g3 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb3p2 ifb_p g3 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb3p3 ifb_p g3 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb3p4 ifb_p g3 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb3p5 ifb_p g3 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb3p6 ifb_p g3 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb3p7 ifb_p g3 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
* bit 4 (trim4), 16 units on g4
xb4p0  ifb_p g4 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb4p1  ifb_p g4 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb4p2  ifb_p g4 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb4p3  ifb_p g4 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb4p4  ifb_p g4 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb4p5  ifb_p g4 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb4p6  ifb_p g4 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb4p7  ifb_p g4 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb4p8  ifb_p g4 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb4p9  ifb_p g4 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb4p10 ifb_p g4 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb4p11 ifb_p g4 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb4p12 ifb_p g4 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb4p13 ifb_p g4 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb4p14 ifb_p g4 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb4p15 ifb_p g4 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84

* ---- side n ----

* I_0, 33 units on i_ref
xu0n0  ifb_n i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
xu0n1  ifb_n i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
xu0n2  ifb_n i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
xu0n3  ifb_n i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
xu0n4  ifb_n i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
xu0n5  ifb_n i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
xu0n6  ifb_n i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
xu0n7  ifb_n i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
xu0n8  ifb_n i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
xu0n9  ifb_n i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
xu0n10 ifb_n i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
xu0n11 ifb_n i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
xu0n12 ifb_n i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
xu0n13 ifb_n i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
xu0n14 ifb_n i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
xu0n15 ifb_n i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
xu0n16 ifb_n i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
xu0n17 ifb_n i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
xu0n18 ifb_n i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
xu0n19 ifb_n i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
xu0n20 ifb_n i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
xu0n21 ifb_n i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
xu0n22 ifb_n i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
xu0n23 ifb_n i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
xu0n24 ifb_n i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
xu0n25 ifb_n i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
xu0n26 ifb_n i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
xu0n27 ifb_n i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
xu0n28 ifb_n i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
xu0n29 ifb_n i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
xu0n30 ifb_n i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
xu0n31 ifb_n i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
xu0n32 ifb_n i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
* bit 0 (trim0), 1 unit on g0
xb0n0 ifb_n g0 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
* bit 1 (trim1), 2 units on g1
xb1n0 ifb_n g1 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb1n1 ifb_n g1 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
* bit 2 (trim2), 4 units on g2
xb2n0 ifb_n g2 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb2n1 ifb_n g2 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb2n2 ifb_n g2 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb2n3 ifb_n g2 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
* bit 3 (trim3), 8 units on g3
xb3n0 ifb_n g3 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb3n1 ifb_n g3 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb3n2 ifb_n g3 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb3n3 ifb_n g3 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb3n4 ifb_n g3 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb3n5 ifb_n g3 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb3n6 ifb_n g3 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb3n7 ifb_n g3 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
* bit 4 (trim4), 16 units on g4
xb4n0  ifb_n g4 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb4n1  ifb_n g4 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb4n2  ifb_n g4 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb4n3  ifb_n g4 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb4n4  ifb_n g4 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb4n5  ifb_n g4 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb4n6  ifb_n g4 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb4n7  ifb_n g4 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb4n8  ifb_n g4 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb4n9  ifb_n g4 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb4n10 ifb_n g4 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb4n11 ifb_n g4 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb4n12 ifb_n g4 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb4n13 ifb_n g4 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb4n14 ifb_n g4 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb4n15 ifb_n g4 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84

* ---- gate switches ----
* One set a bit, shared by both sides. The pass nfet carries no DC current, so its weak drive at
* ss_cold only slows the charging of the gate line. The pull-down has L=0.5 for low leakage.

* bit 0: pass, pull-down, inverter
xsw0 i_ref trim0 g0  vss sky130_fd_pr__nfet_01v8 w=1    l=0.15
xpd0 g0    tb0   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
xip0 tb0   trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xin0 tb0   trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* bit 1: pass, pull-down, inverter
xsw1 i_ref trim1 g1  vss sky130_fd_pr__nfet_01v8 w=1    l=0.15
xpd1 g1    tb1   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
xip1 tb1   trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xin1 tb1   trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* bit 2: pass, pull-down, inverter
xsw2 i_ref trim2 g2  vss sky130_fd_pr__nfet_01v8 w=1    l=0.15
xpd2 g2    tb2   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
xip2 tb2   trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xin2 tb2   trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* bit 3: pass, pull-down, inverter
xsw3 i_ref trim3 g3  vss sky130_fd_pr__nfet_01v8 w=1    l=0.15
xpd3 g3    tb3   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
xip3 tb3   trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xin3 tb3   trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* bit 4: pass, pull-down, inverter
xsw4 i_ref trim4 g4  vss sky130_fd_pr__nfet_01v8 w=1    l=0.15
xpd4 g4    tb4   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
xip4 tb4   trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xin4 tb4   trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends trim_dac
