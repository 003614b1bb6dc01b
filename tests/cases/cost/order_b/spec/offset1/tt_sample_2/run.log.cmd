cd /work/main/order_b/spec/offset1/tt_sample_2 && stdbuf -oL ngspice -b /work/main/order_b/spec/offset1/tt_sample_2/run.sp
