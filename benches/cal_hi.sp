KOKUM cal_hi: band code 0 at the low-capacitance end, calibrated, then restarted on the stored code
.param band=0 vtune=0 cycle=1
.include $ROOT/benches/kokum_cal_run.sp
.end
