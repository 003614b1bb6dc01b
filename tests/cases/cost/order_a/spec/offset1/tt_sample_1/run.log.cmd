cd /work/main/order_a/spec/offset1/tt_sample_1 && stdbuf -oL ngspice -b /work/main/order_a/spec/offset1/tt_sample_1/run.sp
