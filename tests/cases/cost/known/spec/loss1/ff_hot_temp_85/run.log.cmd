cd /work/main/known/spec/loss1/ff_hot_temp_85 && stdbuf -oL ngspice -b /work/main/known/spec/loss1/ff_hot_temp_85/run.sp
