* KOKUM calibrating run
* The oscillator with kokum_cal acting through d_cosim. A bench sets band, vtune and
* cycle: 0 keeps the oscillator enabled after the search, 1 runs the search from
* start with enable low and then raises enable on the stored code.

.include $ROOT/benches/kokum_fixture.sp
.include $ROOT/spice/kokum_cal.sp

* logic, its reset and requests
* Reset spans the first falling edge, because d_cosim passes no event for a level that
* starts low, and the flops must see one to leave X.
xcal clk rst_n start enable b4 b3 b2 b1 b0 cmp en t3 t2 t1 t0 done short over vdd 0 kokum_cal_logic
vrsts rsts 0 pwl(0 0 0.35n 0 0.37n {vdd})
rrst rsts rst_n 1k
vstarts starts 0 pwl(0 0 2.8n 0 2.82n {vdd*cycle} 3.8n {vdd*cycle} 3.82n 0)
rstart starts start 1k
venables enables 0 pwl(0 0 2.8n 0 2.82n {vdd*(1-cycle)} 16.5n {vdd*(1-cycle)} 16.52n {vdd})
renable enables enable 1k

.csparam vhalf={vdd/2}
.csparam cycle={cycle}
.csparam vtarget=0.5
.options method=trap reltol=1e-3
.tran 0.75p {17.7n+3.6n*cycle}

.control
save v(xdut.tp) v(xdut.tn) v(en) v(done) v(over) v(cmp) v(t3) v(t2) v(t1) v(t0)
save v(vdd) v(vsup) v(iref) v(vb) v(vbg) v(vtgt) v(vtgts) v(lop) v(lon)
save v(xdut.e) v(xdut.xcore.xpair.bp) v(xdut.xcore.xpair.bn) v(xdut.xbuf.e)
save v(xdut.xcore.xvar.gp) v(xdut.xcore.xvar.gn) v(vtune_pin) v(xdut.vdet) v(xdut.vrep)
save v(xdut.xcore.xbank.xb4u0.a) v(xdut.xcore.xbank.xb4u0.b)
save v(xdut.xcore.xbank.xb4u1.a) v(xdut.xcore.xbank.xb4u1.b)
save v(xdut.xcore.xbank.xb4u2.a) v(xdut.xcore.xbank.xb4u2.b)
save v(xdut.xcore.xbank.xb4u3.a) v(xdut.xcore.xbank.xb4u3.b)
save v(xdut.xcore.xbank.xb4u4.a) v(xdut.xcore.xbank.xb4u4.b)
save v(xdut.xcore.xbank.xb4u5.a) v(xdut.xcore.xbank.xb4u5.b)
save v(xdut.xcore.xbank.xb4u6.a) v(xdut.xcore.xbank.xb4u6.b)
save v(xdut.xcore.xbank.xb4u7.a) v(xdut.xcore.xbank.xb4u7.b)
save v(xdut.xcore.xbank.xb4u8.a) v(xdut.xcore.xbank.xb4u8.b)
save v(xdut.xcore.xbank.xb4u9.a) v(xdut.xcore.xbank.xb4u9.b)
save v(xdut.xcore.xbank.xb4u10.a) v(xdut.xcore.xbank.xb4u10.b)
save v(xdut.xcore.xbank.xb4u11.a) v(xdut.xcore.xbank.xb4u11.b)
save v(xdut.xcore.xbank.xb4u12.a) v(xdut.xcore.xbank.xb4u12.b)
save v(xdut.xcore.xbank.xb4u13.a) v(xdut.xcore.xbank.xb4u13.b)
save v(xdut.xcore.xbank.xb4u14.a) v(xdut.xcore.xbank.xb4u14.b)
save v(xdut.xcore.xbank.xb4u15.a) v(xdut.xcore.xbank.xb4u15.b)
save v(xdut.xcore.xbank.xb3u0.a) v(xdut.xcore.xbank.xb3u0.b)
save v(xdut.xcore.xbank.xb3u1.a) v(xdut.xcore.xbank.xb3u1.b)
save v(xdut.xcore.xbank.xb3u2.a) v(xdut.xcore.xbank.xb3u2.b)
save v(xdut.xcore.xbank.xb3u3.a) v(xdut.xcore.xbank.xb3u3.b)
save v(xdut.xcore.xbank.xb3u4.a) v(xdut.xcore.xbank.xb3u4.b)
save v(xdut.xcore.xbank.xb3u5.a) v(xdut.xcore.xbank.xb3u5.b)
save v(xdut.xcore.xbank.xb3u6.a) v(xdut.xcore.xbank.xb3u6.b)
save v(xdut.xcore.xbank.xb3u7.a) v(xdut.xcore.xbank.xb3u7.b)
save v(xdut.xcore.xbank.xb2u0.a) v(xdut.xcore.xbank.xb2u0.b)
save v(xdut.xcore.xbank.xb2u1.a) v(xdut.xcore.xbank.xb2u1.b)
save v(xdut.xcore.xbank.xb2u2.a) v(xdut.xcore.xbank.xb2u2.b)
save v(xdut.xcore.xbank.xb2u3.a) v(xdut.xcore.xbank.xb2u3.b)
save v(xdut.xcore.xbank.xb1u0.a) v(xdut.xcore.xbank.xb1u0.b)
save v(xdut.xcore.xbank.xb1u1.a) v(xdut.xcore.xbank.xb1u1.b)
save v(xdut.xcore.xbank.xb0u0.a) v(xdut.xcore.xbank.xb0u0.b)
run
let vd = v(xdut.tp) - v(xdut.tn)

* find the end of the search
meas tran t_done when v(done)=$&vhalf rise=1
let t_edge = floor((t_done - 0.55n) / 1n) * 1n + 0.25n
let over_flag = v(over)[length(v(over)) - 1] gt vhalf

* read the confirming decisions just before the falling edges that sample them
if over_flag
  let t_cal = t_edge - 0.05n
else
  let t_cal = t_edge - 2.05n
  let t_below = t_edge - 0.05n
  meas tran cmp_below find v(cmp) at=$&t_below
  let dec_below = cmp_below gt vhalf
end
meas tran cmp_cal find v(cmp) at=$&t_cal
let dec_cal = cmp_cal gt vhalf

* restart on the stored code
if cycle
  meas tran t_en when v(en)=$&vhalf rise=2
  let t_window = t_en + 2.6n
else
  meas tran t_en when v(en)=$&vhalf rise=1
  let t_window = t_done + 0.5n
end

* 20 cycles of the tank at the calibrated code
meas tran t_first when vd=0 rise=1 td=$&t_window
meas tran t_last when vd=0 rise=21 td=$&t_window
let f_ghz = 20 / (t_last - t_first) / 1e9
meas tran vd_max max vd from=$&t_first to=$&t_last
meas tran vd_min min vd from=$&t_first to=$&t_last
let amp = (vd_max - vd_min) / 2
let amp_err_pct = 100 * abs(amp - vtarget) / vtarget

* supply and bias pins
let p_pin = v(vdd) * (v(vsup) - v(vdd)) / 0.5 + v(iref) * (50u + (v(vdd) - v(iref)) / 1meg)
let p_pin = p_pin + v(vb) * (v(vbg) - v(vb)) / 1k + v(vtgt) * (v(vtgts) - v(vtgt)) / 1k
meas tran p_avg avg p_pin from=$&t_first to=$&t_last
let power_mw = p_avg * 1e3

* tail code applied at the end
let n = length(v(t3)) - 1
let tail_code = 8 * (v(t3)[n] gt vhalf) + 4 * (v(t2)[n] gt vhalf) + 2 * (v(t1)[n] gt vhalf) + (v(t0)[n] gt vhalf)

* headroom and stress at the calibrated code
meas tran dac_min_v min v(xdut.e) from=$&t_first to=$&t_last
let vbc_p_t = v(xdut.xcore.xpair.bp) - v(xdut.tp)
let vbc_n_t = v(xdut.xcore.xpair.bn) - v(xdut.tn)
meas tran vbc_p max vbc_p_t from=$&t_first to=$&t_last
meas tran vbc_n max vbc_n_t from=$&t_first to=$&t_last
let vbc_max_v = vbc_p
if vbc_n gt vbc_p
  let vbc_max_v = vbc_n
end
let vox_p = abs(v(xdut.xcore.xvar.gp) - v(vtune_pin))
let vox_n = abs(v(xdut.xcore.xvar.gn) - v(vtune_pin))
meas tran vox_pmax max vox_p from=$&t_first to=$&t_last
meas tran vox_nmax max vox_n from=$&t_first to=$&t_last
let vox_max_v = vox_pmax
if vox_nmax gt vox_pmax
  let vox_max_v = vox_nmax
end
meas tran det_v find v(xdut.vdet) at=$&t_last
meas tran rep_v find v(xdut.vrep) at=$&t_last
let det_err_mv = 1000 * (det_v - rep_v)

echo "f_ghz = $&f_ghz"
echo "amp_v = $&amp"
echo "amp_err_pct = $&amp_err_pct"
echo "power_mw = $&power_mw"
echo "tail_code = $&tail_code"
echo "dec_cal = $&dec_cal"
if over_flag
  echo "over = 1"
else
  echo "dec_below = $&dec_below"
end
echo "dac_min_v = $&dac_min_v"
echo "vbc_max_v = $&vbc_max_v"
echo "vox_max_v = $&vox_max_v"
echo "det_err_mv = $&det_err_mv"

* restart and LO drive
if cycle

  * largest collector-emitter voltage of every npn13G2 from the restart on the stored code
  let vce_max_v = 0
  let vce_pair_p = v(xdut.tp) - v(xdut.e)
  let vce_pair_n = v(xdut.tn) - v(xdut.e)
  let vce_buf_p = v(lop) - v(xdut.xbuf.e)
  let vce_buf_n = v(lon) - v(xdut.xbuf.e)
  let vce_det = v(vdd) - v(xdut.vdet)
  let vce_rep = v(vdd) - v(xdut.vrep)
  foreach node vce_pair_p vce_pair_n vce_buf_p vce_buf_n vce_det vce_rep
    meas tran vce_one max $node from=$&t_en
    if vce_one gt vce_max_v
      let vce_max_v = vce_one
    end
  end
  let vce_xb4u0 = abs(v(xdut.xcore.xbank.xb4u0.a) - v(xdut.xcore.xbank.xb4u0.b))
  let vce_xb4u1 = abs(v(xdut.xcore.xbank.xb4u1.a) - v(xdut.xcore.xbank.xb4u1.b))
  let vce_xb4u2 = abs(v(xdut.xcore.xbank.xb4u2.a) - v(xdut.xcore.xbank.xb4u2.b))
  let vce_xb4u3 = abs(v(xdut.xcore.xbank.xb4u3.a) - v(xdut.xcore.xbank.xb4u3.b))
  let vce_xb4u4 = abs(v(xdut.xcore.xbank.xb4u4.a) - v(xdut.xcore.xbank.xb4u4.b))
  let vce_xb4u5 = abs(v(xdut.xcore.xbank.xb4u5.a) - v(xdut.xcore.xbank.xb4u5.b))
  let vce_xb4u6 = abs(v(xdut.xcore.xbank.xb4u6.a) - v(xdut.xcore.xbank.xb4u6.b))
  let vce_xb4u7 = abs(v(xdut.xcore.xbank.xb4u7.a) - v(xdut.xcore.xbank.xb4u7.b))
  let vce_xb4u8 = abs(v(xdut.xcore.xbank.xb4u8.a) - v(xdut.xcore.xbank.xb4u8.b))
  let vce_xb4u9 = abs(v(xdut.xcore.xbank.xb4u9.a) - v(xdut.xcore.xbank.xb4u9.b))
  let vce_xb4u10 = abs(v(xdut.xcore.xbank.xb4u10.a) - v(xdut.xcore.xbank.xb4u10.b))
  let vce_xb4u11 = abs(v(xdut.xcore.xbank.xb4u11.a) - v(xdut.xcore.xbank.xb4u11.b))
  let vce_xb4u12 = abs(v(xdut.xcore.xbank.xb4u12.a) - v(xdut.xcore.xbank.xb4u12.b))
  let vce_xb4u13 = abs(v(xdut.xcore.xbank.xb4u13.a) - v(xdut.xcore.xbank.xb4u13.b))
  let vce_xb4u14 = abs(v(xdut.xcore.xbank.xb4u14.a) - v(xdut.xcore.xbank.xb4u14.b))
  let vce_xb4u15 = abs(v(xdut.xcore.xbank.xb4u15.a) - v(xdut.xcore.xbank.xb4u15.b))
  let vce_xb3u0 = abs(v(xdut.xcore.xbank.xb3u0.a) - v(xdut.xcore.xbank.xb3u0.b))
  let vce_xb3u1 = abs(v(xdut.xcore.xbank.xb3u1.a) - v(xdut.xcore.xbank.xb3u1.b))
  let vce_xb3u2 = abs(v(xdut.xcore.xbank.xb3u2.a) - v(xdut.xcore.xbank.xb3u2.b))
  let vce_xb3u3 = abs(v(xdut.xcore.xbank.xb3u3.a) - v(xdut.xcore.xbank.xb3u3.b))
  let vce_xb3u4 = abs(v(xdut.xcore.xbank.xb3u4.a) - v(xdut.xcore.xbank.xb3u4.b))
  let vce_xb3u5 = abs(v(xdut.xcore.xbank.xb3u5.a) - v(xdut.xcore.xbank.xb3u5.b))
  let vce_xb3u6 = abs(v(xdut.xcore.xbank.xb3u6.a) - v(xdut.xcore.xbank.xb3u6.b))
  let vce_xb3u7 = abs(v(xdut.xcore.xbank.xb3u7.a) - v(xdut.xcore.xbank.xb3u7.b))
  let vce_xb2u0 = abs(v(xdut.xcore.xbank.xb2u0.a) - v(xdut.xcore.xbank.xb2u0.b))
  let vce_xb2u1 = abs(v(xdut.xcore.xbank.xb2u1.a) - v(xdut.xcore.xbank.xb2u1.b))
  let vce_xb2u2 = abs(v(xdut.xcore.xbank.xb2u2.a) - v(xdut.xcore.xbank.xb2u2.b))
  let vce_xb2u3 = abs(v(xdut.xcore.xbank.xb2u3.a) - v(xdut.xcore.xbank.xb2u3.b))
  let vce_xb1u0 = abs(v(xdut.xcore.xbank.xb1u0.a) - v(xdut.xcore.xbank.xb1u0.b))
  let vce_xb1u1 = abs(v(xdut.xcore.xbank.xb1u1.a) - v(xdut.xcore.xbank.xb1u1.b))
  let vce_xb0u0 = abs(v(xdut.xcore.xbank.xb0u0.a) - v(xdut.xcore.xbank.xb0u0.b))
  foreach node vce_xb4u0 vce_xb4u1 vce_xb4u2 vce_xb4u3 vce_xb4u4 vce_xb4u5 vce_xb4u6 vce_xb4u7 vce_xb4u8 vce_xb4u9 vce_xb4u10 vce_xb4u11 vce_xb4u12 vce_xb4u13 vce_xb4u14 vce_xb4u15 vce_xb3u0 vce_xb3u1 vce_xb3u2 vce_xb3u3 vce_xb3u4 vce_xb3u5 vce_xb3u6 vce_xb3u7 vce_xb2u0 vce_xb2u1 vce_xb2u2 vce_xb2u3 vce_xb1u0 vce_xb1u1 vce_xb0u0
    meas tran vce_one max $node from=$&t_en
    if vce_one gt vce_max_v
      let vce_max_v = vce_one
    end
  end
  foreach node xdut.xcore.xbank.xb4u0.a xdut.xcore.xbank.xb4u0.b xdut.xcore.xbank.xb4u1.a xdut.xcore.xbank.xb4u1.b xdut.xcore.xbank.xb4u2.a xdut.xcore.xbank.xb4u2.b xdut.xcore.xbank.xb4u3.a xdut.xcore.xbank.xb4u3.b xdut.xcore.xbank.xb4u4.a xdut.xcore.xbank.xb4u4.b xdut.xcore.xbank.xb4u5.a xdut.xcore.xbank.xb4u5.b xdut.xcore.xbank.xb4u6.a xdut.xcore.xbank.xb4u6.b xdut.xcore.xbank.xb4u7.a xdut.xcore.xbank.xb4u7.b xdut.xcore.xbank.xb4u8.a xdut.xcore.xbank.xb4u8.b xdut.xcore.xbank.xb4u9.a xdut.xcore.xbank.xb4u9.b xdut.xcore.xbank.xb4u10.a xdut.xcore.xbank.xb4u10.b xdut.xcore.xbank.xb4u11.a xdut.xcore.xbank.xb4u11.b xdut.xcore.xbank.xb4u12.a xdut.xcore.xbank.xb4u12.b xdut.xcore.xbank.xb4u13.a xdut.xcore.xbank.xb4u13.b xdut.xcore.xbank.xb4u14.a xdut.xcore.xbank.xb4u14.b xdut.xcore.xbank.xb4u15.a xdut.xcore.xbank.xb4u15.b xdut.xcore.xbank.xb3u0.a xdut.xcore.xbank.xb3u0.b xdut.xcore.xbank.xb3u1.a xdut.xcore.xbank.xb3u1.b xdut.xcore.xbank.xb3u2.a xdut.xcore.xbank.xb3u2.b xdut.xcore.xbank.xb3u3.a xdut.xcore.xbank.xb3u3.b xdut.xcore.xbank.xb3u4.a xdut.xcore.xbank.xb3u4.b xdut.xcore.xbank.xb3u5.a xdut.xcore.xbank.xb3u5.b xdut.xcore.xbank.xb3u6.a xdut.xcore.xbank.xb3u6.b xdut.xcore.xbank.xb3u7.a xdut.xcore.xbank.xb3u7.b xdut.xcore.xbank.xb2u0.a xdut.xcore.xbank.xb2u0.b xdut.xcore.xbank.xb2u1.a xdut.xcore.xbank.xb2u1.b xdut.xcore.xbank.xb2u2.a xdut.xcore.xbank.xb2u2.b xdut.xcore.xbank.xb2u3.a xdut.xcore.xbank.xb2u3.b xdut.xcore.xbank.xb1u0.a xdut.xcore.xbank.xb1u0.b xdut.xcore.xbank.xb1u1.a xdut.xcore.xbank.xb1u1.b xdut.xcore.xbank.xb0u0.a xdut.xcore.xbank.xb0u0.b
    meas tran vce_one max v($node) from=$&t_en
    if vce_one gt vce_max_v
      let vce_max_v = vce_one
    end
  end
  echo "vce_max_v = $&vce_max_v"
  let env = abs(vd)
  let a90 = 0.9 * amp
  meas tran t_90 when env=$&a90 rise=1 td=$&t_en
  let startup_ns = (t_90 - t_en) * 1e9
  let vlo = v(lop) - v(lon)
  meas tran lo_max max vlo from=$&t_first to=$&t_last
  meas tran lo_min min vlo from=$&t_first to=$&t_last
  let buf_vpp_mv = 1000 * (lo_max - lo_min)
  echo "startup_ns = $&startup_ns"
  echo "buf_vpp_mv = $&buf_vpp_mv"
end
rusage time
.endc
