budiv charge pump bench

* band comes from the row, so the deck sets no default that would override it

* The crossed pair of a faulty balancer has no stable operating point at ss_cold, and a 1 TOhm shunt on every
* node lets ngspice find one. It adds 1 pA per volt, under a percent of every leakage figure but ss_cold's.
.option rshunt=1e12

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

* DETECTORS AND PUMPS WITH ALIGNED EDGES
* ref and fb share one 25 MHz edge, so only the reset pulse drives the pumps, one at each end of the range
vclk clk0 0 pulse(0 {vdd} 5n 100p 100p 19.9n 40n)
rref clk0 ref 50
rfb clk0 fb 50
* The detectors stay in reset for the first 270 ns. The pump starts from a converged operating point,
* and a run that waited 1 us gave the same figures.
vena ena0 0 pwl(0 0 270n 0 270.1n {vdd})
rena ena0 ena 50
xpfd vdd 0 ref fb ena upa upba dna dnba budiv_pfd
vouta outa 0 0.3
xcpa vdd 0 upa upba dna dnba band en ib_cp2 outa budiv_cp
iib2 vdd ibias2 dc 20u
xbias2 vdd 0 ibias2 en ib_cp2 ib_vco2 budiv_bias
XMLV2 ib_vco2 ib_vco2 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpfdh vdd 0 ref fb ena uph upbh dnh dnbh budiv_pfd
vouth outh 0 0.75
xcph vdd 0 uph upbh dnh dnbh band en ib_cp6 outh budiv_cp
iib6 vdd ibias6 dc 20u
xbias6 vdd 0 ibias6 en ib_cp6 ib_vco6 budiv_bias
XMLV6 ib_vco6 ib_vco6 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* UP TURN-ON
* a 2 ns up pulse with dn held off, to set against the reset pulse
vupt upt0 0 pulse(0 {vdd} 380n 100p 100p 2n 1u)
rupt upt0 upt 50
vupbt upbt0 0 pulse({vdd} 0 380n 100p 100p 2n 1u)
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
set num_threads=1

* The pseudo-transient fallback of the operating point steps by 10 ns instead of 100 ns. With the
* balancer's pair crossed, the default step failed at ss_cold.
optran 1 1 1 10n 10u 0
save i(vmeas) i(vleak) i(vouta) i(vouth) i(voutt) v(upa) v(dna) v(upo) v(dno) v(upt) v(vdd) v(xcpa.vbal) v(xcph.vbal)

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
* The last full cycle is measured, from the reference edge at 365 ns. Every measure below that
* finds no edge leaves its vector undefined, so the print fails and the run fails with it.
tran 50p 410n 280n
let half = v(vdd)[0]/2
meas tran up_rise when v(upa)=$&half rise=1 from=360n
meas tran up_fall when v(upa)=$&half fall=1 from=360n
meas tran dn_rise when v(dna)=$&half rise=1 from=360n
meas tran dn_fall when v(dna)=$&half fall=1 from=360n
let reset_ps = (min(up_fall,dn_fall)-max(up_rise,dn_rise))*1e12
print reset_ps

* NET CHARGE
* over one cycle at each end of the range, and the larger of the two with its sign
meas tran qlow integ i(vouta) from=363n to=403n
meas tran qhigh integ i(vouth) from=363n to=403n
let qnet_low_fc = qlow*1e15
let qnet_high_fc = qhigh*1e15
let qnet_fc = qnet_low_fc
if abs(qnet_high_fc) > abs(qnet_low_fc)
  let qnet_fc = qnet_high_fc
end
print qnet_low_fc qnet_high_fc qnet_fc

* IDLE CURRENT
* mean current into vctrl from 10 to 38 ns after the pulse, at each end of the range, and the larger with its sign
meas tran ilow avg i(vouta) from=375n to=403n
meas tran ihigh avg i(vouth) from=375n to=403n
let idle_low_na = ilow*1e9
let idle_high_na = ihigh*1e9
let idle_na = idle_low_na
if abs(idle_high_na) > abs(idle_low_na)
  let idle_na = idle_high_na
end
print idle_low_na idle_high_na idle_na

* SETTLING
* drift of each balancer's output over the measured cycle
meas tran vbal_low_a find v(xcpa.vbal) at=363n
meas tran vbal_low_b find v(xcpa.vbal) at=403n
meas tran vbal_high_a find v(xcph.vbal) at=363n
meas tran vbal_high_b find v(xcph.vbal) at=403n
let settle_mv = max(abs(vbal_low_b-vbal_low_a),abs(vbal_high_b-vbal_high_a))*1e3
print settle_mv

* UP TURN-ON
* from the up gate's half level to 90% of the held up current at 0.5 V
let on_level = 0.9*dc2.iup_mid
meas tran upt_rise when v(upt)=$&half rise=1 from=370n
meas tran upt_on when i(voutt)=$&on_level rise=1 from=370n
let up_on_ps = (upt_on-upt_rise)*1e12
print up_on_ps

* DISABLED
meas tran upo_max max v(upo) from=280n to=410n
meas tran dno_max max v(dno) from=280n to=410n
let pfd_off_mv = max(upo_max,dno_max)*1e3
print pfd_off_mv
.endc

.end
