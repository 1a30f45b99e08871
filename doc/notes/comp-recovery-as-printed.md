# Recovery row read as not measured at two crossings

The comp bench prints recovery_residual_mv, the input-referred error that a
full-scale decision of the other sign leaves on the preamplifier output at the
next latch edge, in mV. With the 15 uA tail the preamplifier settles so fully
in the half cycle that the figure is 0.14 uV to 8 uV. In the crossings run on
commit 6e00eb1, signoff judged the figure at ff_hot_lowv (2.3 uV) and
ss_hot_lowv (0.14 uV) as seeming to lack its unit's prefix against the
0.09 mV limit, and called comp_recovery not measured there.

Cause: the figure is right in its unit, but it lies far enough below the
limit that signoff's check for a missing prefix takes it for a slip, and the
comp bench did not say that the figure is printed as it is.

Fix: the comp bench of signoff/embis.toml lists recovery_residual_mv in
as_printed (commit 601db1d), as the reset bench does for its errors of a
few nV or less. The row, its limit and the deck are unchanged. The CI run on 601db1d read
0.0002 mV at tt, 0.0055 mV at ss_cold and 0.0054 mV at ff_hot.
