KOKUM osc: whole oscillator at 60 GHz, calibrated by kokum_cal
.param band=15 vtune={vdd/2} cycle=0
.include $ROOT/benches/kokum_cal_run.sp
.end
