* ----------------------------------------------------------------------------------------------
* lo_dac: signed 5-bit steering DAC for the LO-leakage trim
* ----------------------------------------------------------------------------------------------
* Offset binary, 16 = no offset. About 104 uA is steered in all, 20 uA drawn from vdd.
* Sizes at tt, 1.8 V, 27 C. W and L in um.
.subckt lo_dac lt4 lt3 lt2 lt1 lt0 out_p out_n pb vdd vss

* ---- reference ----
* Own pfet unit on pb, so that no other DAC shares this reference. pb at vdd turns it and
* every sink off (under 0.1 nA in all at tt).
xmp  ng pb vdd vdd sky130_fd_pr__pfet_01v8 w=4    l=0.5 ad=1.16 as=1.16 pd=8.58  ps=8.58
* The diode is n units in parallel (m = mult = n), so I_unit = 20 uA / n and I_lsb = 2 I_unit =
* 40 uA / n: n alone sets I_lsb. With n = 6 the cosim bench reads 6.5 uA at tt, and 4.3 and
* 5.8 uA at ss_cold and ff_hot, where the bias core's current falls.
* Range: 40 uA of differential current at M1's drains moves the output at f_LO to -36.5 dBm at
* tt (characterisation note, section 13), so the worst of the ten samples before this DAC
* (-35.9 dBm) is an offset of about 43 uA and the worst of 30 further samples (-32.4 dBm) about
* 64 uA. Codes 0 to 31 reach -104 to +97 uA at tt, 2.3 times the first and 1.5 times the
* second, and half an LSB leaves about -58 dBm.
* A single diode of nf=6 falls in another model bin (selected by total width), whose fit at
* L = 2 fails BSIM's parameter check; a 6.15 um one gave units 23% low.
xmref   ng ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=6 m=6

* ---- unit sinks ----
* Bit k steers 2^k units on node xk to out_p when set and to out_n when clear, and one more unit
* (x5) always goes to out_n, so I(out_p) - I(out_n) = 2 (code - 16) units and the sum is 32 units
* at every code. Each bit's units are one instance with m = mult = their count: m multiplies
* the unit and the kit's mult scales its mismatch draw by 1/sqrt(mult), the spread of that many
* units in parallel. At W/L = 1/2 the units' V_DS,sat is about 0.2 V.
* bit 0 (lt0), 1 unit
xu0     x0 ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 1 (lt1), 2 units
xu1     x1 ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2
* bit 2 (lt2), 4 units
xu2     x2 ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4
* bit 3 (lt3), 8 units
xu3     x3 ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8
* bit 4 (lt4), 16 units
xu4     x4 ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=16 m=16
* fixed unit
xu5     x5 ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- steering switches ----
* Bit 4's switches carry 52 uA and drop 43 mV at ss_cold with the outputs at 0.4 V, leaving the
* sinks 0.36 V against a V_DS,sat of 0.18 V. Each output sees 3.3 fF of switch drains plus about
* 1.5 fF for every unit steered to it: 24 fF at code 16 and 49 fF at the far end code.
xsp0 out_p lt0  x0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsn0 out_n ltb0 x0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsp1 out_p lt1  x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsn1 out_n ltb1 x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsp2 out_p lt2  x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsn2 out_n ltb2 x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsp3 out_p lt3  x3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsn3 out_n ltb3 x3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsp4 out_p lt4  x4 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xsn4 out_n ltb4 x4 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
* fixed unit, with an open twin on out_p so that both outputs see the same drains
xsp5 out_p vss  x5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsn5 out_n vdd  x5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- inverters ----
xip0 ltb0 lt0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xin0 ltb0 lt0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xip1 ltb1 lt1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xin1 ltb1 lt1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xip2 ltb2 lt2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xin2 ltb2 lt2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xip3 ltb3 lt3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xin3 ltb3 lt3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xip4 ltb4 lt4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xin4 ltb4 lt4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends lo_dac
