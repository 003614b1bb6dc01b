* Galmo channel under its controller: supplies, references, clock and d_cosim

* supplies and references
vdda vdda 0 {vdd}
vdig vdig 0 {vdig}
vrefp vrefp 0 1.15
vrefn vrefn 0 0.65
vcm vcm 0 0.9
iibias vdda ibias 2u

* clock, reset and mode
* Only the controller reads the clock, so it is a digital ring, let run from 1 ns. Its edges
* then set no breakpoints in the analog solution, where each edge of a 0.1 ns analog clock cost
* about ten short steps. The edges fall within 1 ps of the analog clock's (4.18 ns and every
* 3.125 ns after).
vrun run 0 pwl(0 0 1n 0 1.1n {vdig})
arun [run] [d_run] clock_start
.model clock_start adc_bridge in_low={0.5*vdig} in_high={0.5*vdig} rise_delay=1p fall_delay=1p
aclock [~d_run d_clk] d_clk clock_ring
.model clock_ring d_nor rise_delay=3.125n fall_delay=3.125n
vrst rst_n 0 pwl(0 0 10n 0 12n {vdig})
vmode mode 0 {mode*vdig}

* controller
ain [rst_n start mode t0 t1 t2 cm1 cm2]
+ [d_rst_n d_start d_mode d_t0 d_t1 d_t2 d_cm1 d_cm2] to_digital
* One threshold, so that no input passes through the unknown state on its edge
.model to_digital adc_bridge in_low={0.5*vdig} in_high={0.5*vdig}

acontroller [d_clk d_rst_n d_start d_mode d_t0 d_t1 d_t2 d_cm1 d_cm2]
+ [o_pre o_clamp o_track o_spill o_join o_sense o_sense2 o_step o_strobe o_preset
+ o_dac1p0 o_dac1p1 o_dac1p2 o_dac1n0 o_dac1n1 o_dac1n2 o_trim1
+ o_dac2p0 o_dac2p1 o_dac2p2 o_dac2n0 o_dac2n1 o_dac2n2 o_trim2 o_trim2_up o_valid] controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/galmo_cosim.vvp"]

aout [o_pre o_clamp o_track o_spill o_join o_sense o_sense2 o_step o_strobe o_preset
+ o_dac1p0 o_dac1p1 o_dac1p2 o_dac1n0 o_dac1n1 o_dac1n2 o_trim1
+ o_dac2p0 o_dac2p1 o_dac2p2 o_dac2n0 o_dac2n1 o_dac2n2 o_trim2 o_trim2_up o_valid]
+ [c_pre c_clamp c_track c_spill c_join c_sense c_sense2 c_step c_strobe c_preset
+ c_dac1p0 c_dac1p1 c_dac1p2 c_dac1n0 c_dac1n1 c_dac1n2 c_trim1
+ c_dac2p0 c_dac2p1 c_dac2p2 c_dac2n0 c_dac2n1 c_dac2n2 c_trim2 c_trim2_up valid] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdig} t_rise=0.2n t_fall=0.2n

* channel
.include circuits/galmo_quant.spice
.include circuits/galmo_channel.spice
xchannel vinp vinn vrefp vrefn vcm ibias
+ c_pre c_clamp c_track c_spill c_join c_sense c_sense2 c_step c_strobe c_preset
+ c_dac1p0 c_dac1p1 c_dac1p2 c_dac1n0 c_dac1n1 c_dac1n2 c_trim1
+ c_dac2p0 c_dac2p1 c_dac2p2 c_dac2n0 c_dac2n1 c_dac2n2 c_trim2 c_trim2_up
+ t0 t1 t2 cm1 cm2 vdda 0 vdig galmo_channel
