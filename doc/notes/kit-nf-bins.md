# Finger splits in failing model bins

Several nf splits of the driver and gate devices fell in model bins that fail
BSIM4's parameter check (negative Delta, Vsat or Pclm), and mult= on a kit
device did not scale its current.

Fix: each switch device is one wide finger, w = units times the unit width.
