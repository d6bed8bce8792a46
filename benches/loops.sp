budiv amplifier loops bench

.param inject=0

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
iib vdd ibias dc 20u
xbias vdd 0 ibias en ib_cp ib_vco budiv_bias
* the VCO converter's input diode stands in on ib_vco
XMLV ib_vco ib_vco 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* STATIC PINS
ven en0 0 {vdd}
ren en0 en 50
vband band0 0 {band*vdd}
rband band0 band 50

* PUMP BETWEEN PULSES
* Both switches are off, as for all but the reset pulse of each reference cycle, and the loop
* holds vctrl, so the filter on out carries no part of the balancer loop
vup up0 0 0
rup up0 up 50
vupb upb0 0 {vdd}
rupb upb0 upb 50
vdn dn0 0 0
rdn dn0 dn 50
vdnb dnb0 0 {vdd}
rdnb dnb0 dnb 50
vvc out 0 {vctrl}
* the filter with the larger unit count of each band, 3 in the low band and 6 in the high band
vu2 u2src 0 {vdd}
ru2 u2src unit2 1k
vu3 u3src 0 {band*vdd}
ru3 u3src unit3 1k
ru4 u3src unit4 1k
ru5 u3src unit5 1k
xlf out 0 unit2 unit3 unit4 unit5 budiv_lf

* BALANCER LOOP OPENED AT VBAL
* The balancer is the macro's only feedback amplifier loop. budiv_bias is open mirrors,
* and the VCO converter is an open degenerated pair with a replica reference leg.
* budiv_cp wired as in its own subcircuit, with the injection between the amplifier's output and the trim gates.
* Tian's two runs, a series voltage and then a shunt current, give the return ratio with both loadings kept.
xcore vdd 0 up upb dn dnb band en ib_cp out x vbal_gate budiv_cp_core
xbal vdd 0 ib_cp x out vbal_amp budiv_cp_bal
vinj vbal_gate vbal_amp dc 0 ac {1-inject}
iinj 0 vbal_amp dc 0 ac {inject}

* CLOSED COPY
* budiv_cp itself on the same out, with its own bias, so that the bench's wiring of the two halves is checked against it
iib2 vdd ibias2 dc 20u
xbias2 vdd 0 ibias2 en ib_cp2 ib_vco2 budiv_bias
XMLV2 ib_vco2 ib_vco2 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcp vdd 0 up upb dn dnb band en ib_cp2 out budiv_cp

.control
save v(vbal_gate) v(vbal_amp) i(vinj) v(x) v(out) v(xcp.x) v(xcp.vbal)

* OPERATING POINT
op
let balance_mv = (v(x)-v(out))*1e3
let wiring_mv = max(abs(v(x)-v(xcp.x)),abs(v(vbal_amp)-v(xcp.vbal)))*1e3
let vbal_v = v(vbal_amp)
print balance_mv wiring_mv vbal_v

* VOLTAGE INJECTION
ac dec 40 10 10g
let tv = -v(vbal_amp)/v(vbal_gate)

* CURRENT INJECTION
alterparam inject=1
reset
ac dec 40 10 10g
let forward = -i(vinj)
let returned = forward-1
let ti = -returned/forward

* RETURN RATIO
let t = (ac1.tv*ti-1)/(ac1.tv+ti+2)
let t_db = db(t)
let t_deg = cph(t)*180/pi
let dc_gain_db = t_db[0]
let dc_phase_deg = t_deg[0]
print dc_gain_db dc_phase_deg

* PHASE MARGIN
* A loop that is positive feedback at DC has no margin, and prints zero so that its row fails
if real(t[0]) > 0
  meas ac ugf_balancer when t_db=0 fall=1
  meas ac phase_at_ugf find t_deg at=ugf_balancer
  let pm_balancer_deg = 180+phase_at_ugf-360*floor((dc_phase_deg+180)/360)
  let ugf_balancer_mhz = ugf_balancer/1e6
  let pm_deg = pm_balancer_deg
  print pm_balancer_deg ugf_balancer_mhz pm_deg
else
  echo "balancer loop is positive feedback at DC"
  let pm_deg = 0
  print pm_deg
end
.endc

.end
