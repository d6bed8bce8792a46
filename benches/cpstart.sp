budiv pump start bench

* band comes from the row, so the deck sets no default that would override it

* SUPPLY AND PINS
* en is low at the operating point, so every node starts from its disabled state, and rises at 20 ns
vsup vdd 0 {vdd}
ven en0 0 pwl(0 0 20n 0 20.1n {vdd})
ren en0 en 50
vband band0 0 {band*vdd}
rband band0 band 50
vhigh high0 0 {vdd}
rhigh high0 high 50
vlow low0 0 0
rlow low0 low 50

* UP HELD ON
* one pump with its own bias for each output level, so that each starts as it does in the macro
vou3 ou3 0 0.3
xcpu3 vdd 0 high low low high band en ibu3 ou3 budiv_cp
iibu3 vdd ibiasu3 dc 20u
xbiasu3 vdd 0 ibiasu3 en ibu3 ivu3 budiv_bias
XMLVU3 ivu3 ivu3 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

vou5 ou5 0 0.5
xcpu5 vdd 0 high low low high band en ibu5 ou5 budiv_cp
iibu5 vdd ibiasu5 dc 20u
xbiasu5 vdd 0 ibiasu5 en ibu5 ivu5 budiv_bias
XMLVU5 ivu5 ivu5 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

vou7 ou7 0 0.75
xcpu7 vdd 0 high low low high band en ibu7 ou7 budiv_cp
iibu7 vdd ibiasu7 dc 20u
xbiasu7 vdd 0 ibiasu7 en ibu7 ivu7 budiv_bias
XMLVU7 ivu7 ivu7 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* DN HELD ON
vod3 od3 0 0.3
xcpd3 vdd 0 low high high low band en ibd3 od3 budiv_cp
iibd3 vdd ibiasd3 dc 20u
xbiasd3 vdd 0 ibiasd3 en ibd3 ivd3 budiv_bias
XMLVD3 ivd3 ivd3 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

vod5 od5 0 0.5
xcpd5 vdd 0 low high high low band en ibd5 od5 budiv_cp
iibd5 vdd ibiasd5 dc 20u
xbiasd5 vdd 0 ibiasd5 en ibd5 ivd5 budiv_bias
XMLVD5 ivd5 ivd5 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

vod7 od7 0 0.75
xcpd7 vdd 0 low high high low band en ibd7 od7 budiv_cp
iibd7 vdd ibiasd7 dc 20u
xbiasd7 vdd 0 ibiasd7 en ibd7 ivd7 budiv_bias
XMLVD7 ivd7 ivd7 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
set num_threads=1
save i(vou3) i(vou5) i(vou7) i(vod3) i(vod5) i(vod7)

* 1.5 us after en, so that a balancer that needs a microsecond is still seen moving
tran 0.5n 1520n
let ten = 20.05n

* SETTLED VALUES
* mean of the last 50 ns, and the same 500 ns earlier to show that the currents have stopped moving
meas tran u3_end avg i(vou3) from=1470n to=1520n
meas tran u5_end avg i(vou5) from=1470n to=1520n
meas tran u7_end avg i(vou7) from=1470n to=1520n
meas tran d3_end avg i(vod3) from=1470n to=1520n
meas tran d5_end avg i(vod5) from=1470n to=1520n
meas tran d7_end avg i(vod7) from=1470n to=1520n
meas tran u3_early avg i(vou3) from=970n to=1020n
meas tran u5_early avg i(vou5) from=970n to=1020n
meas tran u7_early avg i(vou7) from=970n to=1020n
meas tran d3_early avg i(vod3) from=970n to=1020n
meas tran d5_early avg i(vod5) from=970n to=1020n
meas tran d7_early avg i(vod7) from=970n to=1020n
let iup_ua = abs(u5_end)*1e6
let idn_ua = abs(d5_end)*1e6
print iup_ua idn_ua

* DRIFT
let drift = abs(u3_early/u3_end-1)
let drift = max(drift, abs(u5_early/u5_end-1))
let drift = max(drift, abs(u7_early/u7_end-1))
let drift = max(drift, abs(d3_early/d3_end-1))
let drift = max(drift, abs(d5_early/d5_end-1))
let drift = max(drift, abs(d7_early/d7_end-1))
let drift_pct = drift*100
print drift_pct

* WORST ERROR
* largest relative error of the six currents at each time point
let worst = abs(i(vou3)/u3_end-1)
let e = abs(i(vou5)/u5_end-1)
let worst = (worst+e+abs(worst-e))/2
let e = abs(i(vou7)/u7_end-1)
let worst = (worst+e+abs(worst-e))/2
let e = abs(i(vod3)/d3_end-1)
let worst = (worst+e+abs(worst-e))/2
let e = abs(i(vod5)/d5_end-1)
let worst = (worst+e+abs(worst-e))/2
let e = abs(i(vod7)/d7_end-1)
let worst = (worst+e+abs(worst-e))/2

* START TIME
* the last point after en rises at which any current is more than 2% from its settled value. Currents still
* moving 1 us after en leave start_ns undefined, so the print fails and the run fails with it.
let after = time-ten
let outside = (worst gt 0.02)*(after gt 0)
let last_ns = vecmax(outside*after)*1e9
if drift_pct < 0.5
  let start_ns = last_ns
else
  echo "pump currents still move by more than 0.5% from 1 us to 1.5 us after en"
end
print start_ns
.endc

.end
