cd /work/main/missing_log/spec/loss1/tt_temp_85 && stdbuf -oL ngspice -b /work/main/missing_log/spec/loss1/tt_temp_85/run.sp
