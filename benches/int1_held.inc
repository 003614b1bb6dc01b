* Held input, background step and unit enables of the first-stage block benches

* held differential input
vsp sp 0 pwl(0 0.9 2n {0.9+vid/2})
vsn sn 0 pwl(0 0.9 2n {0.9-vid/2})
rsp sp vinp 2k
rsn sn vinn 2k

* background and refill step
vstep c_step 0 pulse(0 {vdig*nstep} {8*tk} 0.2n 0.2n {8*tk-0.2n} {tc})

* unit enables, ticks 8 to 15
vdp2 c_dacp2 0 pulse(0 {vdig*np2} {8*tk} 0.2n 0.2n {8*tk-0.2n} {tc})
vdp1 c_dacp1 0 pulse(0 {vdig*np1} {8*tk} 0.2n 0.2n {8*tk-0.2n} {tc})
vdp0 c_dacp0 0 pulse(0 {vdig*np0} {8*tk} 0.2n 0.2n {8*tk-0.2n} {tc})
vdn2 c_dacn2 0 pulse(0 {vdig*nn2} {8*tk} 0.2n 0.2n {8*tk-0.2n} {tc})
vdn1 c_dacn1 0 pulse(0 {vdig*nn1} {8*tk} 0.2n 0.2n {8*tk-0.2n} {tc})
vdn0 c_dacn0 0 pulse(0 {vdig*nn0} {8*tk} 0.2n 0.2n {8*tk-0.2n} {tc})
vtrim c_trim 0 pulse(0 {vdig*ntrim} {8*tk} 0.2n 0.2n {8*tk-0.2n} {tc})
