budiv start-up from enable

.param band=0
* N=12 in the low band and N=32 in the high band, the lock rows' ratios
.param ratio={12 + 20*band}

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
iib 0 ibias dc 20u

* STATIC PINS
vband bandsrc 0 {band*vdd}
rband bandsrc band 1k
vr0 r0src 0 {vdd*(ratio - 2*floor(ratio/2))}
vr1 r1src 0 {vdd*(floor(ratio/2) - 2*floor(ratio/4))}
vr2 r2src 0 {vdd*(floor(ratio/4) - 2*floor(ratio/8))}
vr3 r3src 0 {vdd*(floor(ratio/8) - 2*floor(ratio/16))}
vr4 r4src 0 {vdd*(floor(ratio/16) - 2*floor(ratio/32))}
vr5 r5src 0 {vdd*(floor(ratio/32) - 2*floor(ratio/64))}
rr0 r0src ratio0 1k
rr1 r1src ratio1 1k
rr2 r2src ratio2 1k
rr3 r3src ratio3 1k
rr4 r4src ratio4 1k
rr5 r5src ratio5 1k

* REFERENCE AND ENABLE
* ref runs before en, so its phase at enable is arbitrary as in use
vrefsrc refsrc 0 pulse(0 {vdd} 3n 100p 100p 19.9n 40n)
rref refsrc ref 50
ven ensrc 0 pulse(0 {vdd} 10n 100p 100p 1 2)
ren ensrc en 50

* MACRO AND PIN LOADS
xdut vdd 0 ref ibias en band ratio0 ratio1 ratio2 ratio3 ratio4 ratio5 clk frame budiv_pll
cclk clk 0 50f
cframe frame 0 20f

.include $ROOT/spice/budiv_pll.spice

* WORST START STATE
* The count bits start at all ones (q0 high, o low on the positive-edge stages above it), the farthest
* state from a match, so start_ns shows that en clears the counter before it lets the VCO run.
.ic v(xdut.xdiv.q0)={vdd} v(xdut.xdiv.o1)=0 v(xdut.xdiv.o2)=0 v(xdut.xdiv.o3)=0 v(xdut.xdiv.o4)=0 v(xdut.xdiv.o5)=0

* The dynamic nodes of the detector and divider have no DC path while en is low, and without a
* 1 TOhm shunt on every node the whole macro's operating point fails at ss_cold.
.option rshunt=1e12

* KLU at reltol 1e-3 halves the run and moved start_ns by 33 ps at tt in the high band
.option reltol=1e-3 klu

.control
save v(en) v(xdut.clk_vco) v(frame) v(vdd)
* 260 ns still shows a start that misses the 200 ns row
tran 20p 260n

* EDGES
let vsup = v(vdd)[0]
let vhalf = vsup/2
let vhigh = 0.9*vsup
let vlow = 0.1*vsup
meas tran t_en when v(en)=vhalf rise=1
meas tran t_top when v(xdut.clk_vco)=vhigh rise=1 from=t_en
meas tran t_swing when v(xdut.clk_vco)=vlow fall=1 from=t_top
* frame leaves reset low, so its first fall is its second toggle
meas tran t_frame when v(frame)=vhalf fall=1 from=t_en

* FIGURES
let start_ns = (max(t_swing, t_frame) - t_en)*1e9
let swing_ns = (t_swing - t_en)*1e9
let frame_ns = (t_frame - t_en)*1e9
print start_ns swing_ns frame_ns
.endc

.end
