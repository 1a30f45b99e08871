# MSB plates below ground after samp falls

When samp falls, the floating network of top and the MSB plates moves down,
because it has little capacitance to ground, and it is still low when the
drivers take the plates half a cycle later. The adc bench reports the lowest
MSB plate voltage of either side inside a window from 2 ns before samp falls
until drv rises (plate_dip_v), the lowest top voltage in the same window
(top_dip_v), and the charge drawn through each 1 kohm input resistor from 5 ns
after samp falls until drv rises, summed over the eight conversions, worse side
(gate_charge_fc). The figures are from the schematic.

| corner | plate_dip_v | top_dip_v | gate_charge_fc |
|---|---|---|---|
| tt | -0.212 V | 0.214 V | 0.23 fC |
| ss_cold | -0.163 V | 0.257 V | 0.0007 fC |
| ff_hot | -0.243 V | 0.190 V | 3.3 fC |
| ff, 85 C, 1.62 V (ff_hot_lowv) | -0.170 V | 0.253 V | 0.58 fC |
| ss, 85 C, 1.62 V (ss_hot_lowv) | -0.156 V | 0.266 V | 0.18 fC |
| ss, -40 C, low R and C (ss_cold_lowrc) | -0.177 V | 0.247 V | 0.001 fC |

The worst dip comes with 0.045 V on the input and is the same on both sides.
The deeper plate minima over whole conversions (plate_min_v, -0.360 V at tt)
are not from samp falling but from the bit-8 trial, and are covered in
top-below-ground-on-trials.md.

At the dip the input NMOS sees up to 0.24 V from gate to plate, so it conducts
again in weak inversion. The charge it passes is largest at ff_hot, where it
also includes the ordinary off-state leakage of the LVT gates at 85 C.

The top charge is not moved by any of this. Top reaches only its reset and the
comparator gates. During the dip top stays at 0.19 V or more at every corner,
so the top reset has a negative gate-source voltage and a reverse-biased drain
junction. Charge taken by an input gate or a plate junction changes only the
plate's own charge, and once the drivers set the plates, top is fixed by its
own held charge. Every code of the adc run is the ideal one at every corner and
crossing.

On the drawn array (CI run of commit 0a77f84 and `make crossings` on commit
c03f5e0, extracted DAC) the dip is smaller, because the plates carry their
wiring to ground:

| corner | plate_dip_v | top_dip_v | gate_charge_fc |
|---|---|---|---|
| tt | -0.137 V | 0.283 V | 0.022 fC |
| ss_cold | -0.104 V | 0.313 V | 0.0009 fC |
| ff_hot | -0.166 V | 0.259 V | 0.65 fC |
| ff_hot_lowv | -0.112 V | 0.308 V | 0.15 fC |
| ss_hot_lowv | -0.101 V | 0.317 V | 0.039 fC |
| ss_cold_lowrc | -0.111 V | 0.309 V | 0.0009 fC |
| ff_hot_highrc | -0.159 V | 0.262 V | 0.57 fC |

