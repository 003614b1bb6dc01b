* a half with two C1 units, one C2 unit, an odd C_int cap and a DAC unit
.subckt galmo_int1_boot gate vdda
.ends galmo_int1_boot

+ sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91
