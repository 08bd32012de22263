KOKUM cal_lo: band code 31 at the high-capacitance end, calibrated, then restarted on the stored code
.param band=31 vtune={vdd} cycle=1
.include $ROOT/benches/kokum_cal_run.sp
.end
