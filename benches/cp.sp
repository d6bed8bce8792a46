* BUDIV charge pump: up/down mismatch, aligned net charge, idle leakage, reset pulse

.param band=0
.param upon=1
.param dnon=0

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
iib vdd ibias dc 20u
xbias vdd 0 ibias en ib_cp ib_vco budiv_bias
* The VCO converter's input diode stands in on ib_vco
XMLV ib_vco ib_vco 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* STATIC PINS
ven en0 0 {vdd}
ren en0 en 50
vband band0 0 {band*vdd}
rband band0 band 50

* PUMP WITH STATIC UP AND DN
* upon and dnon select up held on, dn held on, or both off for leakage
vup up0 0 {upon*vdd}
rup up0 up 50
vupb upb0 0 {(1-upon)*vdd}
rupb upb0 upb 50
vdn dn0 0 {dnon*vdd}
rdn dn0 dn 50
vdnb dnb0 0 {(1-dnon)*vdd}
rdnb dnb0 dnb 50
vout out 0 0.5
xcp vdd 0 up upb dn dnb band en ib_cp out budiv_cp

* DETECTOR AND PUMP WITH ALIGNED EDGES
* ref and fb share one 25 MHz edge, so only the reset pulse drives the pump
vclk clk0 0 pulse(0 {vdd} 5n 100p 100p 19.9n 40n)
rref clk0 ref 50
rfb clk0 fb 50
xpfd vdd 0 ref fb en upa upba dna dnba budiv_pfd
vouta outa 0 0.5
xcpa vdd 0 upa upba dna dnba band en ib_cp2 outa budiv_cp
iib2 vdd ibias2 dc 20u
xbias2 vdd 0 ibias2 en ib_cp2 ib_vco2 budiv_bias
XMLV2 ib_vco2 ib_vco2 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
save i(vout) i(vouta) v(upa) v(dna) v(vdd)

* MISMATCH
dc vout 0.3 0.75 0.01
let iup = i(vout)
alterparam upon=0
alterparam dnon=1
reset
dc vout 0.3 0.75 0.01
let idn = -i(vout)
let mismatch = 100*abs(dc1.iup-idn)/((dc1.iup+idn)/2)
let mismatch_pct = vecmax(mismatch)
let iup_ua = dc1.iup[20]*1e6
let idn_ua = idn[20]*1e6
print mismatch_pct iup_ua idn_ua

* LEAKAGE
alterparam dnon=0
reset
dc vout 0.5 0.5 0.1
let leak_pa = abs(i(vout)[0])*1e12
print leak_pa

* ALIGNED EDGES
tran 5p 245n 120n
let half = v(vdd)[0]/2
meas tran qnet integ i(vouta) from=200n to=240n
meas tran up_rise when v(upa)=$&half rise=1 from=200n
meas tran up_fall when v(upa)=$&half fall=1 from=200n
meas tran dn_rise when v(dna)=$&half rise=1 from=200n
meas tran dn_fall when v(dna)=$&half fall=1 from=200n
let qnet_fc = qnet*1e15
let reset_ps = (min(up_fall,dn_fall)-max(up_rise,dn_rise))*1e12
print qnet_fc reset_ps
.endc

.end
