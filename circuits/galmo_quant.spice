* galmo_quant: 2-bit flash quantizer on node2, thermometer output

.subckt galmo_quant node2p node2n vrefp vrefn clk t2 t1 t0 vdda vssa

* threshold ladder
* The taps sit at the middle of vrefp - vrefn plus and minus 7/60 of it, so th = 7/30 of
* (vrefp - vrefn) = 116.7 mV against C_u2 (vrefp - vrefn) / C_int2 = 116.8 mV.
* Identical 2.4 kOhm units keep the ratio free of the contact heads and their tempco.
* vrefp to taphi, 23 units
XR1 vrefp r1 vssa sky130_fd_pr__res_high_po w=0.69 l=4
XR2 r1 r2 vssa sky130_fd_pr__res_high_po w=0.69 l=4
XR3 r2 r3 vssa sky130_fd_pr__res_high_po w=0.69 l=4
XR4 r3 r4 vssa sky130_fd_pr__res_high_po w=0.69 l=4
XR5 r4 r5 vssa sky130_fd_pr__res_high_po w=0.69 l=4
XR6 r5 r6 vssa sky130_fd_pr__res_high_po w=0.69 l=4
XR7 r6 r7 vssa sky130_fd_pr__res_high_po w=0.69 l=4
XR8 r7 r8 vssa sky130_fd_pr__res_high_po w=0.69 l=4
XR9 r8 r9 vssa sky130_fd_pr__res_high_po w=0.69 l=4
XR10 r9 r10 vssa sky130_fd_pr__res_high_po w=0.69 l=4
XR11 r10 r11 vssa sky130_fd_pr__res_high_po w=0.69 l=4
XR12 r11 r12 vssa sky130_fd_pr__res_high_po w=0.69 l=4
XR13 r12 r13 vssa sky130_fd_pr__res_high_po w=0.69 l=4
XR14 r13 r14 vssa sky130_fd_pr__res_high_po w=0.69 l=4
XR15 r14 r15 vssa sky130_fd_pr__res_high_po w=0.69 l=4
XR16 r15 r16 vssa sky130_fd_pr__res_high_po w=0.69 l=4
XR17 r16 r17 vssa sky130_fd_pr__res_high_po w=0.69 l=4
XR18 r17 r18 vssa sky130_fd_pr__res_high_po w=0.69 l=4
XR19 r18 r19 vssa sky130_fd_pr__res_high_po w=0.69 l=4
XR20 r19 r20 vssa sky130_fd_pr__res_high_po w=0.69 l=4
XR21 r20 r21 vssa sky130_fd_pr__res_high_po w=0.69 l=4
XR22 r21 r22 vssa sky130_fd_pr__res_high_po w=0.69 l=4
XR23 r22 taphi vssa sky130_fd_pr__res_high_po w=0.69 l=4
* taphi to tapmid, 7 units
XR24 taphi r24 vssa sky130_fd_pr__res_high_po w=0.69 l=4
XR25 r24 r25 vssa sky130_fd_pr__res_high_po w=0.69 l=4
XR26 r25 r26 vssa sky130_fd_pr__res_high_po w=0.69 l=4
XR27 r26 r27 vssa sky130_fd_pr__res_high_po w=0.69 l=4
XR28 r27 r28 vssa sky130_fd_pr__res_high_po w=0.69 l=4
XR29 r28 r29 vssa sky130_fd_pr__res_high_po w=0.69 l=4
XR30 r29 tapmid vssa sky130_fd_pr__res_high_po w=0.69 l=4
* tapmid to taplo, 7 units
XR31 tapmid r31 vssa sky130_fd_pr__res_high_po w=0.69 l=4
XR32 r31 r32 vssa sky130_fd_pr__res_high_po w=0.69 l=4
XR33 r32 r33 vssa sky130_fd_pr__res_high_po w=0.69 l=4
XR34 r33 r34 vssa sky130_fd_pr__res_high_po w=0.69 l=4
XR35 r34 r35 vssa sky130_fd_pr__res_high_po w=0.69 l=4
XR36 r35 r36 vssa sky130_fd_pr__res_high_po w=0.69 l=4
XR37 r36 taplo vssa sky130_fd_pr__res_high_po w=0.69 l=4
* taplo to vrefn, 23 units
XR38 taplo r38 vssa sky130_fd_pr__res_high_po w=0.69 l=4
XR39 r38 r39 vssa sky130_fd_pr__res_high_po w=0.69 l=4
XR40 r39 r40 vssa sky130_fd_pr__res_high_po w=0.69 l=4
XR41 r40 r41 vssa sky130_fd_pr__res_high_po w=0.69 l=4
XR42 r41 r42 vssa sky130_fd_pr__res_high_po w=0.69 l=4
XR43 r42 r43 vssa sky130_fd_pr__res_high_po w=0.69 l=4
XR44 r43 r44 vssa sky130_fd_pr__res_high_po w=0.69 l=4
XR45 r44 r45 vssa sky130_fd_pr__res_high_po w=0.69 l=4
XR46 r45 r46 vssa sky130_fd_pr__res_high_po w=0.69 l=4
XR47 r46 r47 vssa sky130_fd_pr__res_high_po w=0.69 l=4
XR48 r47 r48 vssa sky130_fd_pr__res_high_po w=0.69 l=4
XR49 r48 r49 vssa sky130_fd_pr__res_high_po w=0.69 l=4
XR50 r49 r50 vssa sky130_fd_pr__res_high_po w=0.69 l=4
XR51 r50 r51 vssa sky130_fd_pr__res_high_po w=0.69 l=4
XR52 r51 r52 vssa sky130_fd_pr__res_high_po w=0.69 l=4
XR53 r52 r53 vssa sky130_fd_pr__res_high_po w=0.69 l=4
XR54 r53 r54 vssa sky130_fd_pr__res_high_po w=0.69 l=4
XR55 r54 r55 vssa sky130_fd_pr__res_high_po w=0.69 l=4
XR56 r55 r56 vssa sky130_fd_pr__res_high_po w=0.69 l=4
XR57 r56 r57 vssa sky130_fd_pr__res_high_po w=0.69 l=4
XR58 r57 r58 vssa sky130_fd_pr__res_high_po w=0.69 l=4
XR59 r58 r59 vssa sky130_fd_pr__res_high_po w=0.69 l=4
XR60 r59 vrefn vssa sky130_fd_pr__res_high_po w=0.69 l=4

* tap decoupling
* The latches kick their reference gates as hard as node2. Each tap carries two gates
* against four on each 214 fF node2 side (with the common-mode latch), and about 105 fF
* makes the taps dip as far as node2. Without it the reference pair loses its current
* during the decision and every threshold falls toward zero. The thresholds move about
* 0.5 mV per fF here, so retune this if node2 gets more gates.
XCHI taphi vssa sky130_fd_pr__cap_mim_m3_1 w=6.8 l=6.8
XCMID tapmid vssa sky130_fd_pr__cap_mim_m3_1 w=6.8 l=6.8
XCLO taplo vssa sky130_fd_pr__cap_mim_m3_1 w=6.8 l=6.8

* comparators, t0 = (node2p - node2n > -th), t1 = (> 0), t2 = (> +th)
XL2 node2p node2n taphi taplo clk t2 t2_b vdda vssa galmo_latch
XL1 node2p node2n tapmid tapmid clk t1 t1_b vdda vssa galmo_latch
XL0 node2p node2n taplo taphi clk t0 t0_b vdda vssa galmo_latch

.ends galmo_quant
