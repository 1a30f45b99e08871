# Bias start-up pull-up

A 0.42 um x 20 um pfet as the start-up pull-up had no valid model bin at ss
("Pclm is not positive"), and an always-on weak pull-up cost about 2 uA.

Fix: the start-up branch is an inverter on nbias that pulls pbias down only
while the loop is off. With the branch removed the bias stays off at ss_cold,
so the branch is needed there.
