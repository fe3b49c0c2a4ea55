* ----------------------------------------------------------------------------------------------
* balun: lumped lattice balun model for the benches
* ----------------------------------------------------------------------------------------------
* Not part of the macro. Ideal parts stand for the board's balun, 100 ohm differential in and
* 50 ohm single-ended out.
.subckt balun in_p in_n out

* DC blocks, because the shunt L would short in_n's DC. 20 pF is 2.2 ohm at 3.65 GHz and moves
* the centre by under 1%, so L and C keep their ideal values.
cb_p in_p a_p 20p
cb_n in_n a_n 20p

* ---- lattice ----
* sqrt(L/C) = sqrt(100 x 50) = 70.7 ohm with a centre of 3.65 GHz gives L = 3.08 nH and
* C = 0.617 pF. The inductors have Q = 10 at 3.8 GHz (7.36 ohm in series). Insertion loss is
* 0.6 dB at 3.8 GHz and S11 is under -17 dB over 3.1 to 4.2 GHz.

* in_p arm, series L to out and shunt C
l_p a_p x_p 3.083n
r_p x_p out 7.36
c_p a_p 0   0.6167p

* in_n arm, series C to out and shunt L
c_n a_n out 0.6167p
l_n a_n x_n 3.083n
r_n x_n 0   7.36
.ends balun
