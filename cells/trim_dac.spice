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
* monotonic by construction. Unit widths are 3% over their ratio to the reference to make up for
* their lower V_DS.
* Each group of units (I_0, and each bit) is one instance with m = mult = its unit count. m
* multiplies the unit; the kit's mult scales the mismatch draw by 1/sqrt(mult), which is the
* spread of that many independent units in parallel, so a group's current is drawn as the units'
* sum is. One instance a group instead of one a unit takes 116 devices out of every whole-circuit
* run.

* ---- side p ----

* I_0, 33 units of 30 uA (W=3.1, 1.5 reference units) on i_ref. With 27 the fast hot corner
* trimmed to code 31, the DAC's last; 33 puts every corner and the samples at tt inside codes 2
* to 29 (the hot corners' samples reach code 30)
xu0p   ifb_p i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78 mult=33 m=33
* bit 0 (trim0), 1 unit on g0. Bit units are 42 uA (W=4.13, 2 reference units)
xb0p   ifb_p g0 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
* bit 1 (trim1), 2 units on g1
xb1p   ifb_p g1 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84 mult=2 m=2
* bit 2 (trim2), 4 units on g2
xb2p   ifb_p g2 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84 mult=4 m=4
* bit 3 (trim3), 8 units on g3
xb3p   ifb_p g3 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84 mult=8 m=8
* bit 4 (trim4), 16 units on g4
xb4p   ifb_p g4 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84 mult=16 m=16

* ---- side n ----

* I_0, 33 units on i_ref
xu0n   ifb_n i_ref vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.9 as=0.9 pd=6.78 ps=6.78 mult=33 m=33
* bit 0 (trim0), 1 unit on g0
xb0n   ifb_n g0 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84
* bit 1 (trim1), 2 units on g1
xb1n   ifb_n g1 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84 mult=2 m=2
* bit 2 (trim2), 4 units on g2
xb2n   ifb_n g2 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84 mult=4 m=4
* bit 3 (trim3), 8 units on g3
xb3n   ifb_n g3 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84 mult=8 m=8
* bit 4 (trim4), 16 units on g4
xb4n   ifb_n g4 vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=0.5 ad=1.2 as=1.2 pd=8.84 ps=8.84 mult=16 m=16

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
