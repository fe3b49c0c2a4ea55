* trim_dac: 5-bit binary current DAC, two equal sinks I_fb = I_0 + code x I_lsb (one a side).
* It sets the current of the feedback followers M2, so gm02 and the input match (DR-4).
* I_0 = 33 I_ref (0.66 mA) and I_lsb = 2 I_ref (40 uA) at tt; code = trim4..trim0, trim4 the MSB.
* (First cut had I_0 0.78 mA and I_lsb 30 uA: the codes that the trim picked over the corners ran from
* 1 to 26, too near both ends; the span is now 0.66 to 1.90 mA, code 16 at 1.30 mA.)
* i_ref takes I_ref (20 uA) from the bias block into a diode nfet W=2 L=0.5 (the macro's reference
* density); every I_0 sink is a unit nfet W=3.1 L=0.5 (30 uA) gated from that diode: 22 units make I_0;
* the bits are 1, 2, 4, 8, 16 bit units of W=4.13 L=0.5 (40 uA) a side, all separate instances so
* that mismatch is drawn per unit.
* Switching is at the gates: a bit's units share a gate line g<k>, tied to i_ref by an nfet pass
* switch when the bit is 1 and to vss by a pull-down when it is 0. No switch carries the sink
* current, so the sinks keep the whole V_DS under the port (0.34 V at tt) and the binary ratios.
* Monotonic by construction: each code step adds whole units (the 15 -> 16 step is 16 units
* against 15; with A_VT mismatch the step's sigma is about 0.3 unit against 1 unit; in 10 tt_mm
* samples the smallest step was 23 uA against 30 uA).
* trim bits: 1.8 V CMOS levels, static during a run. Sizes in um.
.subckt trim_dac trim4 trim3 trim2 trim1 trim0 i_ref ifb_p ifb_n vdd vss
* xmref: the DAC's reference diode, W=2 L=0.5 at 20 uA (V_GS 0.83 V at tt)
xmref i_ref i_ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* units: W=3.1 L=0.5, 1.55 reference units at 10 uA/um; the extra 3% over 1.5 makes up for their lower
* V_DS (0.34 V against the diode's 0.83 V), so each unit carries 30 uA = 1.5 I_ref at tt
* ---- side p: I_0 = 22 units on i_ref directly ----
xu0p0 ifb_p i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
xu0p1 ifb_p i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
xu0p2 ifb_p i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
xu0p3 ifb_p i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
xu0p4 ifb_p i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
xu0p5 ifb_p i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
xu0p6 ifb_p i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
xu0p7 ifb_p i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
xu0p8 ifb_p i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
xu0p9 ifb_p i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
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
* bit 0 (trim0): 1 unit on g0
xb0p0 ifb_p g0 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
* bit 1 (trim1): 2 units on g1
xb1p0 ifb_p g1 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb1p1 ifb_p g1 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
* bit 2 (trim2): 4 units on g2
xb2p0 ifb_p g2 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb2p1 ifb_p g2 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb2p2 ifb_p g2 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb2p3 ifb_p g2 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
* bit 3 (trim3): 8 units on g3
xb3p0 ifb_p g3 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb3p1 ifb_p g3 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb3p2 ifb_p g3 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb3p3 ifb_p g3 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb3p4 ifb_p g3 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb3p5 ifb_p g3 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb3p6 ifb_p g3 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb3p7 ifb_p g3 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
* bit 4 (trim4): 16 units on g4
xb4p0 ifb_p g4 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb4p1 ifb_p g4 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb4p2 ifb_p g4 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb4p3 ifb_p g4 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb4p4 ifb_p g4 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb4p5 ifb_p g4 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb4p6 ifb_p g4 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb4p7 ifb_p g4 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb4p8 ifb_p g4 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb4p9 ifb_p g4 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb4p10 ifb_p g4 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb4p11 ifb_p g4 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb4p12 ifb_p g4 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb4p13 ifb_p g4 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb4p14 ifb_p g4 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb4p15 ifb_p g4 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
* ---- side n: I_0 = 22 units on i_ref directly ----
xu0n0 ifb_n i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
xu0n1 ifb_n i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
xu0n2 ifb_n i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
xu0n3 ifb_n i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
xu0n4 ifb_n i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
xu0n5 ifb_n i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
xu0n6 ifb_n i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
xu0n7 ifb_n i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
xu0n8 ifb_n i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
xu0n9 ifb_n i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78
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
* bit 0 (trim0): 1 unit on g0
xb0n0 ifb_n g0 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
* bit 1 (trim1): 2 units on g1
xb1n0 ifb_n g1 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb1n1 ifb_n g1 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
* bit 2 (trim2): 4 units on g2
xb2n0 ifb_n g2 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb2n1 ifb_n g2 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb2n2 ifb_n g2 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb2n3 ifb_n g2 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
* bit 3 (trim3): 8 units on g3
xb3n0 ifb_n g3 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb3n1 ifb_n g3 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb3n2 ifb_n g3 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb3n3 ifb_n g3 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb3n4 ifb_n g3 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb3n5 ifb_n g3 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb3n6 ifb_n g3 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb3n7 ifb_n g3 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
* bit 4 (trim4): 16 units on g4
xb4n0 ifb_n g4 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb4n1 ifb_n g4 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb4n2 ifb_n g4 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb4n3 ifb_n g4 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb4n4 ifb_n g4 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb4n5 ifb_n g4 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb4n6 ifb_n g4 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb4n7 ifb_n g4 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb4n8 ifb_n g4 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb4n9 ifb_n g4 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb4n10 ifb_n g4 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb4n11 ifb_n g4 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb4n12 ifb_n g4 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb4n13 ifb_n g4 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb4n14 ifb_n g4 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
xb4n15 ifb_n g4 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
* ---- gate switches, one set a bit, shared by both sides ----
* xsw<k>: pass nfet i_ref -> g<k>, gated by the bit; it carries no DC current, so its small drive at
*   ss_cold (V_GS 0.75 V from a 0.87 V source) only slows the charging of the gate line
* xpd<k>: pull-down of g<k> when the bit is 0, gated by the inverted bit; L=0.5 for low leakage
* xip<k>, xin<k>: minimum inverter making the inverted bit tb<k>
xsw0 i_ref trim0 g0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xpd0 g0 tb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
xip0 tb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xin0 tb0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xsw1 i_ref trim1 g1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xpd1 g1 tb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
xip1 tb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xin1 tb1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xsw2 i_ref trim2 g2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xpd2 g2 tb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
xip2 tb2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xin2 tb2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xsw3 i_ref trim3 g3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xpd3 g3 tb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
xip3 tb3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xin3 tb3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xsw4 i_ref trim4 g4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xpd4 g4 tb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
xip4 tb4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xin4 tb4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends trim_dac
