# StrongARM tail at minimum length

A pfet_01v8_lvt at 0.15 um length has no model in the kit ("could not find a
valid modelname").

Fix: the StrongARM tail is 0.35 um long.
