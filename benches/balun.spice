* balun: bench model of the output balun, 100 ohm differential (rf_p/rf_n) to 50 ohm single-ended.
* Not part of the macro: ideal L, C and R stand for the board's lumped balun.
* Lattice (LC bridge) balun: in_p -> L -> out and in_p -> C -> gnd; in_n -> C -> out and in_n -> L -> gnd.
* Equations: sqrt(L/C) = sqrt(Rdiff * Rse) = sqrt(100 * 50) = 70.7 ohm, 1/sqrt(LC) = 2 pi f0, f0 = 3.65 GHz
* (the centre of 3.1 to 4.2 GHz): L = 3.08 nH, C = 0.617 pF. The DC blocks (20 pF, 2.2 ohm at 3.65 GHz)
* shift the centre by under 1%; L and C are left at the equations' values.
* Inductor loss: Q = 10 at 3.8 GHz, as a series R = 2 pi 3.8e9 L / 10 = 7.36 ohm (Q rises with f).
* AC check (100 ohm differential source, 50 ohm load): insertion loss -0.61 dB at 3.8 GHz, -0.63 dB at
* 3.65 GHz, -0.82 dB at 3.1 GHz, -0.62 dB at 4.2 GHz; S11 under -17 dB over 3.1 to 4.2 GHz.
.subckt balun in_p in_n out
* DC blocks: the followers rest at 0.33 to 0.89 V over the corners; the lattice's inductor to ground
* would short in_n's DC.
cb_p in_p a_p 20p
cb_n in_n a_n 20p
* arm from a_p: series L (with its loss) to out, shunt C to ground
l_p a_p x_p 3.083n
r_p x_p out 7.36
c_p a_p 0 0.6167p
* arm from a_n: series C to out, shunt L (with its loss) to ground
c_n a_n out 0.6167p
l_n a_n x_n 3.083n
r_n x_n 0 7.36
.ends balun
