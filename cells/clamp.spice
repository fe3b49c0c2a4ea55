* ----------------------------------------------------------------------------------------------
* clamp: port levels of fatmix while off or waking
* ----------------------------------------------------------------------------------------------
* Sizes at tt, 1.8 V, 27 C. W and L in um.
.subckt clamp on if_p if_n rf_p rf_n vdd vss

* ---- release ----
* on comes from the bias block: high once en is high and the wake pulse is over.
xinp off on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xinn off on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* ---- IF port to vss ----
* Off, the port would otherwise sit between M2 and the DAC sinks, both off, at a level that
* leakage alone sets. During the wake pulse it holds the port down while M1's gates charge
* through C1, which would otherwise lift it over vdd. 2 kohm at ss_cold; 0.3 fF on the port
xcip if_p off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcin if_n off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- outputs to vdd ----
* The followers' gates sit at vdd through the loads, so the outputs are taken up to vdd, where
* neither follower nor sink conducts. 1 fF on each output
xcrp rf_p on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcrn rf_n on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends clamp
