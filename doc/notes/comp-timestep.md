# Comparator transient stopped at a clock edge

With a 20 ps step the comp bench stopped at the second clock edge with
"timestep too small".

Fix: a 50 ps step.
