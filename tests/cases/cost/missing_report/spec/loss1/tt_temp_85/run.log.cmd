cd /work/main/missing_report/spec/loss1/tt_temp_85 && stdbuf -oL ngspice -b /work/main/missing_report/spec/loss1/tt_temp_85/run.sp
