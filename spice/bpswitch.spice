* Bottom-plate switches of the capacitor array. Switch and driver widths scale
* with the group size, so every group settles with the time constant of one unit.
* Widths are single fingers because several nf splits of these sizes fall in
* model bins that fail the BSIM4 parameter check.

.subckt bpswitch vin plate d samp drv vref vdda vss units=1

* INPUT GATE
* LVT NMOS at 0.5 um length keeps its threshold below the 0.72 V of drive left
* at vin = 0.9 V and vdda = 1.62 V. The LVT PMOS sits in a well on vref, so it
* carries the top of the range with no body effect.
xtgn vin samp plate vss sky130_fd_pr__nfet_01v8_lvt w={units*0.42} l=0.5
+ ad={units*0.1218} as={units*0.1218} pd={units*0.84+0.58} ps={units*0.84+0.58}
xtgp vin sampb plate vref sky130_fd_pr__pfet_01v8_lvt w={units*0.42} l=0.35
+ ad={units*0.1218} as={units*0.1218} pd={units*0.84+0.58} ps={units*0.84+0.58}
xsin sampb samp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsip sampb samp vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* PLATE DRIVER
* Pull-up is LVT in a vref well: 0.5 um a unit gives about 88 uA for the 16-unit
* group at ss, -40 C, which slews its plate in about 5 ns.
xpu plate pg vref vref sky130_fd_pr__pfet_01v8_lvt w={units*0.5} l=0.35
+ ad={units*0.145} as={units*0.145} pd={units*1.0+0.58} ps={units*1.0+0.58}
xpd plate ng vss vss sky130_fd_pr__nfet_01v8 w={units*0.42} l=0.15
+ ad={units*0.1218} as={units*0.1218} pd={units*0.84+0.58} ps={units*0.84+0.58}

* DECODER
* Break-before-make by skew. Each driver is turned on through a series stack of
* 0.5 um devices and turned off through a single short one, so the device
* leaving always lets go before the other one conducts. drv low holds both off.
xdin drvb drv vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdip drvb drv vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* pg = nand(d, drv)
xan1 pg d a1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xan2 a1 drv vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xap1 pg d vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xap2 pg drv vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ng = nor(d, drvb)
xnn1 ng d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnn2 ng drvb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnp1 n1 d vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnp2 ng drvb n1 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends bpswitch

* The LSB groups have the driver alone. drv low holds the plate at vss, which is
* where the LSB sub-array waits while the input is sampled.
.subckt bpdriver plate d drv vref vdda vss units=1

* PLATE DRIVER
xpu plate pg vref vref sky130_fd_pr__pfet_01v8_lvt w={units*0.5} l=0.35
+ ad={units*0.145} as={units*0.145} pd={units*1.0+0.58} ps={units*1.0+0.58}
xpd plate ng vss vss sky130_fd_pr__nfet_01v8 w={units*0.42} l=0.15
+ ad={units*0.1218} as={units*0.1218} pd={units*0.84+0.58} ps={units*0.84+0.58}

* DECODER
* Both gates are nand(d, drv). The pull-up gate falls through a slow stack and
* rises through fast devices, the pull-down gate the other way round.
xan1 pg d a1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xan2 a1 drv vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xap1 pg d vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xap2 pg drv vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

xbn1 ng d b1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbn2 b1 drv vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbp1 ng d vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp2 ng drv vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends bpdriver
