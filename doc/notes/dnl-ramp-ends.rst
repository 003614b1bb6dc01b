DNL ramp that stopped at full scale
===================================

The sndr bench takes the fine-mode DNL at 12 bits from a ramp through the model, 32
conversions a code with the model's noise on, as a histogram over +-0.4 V whose two end
codes are left out. The ramp used to run from -0.4 to +0.4 V exactly.

Once the model's gain matched the transistors' (model-agreement.rst), the bench read a DNL
of exactly 1.000 LSB at tt. The codes at fault were codes 1 to 5 and 4092 to 4094, which
had no hits at all: the channel's fast and fine gain is about 0.2 % low (the transfer bench
reads +0.84 mV at -0.4 V), so a ramp that stops at +-0.4 V never reaches the outermost
0.8 mV of codes. The same effect set the previous figure. Before this change the largest
DNL at tt was code 4094 at -0.72 LSB, half-empty for the same reason, and that is the
0.72 LSB the project reported for tt.

The ramp now runs 1 % of the span past each end (+-0.408 V), as a histogram test usually
does, so that every code of the histogram is reached with a gain error of up to 2 %. The
overflow falls into the two end codes, which are still left out. With the parameters of
build/model/work/final_tt (model, tt, extracted first stage) the DNL reads 0.62 LSB; at
ff_hot (build/model/work/final_ff_hot) it reads 0.57 LSB. Both were run through the sndr
bench's own code on a characterisation made beforehand (build/model/work/sndr_dry.tcl),
not through signoff sim.
