* KOKUM band code pins
* A bench sets band; each pin is driven through 1 kOhm.

* hold the code at its value for DC and AC, raised after t = 0 in a transient
* because a saturated npn13G2 cannot start one
.param b4={floor(band/16)} b3={floor(band/8)-2*floor(band/16)} b2={floor(band/4)-2*floor(band/8)}
.param b1={floor(band/2)-2*floor(band/4)} b0={band-2*floor(band/2)}
vb4s b4s 0 dc {vdd*b4} pwl(0 0 20p 0 40p {vdd*b4})
vb3s b3s 0 dc {vdd*b3} pwl(0 0 20p 0 40p {vdd*b3})
vb2s b2s 0 dc {vdd*b2} pwl(0 0 20p 0 40p {vdd*b2})
vb1s b1s 0 dc {vdd*b1} pwl(0 0 20p 0 40p {vdd*b1})
vb0s b0s 0 dc {vdd*b0} pwl(0 0 20p 0 40p {vdd*b0})
rb4 b4s b4 1k
rb3 b3s b3 1k
rb2 b2s b2 1k
rb1 b1s b1 1k
rb0 b0s b0 1k
