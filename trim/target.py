# ----------------------------------------------------------------------------------------------
# target.py: trim target centred on a whole zin run
# ----------------------------------------------------------------------------------------------
# Written by make trim-target (python -m trim.derive); do not edit by hand.
# LO-static AC value of differential Re(Zin) at 100 MHz that the trim aims at, scaled so that
# the trimmed LO-running values of the corners and samples centre on 100 ohm, and held
# where that would put it under a corner's code-31 value.
# From build/signoff/fatmix.sim.zin/spec/values.csv: 15 values, 93.86 to 106.59 ohm, trimmed to 100.6719 ohm;
# centred 100.4475 ohm, centred.
TARGET_AC_OHM = 100.4475
