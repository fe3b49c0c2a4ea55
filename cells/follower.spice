* ----------------------------------------------------------------------------------------------
* follower: output source followers into the balun
* ----------------------------------------------------------------------------------------------
* Sizes at tt, 1.8 V, 27 C. W and L in um.
.subckt follower op on rf_p rf_n nb vdd vss

* ---- followers ----
* Deep n-well with the body on the source, so there is no body effect. The model has no deep
* n-well, so its junctions are placed in cells/fatmix.spice.
* 76 um keeps the sink over 0.2 V in the trough of a -15 dBm IF at ss_cold and adds 56 fF to
* op/on. Gain 0.51 (-5.8 dB) into 50 ohm at 3.8 GHz.
* Both sidebands swing the follower current, so at a -15 dBm IF its class-A limit, not the sink,
* compresses the output.
xmf_p vdd op rf_p rf_p sky130_fd_pr__nfet_01v8 w=76 l=0.15 nf=12 ad=11.02 as=12.86 pd=79.48 ps=92.72
xmf_n vdd on rf_n rf_n sky130_fd_pr__nfet_01v8 w=76 l=0.15 nf=12 ad=11.02 as=12.86 pd=79.48 ps=92.72

* ---- sinks ----
* 150 mirror units from nb, 3.0 mA a side. 2 um fingers copy the unit's narrow-width threshold
* (10 um fingers drew 18% more). V_DS at rest 0.66 V, 0.44 V at ss_hot.
xms_p rf_p nb vss vss sky130_fd_pr__nfet_01v8 w=300 l=0.5 nf=150 ad=43.5 as=44.08 pd=343.5 ps=348.08
xms_n rf_n nb vss vss sky130_fd_pr__nfet_01v8 w=300 l=0.5 nf=150 ad=43.5 as=44.08 pd=343.5 ps=348.08
.ends follower
