KOKUM bank_dc: supply current of the bank at band codes 12 and 31
.param band=12
.csparam vdd_value={vdd}
.include $ROOT/build/cells/kokum_ssap.spice
.include $ROOT/spice/kokum_bank.sp

* supply and tank nodes at VDD, as the coil holds them
vsup vsup 0 {vdd}
rsup vsup vdd 0.5
cdec vdd 0 1n
rtp vdd tp 1
rtn vdd tn 1

* band code through the pins' source resistance
.param b4={floor(band/16)} b3={floor(band/8)-2*floor(band/16)} b2={floor(band/4)-2*floor(band/8)}
.param b1={floor(band/2)-2*floor(band/4)} b0={band-2*floor(band/2)}
vb4 b4s 0 {vdd*b4}
vb3 b3s 0 {vdd*b3}
vb2 b2s 0 {vdd*b2}
vb1 b1s 0 {vdd*b1}
vb0 b0s 0 {vdd*b0}
rb4 b4s b4 1k
rb3 b3s b3 1k
rb2 b2s b2 1k
rb1 b1s b1 1k
rb0 b0s b0 1k
xbank tp tn b4 b3 b2 b1 b0 vdd 0 kokum_bank

.control
op
let bank_ma = -1000 * i(vsup)
echo "bank_ma = $&bank_ma"
alter vb4 dc = $&vdd_value
alter vb3 dc = $&vdd_value
alter vb2 dc = $&vdd_value
alter vb1 dc = $&vdd_value
alter vb0 dc = $&vdd_value
op
let bank31_ma = -1000 * i(vsup)
echo "bank31_ma = $&bank31_ma"
.endc
.end
