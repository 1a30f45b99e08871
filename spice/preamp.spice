.subckt preamp inp inn outp outn pbias vdda vss

* TAIL
xtail tail pbias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=48 l=1 nf=24 as=7.2 ad=7.2 ps=62.4 pd=62.4   ; 12 bias units, 60 uA at tt

* INPUT PAIR
* W*L = 30 um2 for a 2.8 mV pair sigma. Wide and short to sit near weak inversion for gm/Id.
xm1 outn inp tail vdda sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=12 as=8.7 ad=8.7 ps=74.9 pd=74.9
xm2 outp inn tail vdda sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=12 as=8.7 ad=8.7 ps=74.9 pd=74.9

* LOADS
* About 16 kohm each. The output common mode sits near 0.5 V at tt and 0.35 V at ss, low
* enough for the PMOS latch pair at 1.62 V and -40 C.
xr1 outn vss vss sky130_fd_pr__res_high_po w=0.5 l=24
xr2 outp vss vss sky130_fd_pr__res_high_po w=0.5 l=24

.ends preamp
