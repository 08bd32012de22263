KOKUM dac_settle: tail current at each strobe of a search against its settled value
.include $ROOT/benches/kokum_iref.sp
.include $ROOT/build/cells/kokum_pair.spice
.include $ROOT/build/cells/kokum_dac.spice
.csparam vdd_value={vdd}
.options method=gear reltol=1e-4

* With EN low the pair carries no current, and at slow, -20 C the npn13G2 self-heating term then
* returns NaN and the transient's operating point fails. A 1 TOhm shunt on every node lets it
* converge and moves no current by more than a few pA.
.options rshunt=1e12

* With KLU some settled operating points at slow, 85 C and fast, -20 C fail or settle with no
* tail current, so this bench keeps Sparse
.options sparse

* supply through its bond wire resistance
vsup vsup 0 {vdd}
rsup vsup vdd 0.5
cdec vdd 0 1n

* reference current with its source's output resistance
xiref vdd iref kokum_iref_source

* VB generator as in the oscillator fixture
ivb vdd vbg 250u
xrvb vbg vbq 0 rppd w=1e-6 l=4.0e-6 m=1 b=0
xqvb vbq vbq 0 0 npn13G2 Nx=1
rvb vbg vb 1k
cvb vb 0 10p

* replica target
vtgts vtgts 0 {vdd+0.25}
rtgt vtgts vtgt 1k
ctgt vtgt 0 10p

* tank nodes held at VDD, as the coil holds them without oscillation
rtp vdd tp 1
rtn vdd tn 1

* search on the pins: the logic's codes land 1 ns after its falling edges, EN with 0111 at
* 2.25 ns, the first trial is strobed 3.5 ns later and each later code 1.5 ns after it lands
* code      0111  0011  0101  0100  0111  1111  0000
* applied   2.25  8.25  12.25 16.25 20.25 24.25 28.25
* strobed   5.75  9.75  13.75 17.75 21.75 25.75 29.75
* The dc values are zero here and are set for each code's operating point.
vens ens 0 dc 0 pwl(0 0 2.25n 0 2.27n {vdd})
vt3s t3s 0 dc 0 pwl(0 0 24.25n 0 24.27n {vdd} 28.25n {vdd} 28.27n 0)
vt2s t2s 0 dc 0 pwl(0 0 2.25n 0 2.27n {vdd} 8.25n {vdd} 8.27n 0 12.25n 0 12.27n {vdd} 28.25n {vdd} 28.27n 0)
vt1s t1s 0 dc 0 pwl(0 0 2.25n 0 2.27n {vdd} 12.25n {vdd} 12.27n 0 20.25n 0 20.27n {vdd} 28.25n {vdd} 28.27n 0)
vt0s t0s 0 dc 0 pwl(0 0 2.25n 0 2.27n {vdd} 16.25n {vdd} 16.27n 0 20.25n 0 20.27n {vdd} 28.25n {vdd} 28.27n 0)
ren ens en 1k
rt3 t3s t3 1k
rt2 t2s t2 1k
rt1 t1s t1 1k
rt0 t0s t0 1k

* pair holding E, with an ammeter on the DAC's output
xpair tp tn e vb 0 kokum_pair
vtail e etail 0
xdac etail iref en t3 t2 t1 t0 nbias vdd 0 kokum_dac

* every other mirror on NBIAS, in its own cell
xdet tp tn vtgt nbias en vdet vrep vdd 0 kokum_det
xbuf tp tn nbias en lop lon vdd 0 kokum_buf
rlop lop 0 1meg
rlon lon 0 1meg

.save i(vtail) v(nbias) v(e)

.control
set noaskquit

* Apply the VBIC qco workaround of the transient benches to every npn13G2 here
.include $ROOT/build/bench/dac_settle_npn.sp

* Settle each code of the search in its own operating point
let codes = vector(7)
let codes[0] = 7
let codes[1] = 3
let codes[2] = 5
let codes[3] = 4
let codes[4] = 7
let codes[5] = 15
let codes[6] = 0
let settled = vector(16) * 0
let settled_nbias = 0
let en_dc = vdd_value
alter vens dc = $&en_dc
let k = 0
while k < 7
  let code = codes[k]
  if settled[code] = 0
    let v3 = vdd_value * floor(code / 8)
    let v2 = vdd_value * (floor(code / 4) - 2 * floor(code / 8))
    let v1 = vdd_value * (floor(code / 2) - 2 * floor(code / 4))
    let v0 = vdd_value * (code - 2 * floor(code / 2))
    alter vt3s dc = $&v3
    alter vt2s dc = $&v2
    alter vt1s dc = $&v1
    alter vt0s dc = $&v0
    echo "dac_settle: operating point at code {$&code}"
    op
    let tail_now = i(vtail)
    let nbias_now = v(nbias)
    set op_plot = $curplot
    setplot const
    let settled[code] = {$op_plot}.tail_now
    let settled_nbias = {$op_plot}.nbias_now
  end
  let k = k + 1
end
alter vens dc = 0
alter vt3s dc = 0
alter vt2s dc = 0
alter vt1s dc = 0
alter vt0s dc = 0

* Run the search and the hold after it
echo "dac_settle: transient of the search"
let points = 0
tran 5p 45n 0 20p
rusage time
let points = length(time)
if points < 1000
  echo "dac_settle: the transient stopped early"
  quit 1
end
linearize i(vtail) v(nbias)

* Compare the current at each strobe with its code's operating point
let worst = 0
let k = 0
while k < 7
  let n = k + 1
  let code = codes[k]
  let reference = settled[code]
  if reference < 1e-3
    echo "dac_settle: code {$&code} settles to no tail current"
    quit 1
  end
  let index = 1150 + 800 * k
  let i_now = i(vtail)[index]
  let v_now = v(nbias)[index]
  let i_ma = 1000 * i_now
  let ref_ma = 1000 * reference
  let err = 100 * (i_now - reference) / reference
  echo "strobe{$&n}_code = {$&code}"
  echo "strobe{$&n}_ma = {$&i_ma}"
  echo "strobe{$&n}_settled_ma = {$&ref_ma}"
  echo "strobe{$&n}_err_pct = {$&err}"
  echo "strobe{$&n}_nbias_v = {$&v_now}"
  if abs(err) > worst
    let worst = abs(err)
  end
  let k = k + 1
end

* Check the end of the hold against the last code's operating point
let i_end = i(vtail)[length(i(vtail)) - 1]
let hold_err = 100 * (i_end - settled[0]) / settled[0]
echo "code0_settled_nbias_v = {$&settled_nbias}"
echo "hold_err_pct = {$&hold_err}"
echo "settle_err_pct = {$&worst}"
.endc
.end
