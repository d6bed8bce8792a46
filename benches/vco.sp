budiv vco bench

.param band=0
.param vc=0.3

* SUPPLIES
* the VCO and the pin buffer have their own sources so that their power can be read
vsup vdd 0 {vdd}
vsupvco vddvco 0 {vdd}
vsupbuf vddbuf 0 {vdd}

* BIAS
iib vdd ibias dc 20u
xbias vdd 0 ibias en ib_cp ib_vco budiv_bias
* the pump's input diode stands in for its own bias load
XMNCP ib_cp ib_cp 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* INPUTS
* en rises after 1 ns, so every run starts the ring from its held state
ven ensrc 0 pulse(0 {vdd} 1n 100p 100p 1 2)
ren ensrc en 50
vband bandsrc 0 {band*vdd}
rband bandsrc band 50
vvc vcsrc 0 {vc}
rvc vcsrc vctrl 10k
cvc vctrl 0 0.5p

* DEVICE UNDER TEST
xvco vddvco 0 vctrl band en ib_vco clk_vco budiv_vco

* LOADS
* 15 fF stands in for the divider's clock input until its schematic is in
cdiv clk_vco 0 15f
xclkbuf vddbuf 0 clk_vco en clk budiv_clkbuf
cpin clk 0 50f

.control
save v(clk_vco) v(clk) v(bandsrc) v(vdd) i(vsupvco) i(vsupbuf)

* Vectors die with their plot at every reset, so results are kept in shell variables between runs.

* FIRST POINT
* 8 periods from the third rising edge after 50 ns, once the bias block and the converter's reference have settled from en
* 220 ns because the ring starts late at ss_cold, where the floor current alone runs it
alterparam vc = 0.3
reset
tran 2p 220n 0 10p
meas tran vsup find v(vdd) at=5n
meas tran vband find v(bandsrc) at=5n
let vhalf = vsup / 2
set vsup = "$&vsup"
set vhalf = "$&vhalf"
meas tran ta when v(clk_vco)=$vhalf rise=3 td=50n
meas tran tb when v(clk_vco)=$vhalf rise=11 td=50n
let freq = 8 / (tb - ta)
set f_bottom = "$&freq"

* BAND
if vband > vhalf
  set target = 800e6
else
  set target = 300e6
end

* TOP OF THE CONTROL RANGE
alterparam vc = 0.75
reset
tran 2p 110n 0 10p
meas tran ta when v(clk_vco)=$vhalf rise=3 td=50n
meas tran tb when v(clk_vco)=$vhalf rise=11 td=50n
* duty on the pin clock, mean of 8 high times
meas tran tca when v(clk)=$vhalf rise=3 td=50n
meas tran tcf when v(clk)=$vhalf fall=8 td=tca
let freq = 8 / (tb - ta)
let duty = ((tcf - tca) * freq - 7) * 100
set f_top = "$&freq"
set duty = "$&duty"

* FULL CONTROL
alterparam vc = $vsup
reset
tran 2p 100n 0 10p
meas tran ta when v(clk_vco)=$vhalf rise=3 td=50n
meas tran tb when v(clk_vco)=$vhalf rise=11 td=50n
let freq = 8 / (tb - ta)
set f_ceiling = "$&freq"

* LOCK POINT
* secant search on the control voltage for the target frequency, then Kvco over +/-25 mV around it
* 220 ns, as a step can land on the floor current alone, below 100 MHz
set v0 = 0.3
set fr0 = $f_bottom
set v1 = 0.75
set fr1 = $f_top
repeat 4
  let dfr = $fr1 - $fr0
  if abs(dfr) < 1e5
    break
  end
  let vnew = $v1 + ($target - $fr1) * ($v1 - $v0) / dfr
  if vnew < 0.2
    let vnew = 0.2
  end
  if vnew > 0.9
    let vnew = 0.9
  end
  set vnew = "$&vnew"
  alterparam vc = $vnew
  reset
  tran 2p 220n 0 10p
  meas tran ta when v(clk_vco)=$vhalf rise=3 td=50n
  meas tran tb when v(clk_vco)=$vhalf rise=11 td=50n
  meas tran ivco avg i(vsupvco) from=ta to=tb
  meas tran ibuf avg i(vsupbuf) from=ta to=tb
  let freq = 8 / (tb - ta)
  let pvco = -ivco * $vsup * 1e6
  let pbuf = -ibuf * $vsup * 1e6
  set v0 = $v1
  set fr0 = $fr1
  set v1 = $vnew
  set fr1 = "$&freq"
  set pvco = "$&pvco"
  set pbuf = "$&pbuf"
end
let vlow = $v1 - 0.025
set vlow = "$&vlow"
alterparam vc = $vlow
reset
tran 2p 220n 0 10p
meas tran ta when v(clk_vco)=$vhalf rise=3 td=50n
meas tran tb when v(clk_vco)=$vhalf rise=11 td=50n
let freq = 8 / (tb - ta)
set flow = "$&freq"
let vhigh = $v1 + 0.025
set vhigh = "$&vhigh"
alterparam vc = $vhigh
reset
tran 2p 110n 0 10p
meas tran ta when v(clk_vco)=$vhalf rise=3 td=50n
meas tran tb when v(clk_vco)=$vhalf rise=11 td=50n
let freq = 8 / (tb - ta)

* FIGURES
let kvco = (freq - $flow) / 0.05 / 1e9
let f_bottom_mhz = $f_bottom / 1e6
let f_top_mhz = $f_top / 1e6
let f_ceiling_mhz = $f_ceiling / 1e6
let f_lock_mhz = $fr1 / 1e6
let vlock = $v1
let duty = $duty
let vco_power_uw = $pvco
let clkbuf_power_uw = $pbuf
echo "f_bottom_mhz = $&f_bottom_mhz"
echo "f_top_mhz = $&f_top_mhz"
echo "f_ceiling_mhz = $&f_ceiling_mhz"
echo "duty_pct = $&duty"
if $target > 500e6
  echo "kvco_800_ghz_v = $&kvco"
  echo "vctrl_800_v = $&vlock"
else
  echo "kvco_300_ghz_v = $&kvco"
  echo "vctrl_300_v = $&vlock"
end
echo "f_lock_mhz = $&f_lock_mhz"
echo "vco_power_uw = $&vco_power_uw"
echo "clkbuf_power_uw = $&clkbuf_power_uw"
.endc

.end
