# Held top voltage drifting through long steps

Long solver steps through the reset let the value held on top wander by tens
of uV.

Fix: a source wired to a resistor alone (vmark) puts breakpoints just before
rst falls, so the solver takes short steps there. Against a reltol 1e-5 run
the error fell to 2 uV, for 3 % more iterations. reltol 1e-4 would have cost
2.4 times the CPU.
