* ----------------------------------------------------------------------------------------------
* fatmix_core: the drawn mixer core of fatmix
* ----------------------------------------------------------------------------------------------
* The quad's gate-bias resistors go to vdd: above the cascode the switches need their gates near
* the rail, which no pfet-fed replica reaches at 1.62 V.
.subckt fatmix_core if_p if_n lo_p lo_n rf_p rf_n d1p d1n v_g1 v_b2 v_cas nb pb wkb vdd vss
xgm   if_p if_n s_p s_n d1p d1n v_g1 v_b2 v_cas nb pb wkb vdd vss gm_stage
xquad s_p s_n lo_p lo_n op on vdd vdd vss quad
xfol  op on rf_p rf_n nb vdd vss follower
.ends fatmix_core
