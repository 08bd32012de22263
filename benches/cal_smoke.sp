Calibration logic through d_cosim, smoke run

.include $ROOT/spice/kokum_cal.sp
.param vdd=1.2
.csparam vdd={vdd}
.option num_threads=1

* Supply and logic
vdd vdd 0 {vdd}
xcal clk rst_n start enable band4 band3 band2 band1 band0 cmp
+ osc_en t3 t2 t1 t0 done short over vdd 0 kokum_cal_logic

* Clock, reset and start
vclk clk_src 0 pulse(0 {vdd} 0.5n 20p 20p 480p 1n)
rclk clk_src clk 1k
vrst rst_src 0 pwl(0 0 1.3n 0 1.32n {vdd})
rrst rst_src rst_n 1k
vstart start_src 0 pwl(0 0 3.3n 0 3.32n {vdd} 4.3n {vdd} 4.32n 0)
rstart start_src start 1k

* Hold enable low and select band 0
renable enable 0 1k
rband4 band4 0 1k
rband3 band3 0 1k
rband2 band2 0 1k
rband1 band1 0 1k
rband0 band0 0 1k

* Stand in for the comparator with a decision of 1 from tail code 6 up
bcmp cmp_src 0 v = {vdd} * (v(osc_en) > {vdd/2}) * ((v(t3) > {vdd/2}) * 8
+ + (v(t2) > {vdd/2}) * 4 + (v(t1) > {vdd/2}) * 2 + (v(t0) > {vdd/2}) >= 6)
rcmp cmp_src cmp 1k
ccmp cmp 0 10f

.control
save clk osc_en t3 t2 t1 t0 done
tran 5p 20n

* Preset the results, since a failed measure leaves its vector as it was
let t3_v = -1
let t2_v = -1
let t1_v = -1
let t0_v = -1
let done_v = -1
let en_rise = -1
let clk_fall = -1

* Read the result after the search
meas tran t3_v find v(t3) at=19.5n
meas tran t2_v find v(t2) at=19.5n
meas tran t1_v find v(t1) at=19.5n
meas tran t0_v find v(t0) at=19.5n
meas tran done_v find v(done) at=19.5n
meas tran en_rise when v(osc_en)=0.6 rise=1
meas tran clk_fall when v(clk)=0.6 fall=4

* Print only what every measure gave
if t3_v lt 0 | t2_v lt 0 | t1_v lt 0 | t0_v lt 0 | done_v lt 0
  echo "cal_smoke: a measure failed"
  quit 1
end
let half = vdd / 2
let code = 8 * (t3_v gt half) + 4 * (t2_v gt half) + 2 * (t1_v gt half) + (t0_v gt half)
let done_bit = done_v gt half
echo "tail_code = $&code"
echo "done = $&done_bit"

* Time osc_en against the falling edge that set it
if en_rise gt 0 & clk_fall gt 0
  let en_delay_ns = (en_rise - clk_fall) * 1e9
  echo "en_delay_ns = $&en_delay_ns"
end
rusage totalcputime
.endc

.end
