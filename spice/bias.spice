.subckt bias pbias vdda vss

* CORE
* Constant-gm loop with the degenerated pair on the PMOS side, so pbias is the gate of a
* diode-connected unit that the preamp tail copies. LVT PMOS because a standard one needs
* about 1.3 V of gate drive at ss and -40 C. K counts fingers, and ngspice scales nf exactly
* only in the hsa compatibility mode that the sign-off runs use.
xmp1 pbias pbias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2 as=0.6 ad=0.6 ps=5.2 pd=5.2   ; unit, 1 uA at tt
xmp2 nbias pbias src vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=8 as=2.4 ad=2.4 ps=20.8 pd=20.8 ; K = 4
xrs src vdda vss sky130_fd_pr__res_high_po w=0.35 l=92   ; about 90 kohm, the pair near weak inversion at 1 uA
xmn2 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmn1 pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* START-UP
* Inverter on nbias: while the loop is off, sense is high and pulls pbias down. The pull-up
* is a stack of two long devices because it conducts for good once the loop is on (0.3 uA
* at ff_hot), and a single pfet_01v8 longer than about 8 um has no valid bin at ss.
xms1 sense nbias stack vdda sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xms4 stack nbias vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xms2 sense nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xms3 pbias sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42

.ends bias
