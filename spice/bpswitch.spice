* Bottom-plate switches of the capacitor array. Switch and driver widths scale
* with the group size, so every group settles with the time constant of one unit.
* Widths are single fingers because several nf splits of these sizes fall in
* model bins that fail the BSIM4 parameter check. The gate decoders are in
* bpdecode.spice, outside the drawn array.

.subckt bpswitch vin plate samp sampb pg ng vref vss units=1

* INPUT GATE
* LVT NMOS at 0.5 um length keeps its threshold below the 0.72 V of drive left
* at vin = 0.9 V and vdda = 1.62 V. The LVT PMOS sits in a well on vref, so it
* carries the top of the range with no body effect.
xtgn vin samp plate vss sky130_fd_pr__nfet_01v8_lvt w={units*0.42} l=0.5
+ ad={units*0.1218} as={units*0.1218} pd={units*0.84+0.58} ps={units*0.84+0.58}
xtgp vin sampb plate vref sky130_fd_pr__pfet_01v8_lvt w={units*0.42} l=0.35
+ ad={units*0.1218} as={units*0.1218} pd={units*0.84+0.58} ps={units*0.84+0.58}

* PLATE DRIVER
* Pull-up is LVT in a vref well: 0.5 um a unit gives about 88 uA for the 16-unit
* group at ss, -40 C, which slews its plate in about 5 ns.
xpu plate pg vref vref sky130_fd_pr__pfet_01v8_lvt w={units*0.5} l=0.35
+ ad={units*0.145} as={units*0.145} pd={units*1.0+0.58} ps={units*1.0+0.58}
xpd plate ng vss vss sky130_fd_pr__nfet_01v8 w={units*0.42} l=0.15
+ ad={units*0.1218} as={units*0.1218} pd={units*0.84+0.58} ps={units*0.84+0.58}
.ends bpswitch

* The LSB groups have the driver alone.
.subckt bpdriver plate pg ng vref vss units=1
xpu plate pg vref vref sky130_fd_pr__pfet_01v8_lvt w={units*0.5} l=0.35
+ ad={units*0.145} as={units*0.145} pd={units*1.0+0.58} ps={units*1.0+0.58}
xpd plate ng vss vss sky130_fd_pr__nfet_01v8 w={units*0.42} l=0.15
+ ad={units*0.1218} as={units*0.1218} pd={units*0.84+0.58} ps={units*0.84+0.58}
.ends bpdriver
