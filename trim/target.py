# ----------------------------------------------------------------------------------------------
# target.py: trim target from the typical zin run
# ----------------------------------------------------------------------------------------------
# Written by make trim-target (python -m trim.derive); do not edit by hand.
# LO-static AC value of differential Re(Zin) at 100 MHz that reads 100 ohm with the LO running.
# From build/signoff/fatmix.sim.zin/spec/zin/tt/command.log: code 13, AC 138.9 ohm, LO running 99.91 ohm.
TARGET_AC_OHM = 100.0
