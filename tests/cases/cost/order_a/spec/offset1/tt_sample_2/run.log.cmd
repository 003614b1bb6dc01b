cd /work/main/order_a/spec/offset1/tt_sample_2 && stdbuf -oL ngspice -b /work/main/order_a/spec/offset1/tt_sample_2/run.sp
