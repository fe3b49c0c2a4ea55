* follower: nfet source-follower pair of fatmix, from the quad's loads (op/on) into the balun's
* 100 ohm differential input (rf_p/rf_n, DC-blocked in the balun model), with nfet mirror sinks.
* Figures below are from the designer's runs (see the quad's header for the conditions).
* - followers: deep n-well nfet_01v8 with the p-well (body) tied to its source, so there is no body
*   effect and A_sf = gm R/(1 + gm R), R = 50 ohm a side. In SPICE the body terminal is written as
*   the source (the deep n-well and its junctions are not in the model).
*   W = 76 um in 12 fingers, L = 0.15: A_sf = 0.51 (-5.8 dB) at 3.8 GHz, tt; it adds 56 fF to op/on.
*   W is the least that keeps the sink's 0.2 V at ss 1.62 V -40 C with a -15 dBm IF (V_GS 0.91 V
*   there); 60 um fails it (0.18 V), 100 um loads op/on with 84 fF.
* - sinks: 150 units of the bias block's mirror unit (W = 2, L = 0.5 at 20 uA from nb), drawn as
*   2 um fingers so that they copy the unit's narrow-width threshold (10 um fingers gave +18%):
*   2.9 to 3.0 mA a side. Vdsat about 0.18 V; V_DS 0.61 V at rest at tt, 0.33 V at ss -40 C.
*   Drains shared between fingers (nf even): ad = 75 x 2 um x 0.29 um.
* - limit: the output carries both sidebands, so at a -15 dBm IF the follower current swings
*   between 0.33 and 6.6 mA (tt): this class-A limit, not the sink, compresses the chain.
.subckt follower op on rf_p rf_n nb vdd vss
* followers (deep n-well, body = source)
xmf_p vdd op rf_p rf_p sky130_fd_pr__nfet_01v8 w=76 l=0.15 nf=12 ad=11.02 as=12.86 pd=79.48 ps=92.72
xmf_n vdd on rf_n rf_n sky130_fd_pr__nfet_01v8 w=76 l=0.15 nf=12 ad=11.02 as=12.86 pd=79.48 ps=92.72
* sinks: 150 mirror units each
xms_p rf_p nb vss vss sky130_fd_pr__nfet_01v8 w=300 l=0.5 nf=150 ad=43.5 as=44.08 pd=343.5 ps=348.08
xms_n rf_n nb vss vss sky130_fd_pr__nfet_01v8 w=300 l=0.5 nf=150 ad=43.5 as=44.08 pd=343.5 ps=348.08
.ends follower
