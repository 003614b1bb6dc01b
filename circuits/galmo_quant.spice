* galmo_quant: 2-bit flash quantizer on node2, thermometer output

.subckt galmo_quant node2p node2n vrefp vrefn clk t2 t1 t0 vdda vssa

* threshold ladder
* tapmid sits 21 units above vrefn (0.978 V), at the common-mode level of node 2, and the
* other taps 2 units either side, so th = 1/8 of (vrefp - vrefn) = 62.5 mV against
* C_u2 (vrefp - vrefn) / C_int2 = 62.5 mV. The thresholds shrink by a third when node 2
* sits 90 mV above the reference pair (quant bench), so the ladder follows node 2.
* Identical 4.8 kOhm units keep the ratio free of the contact heads and their tempco.
* vrefp to taphi, 9 units
XR1 vrefp r1 vssa sky130_fd_pr__res_high_po w=0.69 l=8
XR2 r1 r2 vssa sky130_fd_pr__res_high_po w=0.69 l=8
XR3 r2 r3 vssa sky130_fd_pr__res_high_po w=0.69 l=8
XR4 r3 r4 vssa sky130_fd_pr__res_high_po w=0.69 l=8
XR5 r4 r5 vssa sky130_fd_pr__res_high_po w=0.69 l=8
XR6 r5 r6 vssa sky130_fd_pr__res_high_po w=0.69 l=8
XR7 r6 r7 vssa sky130_fd_pr__res_high_po w=0.69 l=8
XR8 r7 r8 vssa sky130_fd_pr__res_high_po w=0.69 l=8
XR9 r8 taphi vssa sky130_fd_pr__res_high_po w=0.69 l=8
* taphi to tapmid, 2 units
XR10 taphi r10 vssa sky130_fd_pr__res_high_po w=0.69 l=8
XR11 r10 tapmid vssa sky130_fd_pr__res_high_po w=0.69 l=8
* tapmid to taplo, 2 units
XR12 tapmid r12 vssa sky130_fd_pr__res_high_po w=0.69 l=8
XR13 r12 taplo vssa sky130_fd_pr__res_high_po w=0.69 l=8
* taplo to vrefn, 19 units
XR14 taplo r14 vssa sky130_fd_pr__res_high_po w=0.69 l=8
XR15 r14 r15 vssa sky130_fd_pr__res_high_po w=0.69 l=8
XR16 r15 r16 vssa sky130_fd_pr__res_high_po w=0.69 l=8
XR17 r16 r17 vssa sky130_fd_pr__res_high_po w=0.69 l=8
XR18 r17 r18 vssa sky130_fd_pr__res_high_po w=0.69 l=8
XR19 r18 r19 vssa sky130_fd_pr__res_high_po w=0.69 l=8
XR20 r19 r20 vssa sky130_fd_pr__res_high_po w=0.69 l=8
XR21 r20 r21 vssa sky130_fd_pr__res_high_po w=0.69 l=8
XR22 r21 r22 vssa sky130_fd_pr__res_high_po w=0.69 l=8
XR23 r22 r23 vssa sky130_fd_pr__res_high_po w=0.69 l=8
XR24 r23 r24 vssa sky130_fd_pr__res_high_po w=0.69 l=8
XR25 r24 r25 vssa sky130_fd_pr__res_high_po w=0.69 l=8
XR26 r25 r26 vssa sky130_fd_pr__res_high_po w=0.69 l=8
XR27 r26 r27 vssa sky130_fd_pr__res_high_po w=0.69 l=8
XR28 r27 r28 vssa sky130_fd_pr__res_high_po w=0.69 l=8
XR29 r28 r29 vssa sky130_fd_pr__res_high_po w=0.69 l=8
XR30 r29 r30 vssa sky130_fd_pr__res_high_po w=0.69 l=8
XR31 r30 r31 vssa sky130_fd_pr__res_high_po w=0.69 l=8
XR32 r31 vrefn vssa sky130_fd_pr__res_high_po w=0.69 l=8

* tap decoupling
* The latches kick their reference gates as hard as node2. Each tap carries two gates
* against four on each 400 fF node2 side (with the common-mode latch), and about 200 fF
* makes the taps dip as far as node2. Without it the reference pair loses its current
* during the decision and every threshold falls toward zero. Retune this if node2 gets
* more gates or another capacitance.
XCHI taphi vssa sky130_fd_pr__cap_mim_m3_1 w=9.55 l=9.55
XCMID tapmid vssa sky130_fd_pr__cap_mim_m3_1 w=9.55 l=9.55
XCLO taplo vssa sky130_fd_pr__cap_mim_m3_1 w=9.55 l=9.55

* comparators, t0 = (node2p - node2n > -th), t1 = (> 0), t2 = (> +th)
XL2 node2p node2n taphi taplo clk t2 t2_b vdda vssa galmo_latch
XL1 node2p node2n tapmid tapmid clk t1 t1_b vdda vssa galmo_latch
XL0 node2p node2n taplo taphi clk t0 t0_b vdda vssa galmo_latch

.ends galmo_quant
