* a half with two C1 units, one C2 unit, an odd C_int cap and a DAC unit
.subckt galmo_int1_boot gate vdda
XC10 a b sky130_fd_pr__cap_mim_m3_1 w=9 l=9
.ends galmo_int1_boot

.subckt galmo_int1_half vm vf fg node vssa
XC10 vf vm sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91
XC11 vf vm
+ sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91
XC20 vf fg sky130_fd_pr__cap_mim_m3_1 w=5 l=4
XU0 pu0 fg sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91
XCI0 node vssa sky130_fd_pr__cap_mim_m3_2 w=25.35 l=25.35
XMC node vcas y vssa sky130_fd_pr__nfet_01v8 w=20 l=2
.ends galmo_int1_half
