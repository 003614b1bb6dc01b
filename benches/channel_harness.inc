* Galmo channel under its controller: supplies, references, clock and d_cosim

* supplies and references
vdda vdda 0 {vdd}
vdig vdig 0 {vdig}
vrefp vrefp 0 1.15
vrefn vrefn 0 0.65
vcm vcm 0 0.9
iibias vdda ibias 2u

* clock, reset and mode
vclk clk 0 pulse(0 {vdig} 3.125n 0.1n 0.1n 3.025n 6.25n)
vrst rst_n 0 pwl(0 0 10n 0 12n {vdig})
vmode mode 0 {mode*vdig}

* controller
ain [clk rst_n start mode t0 t1 t2 cm1 cm2]
+ [d_clk d_rst_n d_start d_mode d_t0 d_t1 d_t2 d_cm1 d_cm2] to_digital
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
