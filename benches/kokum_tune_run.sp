* KOKUM tuning run
* The oscillator at a fixed band, VTUNE and tail code. A bench sets band, vtune and tail.

.include $ROOT/benches/kokum_fixture.sp

* tank noise: 4kT/Rp of about 150 ohm over the 100 GHz of a 5 ps draw, seeded
inoise xdut.tp xdut.tn dc 0 trrandom(2 5p 0 3u 0)

* tail code and enable
.include $ROOT/benches/kokum_tail.sp
vens ens 0 pwl(0 0 50p 0 70p {vdd})
ren ens en 1k

.options method=trap reltol=1e-3
.tran 0.75p 3n
.control
save v(xdut.tp) v(xdut.tn)
run
let vd = v(xdut.tp) - v(xdut.tn)
meas tran t_first when vd=0 rise=1 td=2.4n
meas tran t_last when vd=0 rise=21 td=2.4n
meas tran vd_max max vd from=$&t_first to=$&t_last
meas tran vd_min min vd from=$&t_first to=$&t_last
let amp_v = (vd_max - vd_min) / 2
let f_ghz = 20 / (t_last - t_first) / 1e9
echo "amp_v = $&amp_v"

* a tank that only rings on its noise gives no frequency
if amp_v gt 0.1
  echo "f_ghz = $&f_ghz"
else
  echo "no oscillation: amplitude $&amp_v V"
end
rusage time
.endc
