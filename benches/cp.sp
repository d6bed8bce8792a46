budiv charge pump bench

* band comes from the row, so the deck sets no default that would override it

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

* PUMP WITH STATIC UP AND DN
* up held on first, then dn held on
vup up0 0 {vdd}
rup up0 up 50
vupb upb0 0 0
rupb upb0 upb 50
vdn dn0 0 0
rdn dn0 dn 50
vdnb dnb0 0 {vdd}
rdnb dnb0 dnb 50
vout sweep 0 0.5
* vmeas reads the pump alone, and the current that the pump sources is -i(vmeas)
vmeas sweep out 0
xcp vdd 0 up upb dn dnb band en ib_cp out budiv_cp

* IDLE PUMP FOR LEAKAGE
* both switches always off, on the same swept output, so leakage needs no operating point of its own
vleak sweep outl 0
xcpl vdd 0 0 vdd 0 vdd band en ib_cp5 outl budiv_cp
iib5 vdd ibias5 dc 20u
xbias5 vdd 0 ibias5 en ib_cp5 ib_vco5 budiv_bias
XMLV5 ib_vco5 ib_vco5 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* DETECTOR AND PUMP WITH ALIGNED EDGES
* ref and fb share one 25 MHz edge, so only the reset pulse drives the pump
vclk clk0 0 pulse(0 {vdd} 5n 100p 100p 19.9n 40n)
rref clk0 ref 50
rfb clk0 fb 50
* the detector is enabled at 10 ns, so its dynamic nodes are held by reset in the DC sweeps
vena ena0 0 pwl(0 0 10n 0 10.1n {vdd})
rena ena0 ena 50
xpfd vdd 0 ref fb ena upa upba dna dnba budiv_pfd
vouta outa 0 0.5
xcpa vdd 0 upa upba dna dnba band en ib_cp2 outa budiv_cp
iib2 vdd ibias2 dc 20u
xbias2 vdd 0 ibias2 en ib_cp2 ib_vco2 budiv_bias
XMLV2 ib_vco2 ib_vco2 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* UP TURN-ON
* a 2 ns up pulse with dn held off, to set against the reset pulse
vupt upt0 0 pulse(0 {vdd} 200n 100p 100p 2n 40n)
rupt upt0 upt 50
vupbt upbt0 0 pulse({vdd} 0 200n 100p 100p 2n 40n)
rupbt upbt0 upbt 50
voutt outt 0 0.5
xcpt vdd 0 upt upbt 0 vdd band en ib_cp4 outt budiv_cp
iib4 vdd ibias4 dc 20u
xbias4 vdd 0 ibias4 en ib_cp4 ib_vco4 budiv_bias
XMLV4 ib_vco4 ib_vco4 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* DISABLED DETECTOR
* fb lags ref by a quarter period and en is low, so up and dn must both stay low
vclkd clkd0 0 pulse(0 {vdd} 15n 100p 100p 19.9n 40n)
rfbo clkd0 fbo 50
reno eno 0 50
xpfdo vdd 0 ref fbo eno upo upbo dno dnbo budiv_pfd
* the pump's switch gates load the disabled detector
xcpo vdd 0 upo upbo dno dnbo band eno ib_cp3 outo budiv_cp
XMLB ib_cp3 ib_cp3 0 0 sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
couto outo 0 1p

.control
save i(vmeas) i(vleak) i(vouta) i(voutt) v(upa) v(dna) v(upo) v(dno) v(upt) v(vdd)

* MISMATCH, UP
dc vout 0.3 0.75 0.01
let iup = -i(vmeas)

* LEAKAGE
* worst current into out from the idle pump over the control range
let leak = abs(i(vleak))
let leak_pa = vecmax(leak)*1e12
print leak_pa

* MISMATCH, DN
let supply = v(vdd)[0]
set supply = $&supply
* the sources are altered without a reset, so each sweep starts from the last solution
alter vup dc=0
alter vupb dc=$supply
alter vdn dc=$supply
alter vdnb dc=0
dc vout 0.3 0.75 0.01
let idn = i(vmeas)
let mismatch = 100*abs(dc1.iup-idn)/((dc1.iup+idn)/2)
let mismatch_pct = vecmax(mismatch)
let iup_ua = dc1.iup[20]*1e6
let iup_mid = dc1.iup[20]
let idn_ua = idn[20]*1e6
print mismatch_pct iup_ua idn_ua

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

* UP TURN-ON
* from the up gate's half level to 90% of the held up current at 0.5 V
let on_level = 0.9*dc2.iup_mid
meas tran upt_rise when v(upt)=$&half rise=1 from=200n
meas tran upt_on when i(voutt)=$&on_level rise=1 from=200n
let up_on_ps = (upt_on-upt_rise)*1e12
print up_on_ps

* DISABLED
meas tran upo_max max v(upo) from=120n to=245n
meas tran dno_max max v(dno) from=120n to=245n
let pfd_off_mv = max(upo_max,dno_max)*1e3
print pfd_off_mv
.endc

.end
