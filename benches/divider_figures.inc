.control
save v(frame) v(xdiv.rst) v(vdd) i(vsupdiv) v(nfin) v(nratio) v(en)
run

* CONSTANTS
let vhalf = v(vdd)[0]/2
let fin = v(nfin)[0]*1e9
let ratio = v(nratio)[0]
meas tran t_en when v(en)=vhalf rise=1

* FRAME EDGES
* the first rise leaves the output flop's reset state, so the periods are taken from the second rise on
* Rises after enable are counted first, and only those that exist are measured, so no measure fails.
let tend = time[length(time) - 1]
let npts = length(time)
let above = v(frame) gt vhalf
let after = time gt t_en
let up = above[1,npts-1]*(1 - above[0,npts-2])*after[1,npts-1]
let rises = mean(up)*length(up)
let r2 = 0
let r3 = 0
let r4 = 0
if rises > 1.5
  meas tran r2 when v(frame)=vhalf rise=2 td=t_en
end
if rises > 2.5
  meas tran r3 when v(frame)=vhalf rise=3 td=t_en
end
if rises > 3.5
  meas tran r4 when v(frame)=vhalf rise=4 td=t_en
  meas tran f2 when v(frame)=vhalf fall=1 td=r2
  meas tran f3 when v(frame)=vhalf fall=1 td=r3
end

* COUNT
* the period farthest from the ratio, signed, and the mean
* With too few edges the one measured period is given if it is wrong, else 64, the counter's wrap,
* so a stalled or miscounting divider always fails.
if r4 > 0
  let e2 = (r3 - r2)*fin - ratio
  let e3 = (r4 - r3)*fin - ratio
  let ratio_error = e2
  if abs(e3) > abs(ratio_error)
    let ratio_error = e3
  end
  let ratio_mean_error = (r4 - r2)*fin/2 - ratio
else
  echo "too few frame edges before the end of the run"
  let ratio_error = 64
  if r3 > 0
    let e2 = (r3 - r2)*fin - ratio
    if abs(e2) > 0.01
      let ratio_error = e2
    end
  end
  let ratio_mean_error = ratio_error
end

* DUTY
* the measured period farthest from 50%
let duty_pct = 0
if r4 > 0
  let d2 = 100*(f2 - r2)/(r3 - r2)
  let d3 = 100*(f3 - r3)/(r4 - r3)
  let duty_pct = d2
  if abs(d3 - 50) > abs(duty_pct - 50)
    let duty_pct = d3
  end
end

* RESET PULSE
* the pulses behind the second frame fall and the third frame rise, one from each word at odd N
let reset_ps = 0
if r4 > 0
  meas tran sr1 when v(xdiv.rst)=vhalf rise=1 td=r2
  meas tran sf1 when v(xdiv.rst)=vhalf fall=1 td=sr1
  meas tran sr2 when v(xdiv.rst)=vhalf rise=1 td=f2
  meas tran sf2 when v(xdiv.rst)=vhalf fall=1 td=sr2
  let reset_ps = min(sf1 - sr1, sf2 - sr2)*1e12
end

* POWER
let div_power_uw = 0
if r4 > 0
  meas tran idiv avg i(vsupdiv) from=r2 to=r4
  let div_power_uw = -idiv*v(vdd)[0]*1e6
end

print ratio_error ratio_mean_error
* figures whose edges are missing are left out, so their rows fail as unmeasured
if r4 > 0
  print duty_pct reset_ps div_power_uw
end
.endc
