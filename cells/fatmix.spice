* fatmix: the whole macro (top level): the mixer core, the constant-gm bias with its
* start-up, the 5-bit trim DAC and on-chip supply decoupling.
* This file holds the top level only: benches .include it, and the sign-off tool supplies
* the listed cells (fatmix_core, bias, trim_dac) from their own files.
*
* Ports: vdd, vss (the one substrate ground); if_p, if_n (100 ohm differential IF input,
* DC-coupled, common mode held near 0.45 V by the macro); lo_p, lo_n (MIM-coupled LO gates);
* rf_p, rf_n (follower outputs into a 100 ohm differential balun); trim4..trim0 (1.8 V CMOS
* trim code, trim4 the MSB, static during a run).
.subckt fatmix vdd vss if_p if_n lo_p lo_n rf_p rf_n trim4 trim3 trim2 trim1 trim0
xcore if_p if_n lo_p lo_n rf_p rf_n v_g1 v_b2 v_lo nb pb vdd vss fatmix_core
xbias vdd vss nb pb i_dac v_g1 v_b2 v_lo bias
* The DAC's two sinks are the feedback followers' current at the port (I_fb sets gm02).
xdac trim4 trim3 trim2 trim1 trim0 i_dac if_p if_n vdd vss trim_dac
* Supply decoupling: 8 x 2.2 pF MIM (about 18 pF) across the rail at the macro, so the
* followers' and switches' RF current returns locally; sized to sit beside the core.
xcd1 vdd vss sky130_fd_pr__cap_mim_m3_1 w=33 l=33
xcd2 vdd vss sky130_fd_pr__cap_mim_m3_1 w=33 l=33
xcd3 vdd vss sky130_fd_pr__cap_mim_m3_1 w=33 l=33
xcd4 vdd vss sky130_fd_pr__cap_mim_m3_1 w=33 l=33
xcd5 vdd vss sky130_fd_pr__cap_mim_m3_1 w=33 l=33
xcd6 vdd vss sky130_fd_pr__cap_mim_m3_1 w=33 l=33
xcd7 vdd vss sky130_fd_pr__cap_mim_m3_1 w=33 l=33
xcd8 vdd vss sky130_fd_pr__cap_mim_m3_1 w=33 l=33
.ends fatmix
