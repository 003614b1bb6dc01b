* extracted netlist, flattened nets
.subckt galmo_other a b
r1 a b 1k
.ends
.subckt galmo_int1 vinp vinn node1p node1n
c1 xp_fg 0 1p
c2 xn_fg 0 1p
.ends
