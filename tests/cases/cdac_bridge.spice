* Flat cdac in the form of a capacitance-only extraction

.subckt cdac vin top mid d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 samp drv rst
+ vref vcm vdda vss
X0 top plate9 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X1 top plate9 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X2 top plate9 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X3 top plate9 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X4 top plate9 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X5 top plate9 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X6 top plate9 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X7 top plate9 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X8 top plate9 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X9 top plate9 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X10 top plate9 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X11 top plate9 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X12 top plate9 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X13 top plate9 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X14 top plate9 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X15 top plate9 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X16 top plate8 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X17 top plate8 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X18 top plate8 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X19 top plate8 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X20 top plate8 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X21 top plate8 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X22 top plate8 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X23 top plate8 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X24 top plate7 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X25 top plate7 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X26 top plate7 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X27 top plate7 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X28 top plate6 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X29 top plate6 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X30 top plate5 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X31 top platex sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X32 mid plate4 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X33 mid plate4 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X34 mid plate4 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X35 mid plate4 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X36 mid plate4 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X37 mid plate4 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X38 mid plate4 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X39 mid plate4 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X40 mid plate4 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X41 mid plate4 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X42 mid plate4 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X43 mid plate4 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X44 mid plate4 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X45 mid plate4 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X46 mid plate4 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X47 mid plate4 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X48 mid plate3 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X49 mid plate3 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X50 mid plate3 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X51 mid plate3 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X52 mid plate3 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X53 mid plate3 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X54 mid plate3 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X55 mid plate3 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X56 mid plate2 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X57 mid plate2 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X58 mid plate2 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X59 mid plate2 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X60 mid plate1 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X61 mid plate1 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X62 mid plate0 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X63 mid vss sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X64 mid top sky130_fd_pr__cap_mim_m3_1 l=5 w=5.1
X66 top rst vcm vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X67 x1_n rst vss vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42
+ w=0.42 l=0.15
M68 plate0 d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42u l=0.15u
C0 top plate9 10.0f
C1 plate9 top 5.9fF
C2 top plate8 8.0f
C3 top plate7 4.0f
C4 top plate6 2.0f
C5 top plate5 1.5f
C6 platex top 0.6f
C7 mid plate4 8.0f
C8 mid plate3 4.0f
C9 plate2 mid 2.0f
C10 mid plate1 1.0f
C11 mid plate0 0.5f
C12 mid vss 0.0058p
C13 x1_n mid 2.0f
C14 mid rst 500a $ **FLOATING
C15 mid plate7 0.2f
C16 top mid 0.8f
C17 top plate4 0.03f
C18 top plate2 0.05f
C19 plate0 top 20e-18
C20 top vss 20f
C21 top x2_n 1.5f
C22 vss vss 1f
.ends
