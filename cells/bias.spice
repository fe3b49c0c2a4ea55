* bias: constant-gm bias core with start-up, mirror references and replica bias voltages.
* I_ref = 20 uA at tt, 1.8 V, 27 C. gm of the core's unit nfet = k/R_B (K = 8 beta multiplier),
* so every nfet mirror of the macro holds gm x R (res_high_po) over process and temperature.
* I_ref probe: @m.xbias.xmr.msky130_fd_pr__nfet_01v8[id]
*   (the drain current of xmr; xbias is the bias instance's path in the bench, e.g.
*   @m.xfatmix.xbias.xmr.msky130_fd_pr__nfet_01v8[id] inside the top cell)
* Outputs:
*   nb    gate of diode nfets W=2 L=0.5 at I_ref each (xmr, xmr2): reference for the nfet sinks; MIM to vss
*   pb    gate of diode pfets W=4 L=0.5 at I_ref each (xm4a-b), source vdd: reference for the pfet bleed;
*         bypassed to vdd (DR-6), so a rail tone rides on the pfet gates together with their sources
*   i_dac pfet current source W=4 L=0.5 from vdd: I_ref into the trim DAC's diode
*   v_g1  replica of M1: tail level (I x res_high_po, ~0.25 V) + V_GS of nfet W=2 L=0.15 at 40 uA
*   v_b2  replica of M2: port level (~0.34 V, see below) + V_GS of nfet W=1 L=0.15 at 42 uA, body on source
*   v_lo  replica of a quad switch: s-node level (~0.45 V) + V_GS of nfet W=1 L=0.15 at 10.5 uA
*   v_g1, v_b2 and v_lo are referenced and decoupled to vss (DR-6); they drive gates only (no DC load).
* Levels: each replica level is a pfet-mirrored copy of I_ref through a res_high_po, so it moves as
* I_ref x R ~ 1/(mu R), the way the V_DS,sat of the macro's sinks moves.
* The port level under v_b2 is 0.34 V at tt, not 0.45 V: V_GS of M2's density in the models is
* 0.93 V at tt and 0.95 V at ss_hot, and v_b2 must stay at most vdd - 0.3 V at 1.62 V (the pfet feeding
* the replica, and the plan's headroom rule): 0.45 V would put v_b2 at 1.40 V at ss_hot.
* Start-up: xsu1 (weak pfet, gate at nb) pulls st up while the core is dead (nb = 0); xsu3 then pulls pb
* down, so xm3a-b drive nb up and the loop takes over. On a supply ramp st rises near vdd = 1.0 V and is
* let go near nb = 0.7 V (I_ref 2 to 4 uA); the core then follows the ramp at its live value. Once live,
* xsu2 holds st at ground and xsu1 sits at or below its threshold (|V_GS| = vdd - nb), so the start-up
* draws 0.06 nA (ss_cold) to 30 nA (ff_cold), at most 0.15% of I_ref. After a dip to 0.9 V the caps hold
* nb near 0.6 V and the core climbs back by itself in under 0.8 us (st kicks only at ff_cold).
* Sizes: W and L in um. Supply current about 192 uA at tt (core 80, i_dac 20, replicas 92.5).
.subckt bias vdd vss nb pb i_dac v_g1 v_b2 v_cas

* ---- constant-gm core ----
* Every core device is a unit of the macro (nfet W=2 L=0.5, pfet W=4 L=0.5, 20 uA each), drawn as a
* separate instance. Two units a side and K = 8 halve the core's mismatch against one unit and K = 4:
* sigma(I_ref) 5.7% against 12% in 30 tt_mm samples (the offset of the units over a small
* V_GS(1) - V_GS(8) = I R_B = 118 mV sets it). Core current 80 uA.
* xmr, xmr2: the reference diode, two units at 20 uA each (10 uA/um, V_GS 0.83 V at tt); nb is their gate
xmr nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr2 nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* xm2a-p: 16 units (K = 8) on R_B; gm(unit) = 2(1 - 1/sqrt(8))/(2 R_B) in strong inversion. Drains
* at pb: 0.57 V at tt, 0.34 V at ss_cold, which keeps them saturated (V_DS,sat near 0.1 V)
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
* xrb: R_B sets I_ref = 20.0 uA a unit at tt; w=2.85 keeps its mismatch and head share small
xrb ns vss vss sky130_fd_pr__res_high_po w=2.85 l=25.7
* xm3a-b, xm4a-b: pfet mirror, two units a side (|V_GS| 1.22 V at tt); pb is the gate of the diode xm4a-b
xm3a nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3b nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4a pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4b pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* decoupling (DR-6): nb to vss and pb to vdd, 30 x 30 um MIM each (1.8 pF, beside the macro's 300 sink
* and 60 bleed gates): the 50 MHz rail tone stays under 0.35% on I_ref and 0.45% on the pfet units.
* A larger pb bypass loses more charge when the supply dips (xm2a-p, reversed, hold pb at vss while
* vdd is down), so it recovers slower after a dip: 0.8 us at ss_cold with 30 x 30
xcnb nb vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcpb pb vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ---- start-up ----
* xsu1: pull-up of st, gated by nb: fully on (|V_GS| = vdd) while the core is dead, below threshold
* once nb is live; L=20 (the longest bin) keeps it weak: about 0.5 uA when on, 9 nA at tt and
* 30 nA at ff_cold once the core runs
xsu1 st nb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20
* xsu2: pull-down of st, a weak mirror of xmr (1/40 of a unit): lets st go only once nb passes about
* 0.7 V, and holds it at ground with 0.5 uA of drive against the nA of xsu1 once live
xsu2 st nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4
* xsu3: injector, pulls pb toward vss while st is high (10 to 100 uA for about 1 us). Not from pb to nb: that
* stacks the diodes xm4 and xmr across the supply (2.1 V at ss_cold) and holds the core near zero.
xsu3 pb st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5

* ---- outputs ----
* xmd: I_ref into the trim DAC's diode (i_dac near 0.83 V)
xmd i_dac pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* v_g1: two pfet units, 2.5% wider for their lower V_SD (0.7 V), give 40 uA into the M1 replica (M1's 20 uA/um)
xpg1a v_g1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=4.1 l=0.5 ad=1.19 as=1.19 pd=8.78 ps=8.78
xpg1b v_g1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=4.1 l=0.5 ad=1.19 as=1.19 pd=8.78 ps=8.78
* xrg1: replica of M1, W=2 L=0.15, body at vss
xrg1 v_g1 v_g1 tg1 vss sky130_fd_pr__nfet_01v8 w=2.3 l=0.15
* xrt1: replica tail node, 6.3 kOhm x 40 uA = 0.25 V at tt
xrt1 tg1 vss vss sky130_fd_pr__res_high_po w=1.41 l=26.0
xcg1 v_g1 vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* v_b2: pfet W=8.86 (two fingers of 4.43, 2.1 pfet units after its lower V_SD) gives 42 uA
xpb2 v_b2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=8.86 l=0.5 nf=2 ad=1.29 as=2.57 pd=9.44 ps=18.9
* xrb2: replica of M2, W=1 L=0.15 at 42 uA, body on its own source (deep n-well device in the product)
xrb2 v_b2 v_b2 tb2 tb2 sky130_fd_pr__nfet_01v8 w=4.2 l=0.5 ad=1.22 as=1.22 pd=9 ps=9
* xrt2: replica port node, 8.0 kOhm x 42 uA = 0.34 V at tt, 0.35 V at ss_hot (v_b2 <= 1.32 V there)
xrt2 tb2 vss vss sky130_fd_pr__res_high_po w=1.41 l=37.6
xcb2 v_b2 vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* v_lo: pfet W=1.99 (0.5 unit, widened for its V_SD) gives 10.5 uA into the switch replica
xplo v_cas pb vdd vdd sky130_fd_pr__pfet_01v8 w=4.1 l=0.5 ad=1.19 as=1.19 pd=8.78 ps=8.78
* xrlo: replica of a quad switch with the LO static, W=1 L=0.15, body at vss
xrlo v_cas v_cas tlo vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* xrt3: replica s-node, 43 kOhm x 10.5 uA = 0.45 V at tt (w=0.69 halves its length)
xrt3 tlo vss vss sky130_fd_pr__res_high_po w=0.69 l=52.3
xclo v_cas vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
.ends bias
