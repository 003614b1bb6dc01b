cd /work/main/garbled_stat/spec/loss1/tt_temp_85 && stdbuf -oL ngspice -b /work/main/garbled_stat/spec/loss1/tt_temp_85/run.sp
