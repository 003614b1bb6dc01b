* galmo_follower: node1 read followers for stage 2

.subckt galmo_follower node1p node1n outp outn vnb vdda vssa

* followers, lvt in its own p-well with the body on the source
* Wide and short for the most gm from 4.5 uA with little Cgs on the output. Settling onto
* the plates is gm-limited, not slew-limited.
XMFP vdda node1p outp outp sky130_fd_pr__nfet_01v8_lvt w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMFN vdda node1n outn outn sky130_fd_pr__nfet_01v8_lvt w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58

* tails, 2.25 times the 2 uA reference diode on vnb, for 0.1 % settling onto the plates
XMTP outp vnb vssa vssa sky130_fd_pr__nfet_01v8 w=4.5 l=2 ad=1.3 as=1.3 pd=9.58 ps=9.58
XMTN outn vnb vssa vssa sky130_fd_pr__nfet_01v8 w=4.5 l=2 ad=1.3 as=1.3 pd=9.58 ps=9.58

* p-well to deep n-well junction and the wire to stage 2
* About 25 um by 6 um of well at 0.1 fF/um2 plus 100 um of wire, so 15 fF per side.
XCWP outp vssa sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCWN outn vssa sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6

.ends galmo_follower
