* bias
.subckt bias pbias vdda vss
xmp1 pbias pbias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2 as=0.6 ad=0.6 ps=5.2 pd=5.2
xmp2 nbias pbias src vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=8 as=2.4 ad=2.4 ps=20.8 pd=20.8
xrs src vdda vss sky130_fd_pr__res_high_po w=0.35 l=92
xmn2 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmn1 pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xms1 sense nbias stack vdda sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xms4 stack nbias vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xms2 sense nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xms3 pbias sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
.ends bias

* preamp
.subckt preamp inp inn outp outn pbias vdda vss
xtail tail pbias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=60 l=1 nf=30 as=9 ad=9 ps=78 pd=78
xm1 outn inp tail vdda sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=12 as=8.7 ad=8.7 ps=74.9 pd=74.9
xm2 outp inn tail vdda sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=12 as=8.7 ad=8.7 ps=74.9 pd=74.9
xr1 outn vss vss sky130_fd_pr__res_high_po w=0.5 l=96
xr2 outp vss vss sky130_fd_pr__res_high_po w=0.5 l=96
.ends preamp

* strongarm
.subckt strongarm inp inn clk outp outn vdda vss
xinvp clkb clk vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xinvn clkb clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtail tail clkb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 as=0.6 ad=0.6 ps=5.2 pd=5.2
xm1 x inp tail vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=8 as=2.4 ad=2.4 ps=20.8 pd=20.8
xm2 y inn tail vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=8 as=2.4 ad=2.4 ps=20.8 pd=20.8
xm3 outn outp x vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm4 outp outn y vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm5 outn outp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm6 outp outn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xr1 x clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58
xr2 y clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58
xr3 outn clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58
xr4 outp clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58
.ends strongarm

* sr_latch
.subckt sr_latch s r q q_b vdda vss
xq1 qm r vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xq2 q q_b qm vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xq3 q r vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88
xq4 q q_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88
xb1 bm s vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xb2 q_b q bm vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xb3 q_b s vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88
xb4 q_b q vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88
.ends sr_latch
