# Top line beside the bridge

The first place of the bridge was the column next to the MSB ring, so its left
mid line ran 7.2 um from the last top line of the MSB block, with the ring's
dummies between them. Magic couples two met4 edges up to 8 um apart whatever
lies below them, and this put 0.37 fF of line-to-line wiring into Cb (stock
extraction of a draft that was not committed).

Fix: a column of dummies lies between the MSB ring and the bridge, which keeps
the bridge's lines 14 um from any top line. Cb's parasitic is now 0.63 fF in the
stock extraction and 0.30 fF with the MIM planes between metal3 and metal4,
close to an MSB unit's own 0.60 fF and 0.26 fF.
