KOKUM det_mm: detector and comparator error at the target amplitude
.include $ROOT/benches/kokum_iref.sp
.csparam vdd_value={vdd}
.options method=gear reltol=1e-4

* supply through its bond wire resistance
vsup vsup 0 {vdd}
rsup vsup vdd 0.5
cdec vdd 0 1n

* NBIAS from a diode matched to the DAC's reference, fed by IREF
xiref vdd nbias kokum_iref_source
xmref nbias nbias 0 0 sg13_lv_nmos w=20u l=0.5u ng=4 m=1

* tank at the target, 0.5 V differential peak at 60 GHz around VDD, 75 Ohm a side
vtps tps 0 sin({vdd} 0.25 60g)
vtns tns 0 sin({vdd} -0.25 60g)
rtp tps tp 75
rtn tns tn 75

* replica target, shifted by the search below
vtgts vtgts 0 {vdd+0.25}
rtgt vtgts vtgt 1k
ctgt vtgt 0 10p

* enable and comparator strobe, falling edges at 0.25 ns past each whole nanosecond
vens ens 0 {vdd}
ren ens en 1k
vclks clks 0 pulse({vdd} 0 0.24n 20p 20p 0.48n 1n)
rclk clks clk 1k

xdet tp tn vtgt nbias en vdet vrep vdd 0 kokum_det
xcmp vdet vrep clk cmp vdd 0 kokum_cmp
ccmp cmp 0 3f

.save v(vdet) v(vrep) v(cmp) v(vdd)

.control
set noaskquit

* Apply the VBIC qco workaround of the transient benches to every npn13G2 here
.include $ROOT/build/bench/det_mm_npn.sp

* Settle at the nominal target and read the detector error over the last nanosecond
echo "det_mm: nominal target"
let points = 0
tran 0.4p 2.8n 0 0.4p
rusage time
let points = length(time)
if points < 1000
  echo "det_mm: the transient stopped early"
  quit 1
end
linearize v(vdet) v(vrep) v(cmp) v(vdd)
let det_err = 1000 * mean(v(vdet)[3250,5750] - v(vrep)[3250,5750])
echo "det_err_mv = {$&det_err}"

* Read the decision of the strobe at 1.75 ns just before the rising edge at 2.75 ns, where the
* logic captures it
let level = v(cmp)[6750] / v(vdd)[6750]
if level gt 0.1 and level lt 0.9
  echo "det_mm: CMP between the rails at the nominal target"
  quit 1
end

* Bisect the VTGT shift that flips the decision, in mV, starting from the nominal decision.
* A 1 reads the tank at or above target, which a low VTGT gives. The search state is kept in
* shell variables, since each transient opens a new plot.
set edge = 64
if level gt 0.5
  set low = 0
  set high = $edge
  set low_known = 1
  set high_known = 0
else
  set low = -$edge
  set high = 0
  set low_known = 0
  set high_known = 1
end
set step = 0
while $step < 7
  set run = 1
  if $step < 6
    let shift = ($low + $high) / 2
  else
    set run = 0
    if $low_known = 0
      let shift = $low
      set run = 1
    end
    if $high_known = 0
      let shift = $high
      set run = 1
    end
  end
  if $run = 0
    break
  end
  set shift_mv = "$&shift"
  let target = vdd_value + 0.25 + shift / 1000
  alter vtgts dc = $&target
  echo "det_mm: VTGT shift $shift_mv mV"
  let points = 0
  tran 0.4p 2.8n 0 0.4p
  rusage time
  let points = length(time)
  if points < 1000
    echo "det_mm: the transient stopped early"
    quit 1
  end
  linearize v(cmp) v(vdd)
  let level = v(cmp)[6750] / v(vdd)[6750]

  * A decision still between the rails a cycle after its strobe sits on the trip point
  if level gt 0.1 and level lt 0.9
    echo "det_mm: CMP between the rails at a VTGT shift of $shift_mv mV, taken as the trip point"
    set low = $shift_mv
    set high = $shift_mv
    break
  end
  if $step = 6
    if level gt 0.5
      if $shift_mv > 0
        echo "det_mm: the decision does not flip below +$edge mV"
        quit 1
      end
    else
      if $shift_mv < 0
        echo "det_mm: the decision does not flip above -$edge mV"
        quit 1
      end
    end
  else
    if level gt 0.5
      set low = $shift_mv
      set low_known = 1
    else
      set high = $shift_mv
      set high_known = 1
    end
  end
  let next = $step + 1
  set step = "$&next"
end

* Report the error at the detector's output; positive reads the tank low, so the loop settles high
let trip_err = -($low + $high) / 2
echo "trip_err_mv = {$&trip_err}"
.endc
.end
