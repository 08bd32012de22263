KOKUM tune_lo: band code 31, VTUNE at the high-capacitance end, tail code 15
.param band=31 vtune={vdd} tail=15
.include $ROOT/benches/kokum_tune_run.sp
.end
