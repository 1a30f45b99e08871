# Bridge reader refused the dummy ring

The bridge bench failed on the first extraction with "the MIM is shorted",
because the dummy units of the ring have both plates on vss and the reader
took every shorted MIM for a netlist fault.

Fix: a MIM with both plates on vss is skipped, since it holds no charge. A
shorted MIM on any other net still fails the bench (tests/test_bridge.py).
