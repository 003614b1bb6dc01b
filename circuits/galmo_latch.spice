* galmo_latch: StrongARM comparator with two input pairs and an SR output latch

.subckt galmo_latch inp inn refp refn clk outp outn vdda vssa

* tail
XMTAIL tail clk vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pairs, one instance per device
* Long inputs buy offset (about 5 mV sigma) with speed to spare, since the latch decides
* in under 2 ns at ss_cold. They also set the kickback, about 7.5 fC per gate.
XMINP da inp tail vssa sky130_fd_pr__nfet_01v8 w=3 l=0.8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMREFN da refn tail vssa sky130_fd_pr__nfet_01v8 w=3 l=0.8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMINN db inn tail vssa sky130_fd_pr__nfet_01v8 w=3 l=0.8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMREFP db refp tail vssa sky130_fd_pr__nfet_01v8 w=3 l=0.8 ad=0.87 as=0.87 pd=6.58 ps=6.58

* regenerative pair
XMNA xa xb da vssa sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB xb xa db vssa sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPA xa xb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB xb xa vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset to vdda while clk is low
XMRXA xa clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRXB xb clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRDA da clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRDB db clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* buffers with a low threshold
* A weak PMOS keeps the switching point near 0.6 V, so the common fall of xa and xb
* at the start of evaluation does not reach the SR latch.
XMBPA ya xa vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBNA ya xa vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBPB yb xb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBNB yb xb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NOR SR latch, set by ya, reset by yb
XMSP1 sp1 yb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSP2 outp outn sp1 vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSN1 outp yb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN2 outp outn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRP1 rp1 ya vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRP2 outn outp rp1 vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRN1 outn ya vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRN2 outn outp vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends galmo_latch
