# Reset error read at the wrong instant

The reset bench first read top at the mid-crossing of rst, which included the
charge that rst itself injects as it falls (1.07 mV on top at ss_cold).

Fix: the bench reads top and mid where rst starts to fall, which is the
sampling instant the row states. To first order the injected charge is the same
on both sides, so it cancels in topp - topn. That was not simulated on its own.
