.subckt preamp inp inn outp outn pbias vdda vss

* TAIL
xtail tail pbias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=60 l=1 nf=30 as=9 ad=9 ps=78 pd=78   ; 15 bias units, 15 uA at tt

* INPUT PAIR
* W*L = 30 um2 for a 2.8 mV pair sigma. Wide and short to sit near weak inversion for gm/Id.
xm1 outn inp tail vdda sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=12 as=8.7 ad=8.7 ps=74.9 pd=74.9
xm2 outp inn tail vdda sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=12 as=8.7 ad=8.7 ps=74.9 pd=74.9

* LOADS
* About 65 kohm each for 7.5 uA a side. The output common mode sits near 0.5 V at tt,
* 0.35 V at ss_cold and 0.63 V at ff_hot, low enough for the PMOS latch pair at 1.62 V and
* -40 C. The gain is 5.8 at tt and 5.1 at ff_hot.
xr1 outn vss vss sky130_fd_pr__res_high_po w=0.5 l=96
xr2 outp vss vss sky130_fd_pr__res_high_po w=0.5 l=96

.ends preamp
