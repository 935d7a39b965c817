rajo input-referred noise, 20 Hz to 20 kHz
.include $ROOT/spice/rajo.spice

vdd vdd 0 {vdd}
vpd pd 0 0
vsp srcp 0 0.3
vsn srcn 0 0.3
xdut vdd 0 inp inn outp outn pd rajo

* dc bias through the gain -2 network with its feedback open above dc
rsp srcp ap 1k
rsn srcn an 1k
xrinp ap inn 0 rppd w=1u l=193.19u b=0 m=1
xrinn an inp 0 rppd w=1u l=193.19u b=0 m=1
xrfp outp fbp 0 rppd w=1u l=386.65u b=0 m=1
xrfn outn fbn 0 rppd w=1u l=386.65u b=0 m=1
lfp fbp inn 1g
lfn fbn inp 1g
cfp fbp 0 1
cfn fbn 0 1
xclp outp 0 cap_cmim w=25.8u l=25.8u m=1
xcln outn 0 cap_cmim w=25.8u l=25.8u m=1

* the inputs are held at ac ground by the source, so network noise stays out
vin acp 0 dc 0 ac 1
ein acn 0 acp 0 -1
cip inp acp 1
cin inn acn 1

.control
set num_threads=1
noise v(outp,outn) vin dec 20 20 20k
setplot noise2
* vin drives the inputs in opposite phase, so the difference is twice vin
let vn_uvrms = 2*inoise_total*1e6
echo "vn_uvrms = $&vn_uvrms"
.endc
.end
