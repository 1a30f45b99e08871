.include bpswitch.spice

.subckt cdac vin top mid samp rst vcm vref vss
+ sampb9 sampb8 sampb7 sampb6 sampb5 sampbx
+ pg9 ng9 pg8 ng8 pg7 ng7 pg6 ng6 pg5 ng5 pgx ngx
+ pg4 ng4 pg3 ng3 pg2 ng2 pg1 ng1 pg0 ng0

* Every unit is a 5 um x 5 um MIM (53.0 fF at tt) of its own, so that each one
* draws its own mismatch. The capm plate of every unit is on top or mid. The
* drawn array adds a ring of dummy units tied to vss, which LVS drops.

* MSB SUB-ARRAY
xcm9_1 top plate9 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcm9_2 top plate9 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcm9_3 top plate9 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcm9_4 top plate9 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcm9_5 top plate9 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcm9_6 top plate9 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcm9_7 top plate9 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcm9_8 top plate9 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcm9_9 top plate9 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcm9_10 top plate9 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcm9_11 top plate9 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcm9_12 top plate9 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcm9_13 top plate9 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcm9_14 top plate9 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcm9_15 top plate9 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcm9_16 top plate9 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcm8_1 top plate8 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcm8_2 top plate8 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcm8_3 top plate8 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcm8_4 top plate8 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcm8_5 top plate8 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcm8_6 top plate8 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcm8_7 top plate8 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcm8_8 top plate8 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcm7_1 top plate7 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcm7_2 top plate7 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcm7_3 top plate7 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcm7_4 top plate7 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcm6_1 top plate6 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcm6_2 top plate6 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcm5_1 top plate5 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmx_1 top platex sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* LSB SUB-ARRAY
xcl4_1 mid plate4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcl4_2 mid plate4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcl4_3 mid plate4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcl4_4 mid plate4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcl4_5 mid plate4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcl4_6 mid plate4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcl4_7 mid plate4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcl4_8 mid plate4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcl4_9 mid plate4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcl4_10 mid plate4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcl4_11 mid plate4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcl4_12 mid plate4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcl4_13 mid plate4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcl4_14 mid plate4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcl4_15 mid plate4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcl4_16 mid plate4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcl3_1 mid plate3 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcl3_2 mid plate3 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcl3_3 mid plate3 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcl3_4 mid plate3 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcl3_5 mid plate3 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcl3_6 mid plate3 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcl3_7 mid plate3 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcl3_8 mid plate3 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcl2_1 mid plate2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcl2_2 mid plate2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcl2_3 mid plate2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcl2_4 mid plate2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcl1_1 mid plate1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcl1_2 mid plate1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcl0_1 mid plate0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xclt_1 mid vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* BRIDGE
* Cb, everything from mid to top, is sized from the extracted array, not from
* nominal units: Cb = C_L*C0M'/(32*C0L' - C0M'), with C_L everything on mid but
* the bridge. CpL and the parasitic across each unit are read from the
* extraction with the MIM planes between the metals, in the corner's wiring
* style (shielded bench), because the kit's plane order reads met4 near a capm
* as coupling through it. C0 follows the MIM corner and the wiring does not,
* so the MIM is centred between the ss_cold and ff_hot targets (make bridge).
* It is kept as square as a unit, so that its edges and the met4 beside them
* match a unit's. Its met3 plate is on top, where a parasitic is only gain.
xcb mid top sky130_fd_pr__cap_mim_m3_1 w=5.155 l=5.060

* BOTTOM-PLATE SWITCHES
xs9 vin plate9 samp sampb9 pg9 ng9 vref vss bpswitch units=16
xs8 vin plate8 samp sampb8 pg8 ng8 vref vss bpswitch units=8
xs7 vin plate7 samp sampb7 pg7 ng7 vref vss bpswitch units=4
xs6 vin plate6 samp sampb6 pg6 ng6 vref vss bpswitch units=2
xs5 vin plate5 samp sampb5 pg5 ng5 vref vss bpswitch units=1
xsx vin platex samp sampbx pgx ngx vref vss bpswitch units=1
xs4 plate4 pg4 ng4 vref vss bpdriver units=16
xs3 plate3 pg3 ng3 vref vss bpdriver units=8
xs2 plate2 pg2 ng2 vref vss bpdriver units=4
xs1 plate1 pg1 ng1 vref vss bpdriver units=2
xs0 plate0 pg0 ng0 vref vss bpdriver units=1

* RESETS
* Standard NMOS: top passes 0.45 V with 1.17 V of drive at ss and mid passes
* ground, and both leak little while the converter holds at 85 C.
xrt top rst vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrm mid rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends cdac
