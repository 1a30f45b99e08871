.subckt strongarm inp inn clk outp outn vdda vss

* CLOCK INVERTER
xinvp clkb clk vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xinvn clkb clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* TAIL
xtail tail clkb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 as=0.6 ad=0.6 ps=5.2 pd=5.2

* INPUT PAIR
* PMOS LVT because the preamp output common mode is 0.35 V to 0.5 V. The lower input steers
* more current, so the pair is crossed: inp drives the side that raises outn.
xm1 x inp tail vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=8 as=2.4 ad=2.4 ps=20.8 pd=20.8
xm2 y inn tail vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=8 as=2.4 ad=2.4 ps=20.8 pd=20.8

* CROSS-COUPLED PAIRS
xm3 outn outp x vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm4 outp outn y vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm5 outn outp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm6 outp outn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* RESET
xr1 x clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58
xr2 y clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58
xr3 outn clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58
xr4 outp clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58

.ends strongarm
