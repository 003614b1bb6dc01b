cd /work/main/order_b/spec/offset1/tt_sample_1 && stdbuf -oL ngspice -b /work/main/order_b/spec/offset1/tt_sample_1/run.sp
