rajo open-loop gain, unity-gain frequency and phase margin
.include $ROOT/spice/rajo.spice

vdd vdd 0 {vdd}
vpd pd 0 0
vsp srcp 0 0.3
vsn srcn 0 0.3
xdut vdd 0 inp inn outp outn pd rajo

* input side of the gain -2 network
rsp srcp ap 1k
rsn srcn an 1k
xrinp ap inn 0 rppd w=1u l=193.19u b=0 m=1
xrinn an inp 0 rppd w=1u l=193.19u b=0 m=1

* feedback closed for dc only, so the outputs still see the 100 kOhm load
xrfp outp fbp 0 rppd w=1u l=386.65u b=0 m=1
xrfn outn fbn 0 rppd w=1u l=386.65u b=0 m=1
lfp fbp inn 1g
lfn fbn inp 1g
cfp fbp 0 1
cfn fbn 0 1

xclp outp 0 cap_cmim w=25.8u l=25.8u m=1
xcln outn 0 cap_cmim w=25.8u l=25.8u m=1

* differential ac drive at the dut pins
cip inp acp 1
cin inn acn 1
vacp acp 0 dc 0 ac 0.5
vacn acn 0 dc 0 ac -0.5

.control
set num_threads=1
option gmin=1e-15
ac dec 40 1 3g
let a = (v(outp)-v(outn))/(v(inp)-v(inn))
let adb = db(a)
let aph = 180/pi*cph(a)
meas ac gain_db find adb at=10
meas ac ugf_hz when adb=0
meas ac phase_ugf find aph when adb=0
let ugf_mhz = ugf_hz/1e6
let pm_deg = 180 + phase_ugf
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
.endc
.end
