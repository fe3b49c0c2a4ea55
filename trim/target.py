# ----------------------------------------------------------------------------------------------
# target.py: trim target centred on a whole zin run
# ----------------------------------------------------------------------------------------------
# Written by make trim-target (python -m trim.derive); do not edit by hand.
# LO-static AC value of differential Re(Zin) at 100 MHz that the trim aims at, scaled so that
# the trimmed LO-running values of the corners and samples centre on 100 ohm, and held
# where that would put it under a corner's code-31 value.
# From build/signoff/fatmix.sim.zin/spec/values.csv: 15 values, 93.54 to 107.11 ohm, trimmed to 99.7251 ohm;
# centred 99.4026 ohm, held at 99.4251 + 0.3 ohm, the reach of 15 sweeps.
TARGET_AC_OHM = 99.7251
