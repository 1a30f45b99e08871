# Long bridge from the centring search

On the redrawn array the first centring on the shielded hrhc and lrlc figures
chose 5.675 um x 4.595 um, and the second 5.790 um x 4.505 um. The search
allowed widths up to 15 % past the square side and took the shape with the
smallest worst step, so it balanced ss_cold against ff_hot on the MIM model's
edge term. The mid lines beside the bridge follow its short edges, so the
bridge then carried less of the met4 fringe than a unit does, and the stock
and shielded predicted steps drew apart to 0.022 LSB at ff_hot against the
0.02 LSB of shielded_agreement (shielded bench on that layout, extracted).

Fix: centred_bridge in embis/bridge.py searches within 3 % of the square side,
so the bridge stays as square as a unit. Two more passes gave 5.155 um x
5.060 um, with the two extractions 0.008 LSB apart at worst and shielded steps
of 0.005 LSB to 0.008 LSB (CI run on 458a9d9, doc/bridge.md).
