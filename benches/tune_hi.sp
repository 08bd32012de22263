KOKUM tune_hi: band code 0, VTUNE at the low-capacitance end, tail code 0
.param band=0 vtune=0 tail=0
.include $ROOT/benches/kokum_tune_run.sp
.end
