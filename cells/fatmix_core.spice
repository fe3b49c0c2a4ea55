* fatmix_core: the drawn unit of fatmix: gm stage, switching quad with its loads, and the
* output followers. Its schematic is this file with gm_stage.spice, quad.spice and
* follower.spice (the signoff configuration lists all four).
*
* Estimated wire loads (ESTIMATES, to be removed once the core is drawn and extracted):
* capacitors on the RF and LO nets, sized for about 100 um of metal 3/4 routing at
* 0.1 fF/um plus via stacks.
.subckt fatmix_core if_p if_n lo_p lo_n rf_p rf_n v_g1 v_b2 v_lo nb pb vdd vss
xgm if_p if_n s_p s_n v_g1 v_b2 nb pb vdd vss gm_stage
xquad s_p s_n lo_p lo_n op on v_lo vdd vss quad
xfol op on rf_p rf_n nb vdd vss follower
* ESTIMATE: wire load of the quad's sources (M1 drains to the switch pairs, about 40 um)
cw_sp s_p vss 5f
cw_sn s_n vss 5f
* ESTIMATE: wire load of the load nodes (switch drains, loads and follower gates, about 60 um)
cw_op op vss 8f
cw_on on vss 8f
* ESTIMATE: wire load of the outputs to their pins (about 150 um of wide metal)
cw_rfp rf_p vss 20f
cw_rfn rf_n vss 20f
* ESTIMATE: wire load of the LO inputs from their pins to the coupling caps (about 100 um)
cw_lop lo_p vss 10f
cw_lon lo_n vss 10f
.ends fatmix_core
