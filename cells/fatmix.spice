* ----------------------------------------------------------------------------------------------
* fatmix: the whole macro, top level
* ----------------------------------------------------------------------------------------------
* Benches include this file; the sign-off tool supplies the listed cells (fatmix_core, bias,
* trim_dac, lo_dac, clamp) from their own files.
.subckt fatmix vdd vss if_p if_n lo_p lo_n rf_p rf_n trim4 trim3 trim2 trim1 trim0 lotrim4 lotrim3 lotrim2 lotrim1 lotrim0 en
xcore if_p if_n lo_p lo_n rf_p rf_n lod_p lod_n v_g1 v_b2 v_cas nbo pbl wkb vdd vss fatmix_core
xbias vdd vss en nb nbo pb pbl i_dac v_g1 v_b2 v_cas wkb on bias
xdac  trim4 trim3 trim2 trim1 trim0 i_dac if_p if_n vdd vss trim_dac
* The LO-leakage DAC sinks from M1's drains, which the cascodes hold still at 2 f_LO, and takes
* the core's mirror line pbl, so that it comes on with the core's own biases on a wake.
xlodac lotrim4 lotrim3 lotrim2 lotrim1 lotrim0 lod_p lod_n pbl vdd vss lo_dac
xclmp on if_p if_n rf_p rf_n vdd vss clamp

* ---- deep n-well junctions of the drawn core ----
* Magic's extraction gives neither junction and a diode in a listed cell fails LVS, so they sit
* here with the drawn areas (um2) and perimeters (um). M2's p-well sits on its own source, 10 ohm
* from the port, and is placed on the port.
xdjfp rf_p vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=68.64  perim=33.2
xdjfn rf_n vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=68.64  perim=33.2
xdj2p if_p vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=176.32 perim=61.6
xdj2n if_n vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=176.32 perim=61.6
xdjsub vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=706.64 perim=223.2

* ---- supply decoupling ----
* 8 x 2.2 pF MIM (about 18 pF) across the rail beside the core
xcd1 vdd vss sky130_fd_pr__cap_mim_m3_1 w=33 l=33
xcd2 vdd vss sky130_fd_pr__cap_mim_m3_1 w=33 l=33
xcd3 vdd vss sky130_fd_pr__cap_mim_m3_1 w=33 l=33
xcd4 vdd vss sky130_fd_pr__cap_mim_m3_1 w=33 l=33
xcd5 vdd vss sky130_fd_pr__cap_mim_m3_1 w=33 l=33
xcd6 vdd vss sky130_fd_pr__cap_mim_m3_1 w=33 l=33
xcd7 vdd vss sky130_fd_pr__cap_mim_m3_1 w=33 l=33
xcd8 vdd vss sky130_fd_pr__cap_mim_m3_1 w=33 l=33
.ends fatmix
