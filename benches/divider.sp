probe
.param ratio=10
v1 a 0 {vdd}
r1 a 0 {1k*ratio}
.tran 1n 10n
.control
run
shell pwd
shell env | grep SIGNOFF
wrdata probe.txt v(a)
echo "dummy = 1"
.endc
.end
