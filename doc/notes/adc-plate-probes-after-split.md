# Plate probes lost with the split of cdac

Once the decoders left cdac for bpdecode, each DAC side became dac_side with
the array as its instance xarray. The adc bench still probed the plates as
xadc.xdacp.plate9, a net that no longer existed, so ngspice made a new floating
node for each probe and every corner stopped at the operating point with a
singular matrix on xadc.xdacp.plate6.

Fix: the probes name xadc.xdacp.xarray.plate9 and the like. The plate nets keep
their schematic names in the extraction, so the same probes serve both.
