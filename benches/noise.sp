rajo input-referred noise, 20 Hz to 20 kHz
.include $ROOT/spice/rajo.spice
.include $ROOT/benches/lib/nodeset.spice

vdd vdd 0 {vdd}
vpd pd 0 0
vsp srcp 0 0.3
vsn srcn 0 0.3
xdut vdd 0 inp innpin outp outn pd rajo

* gain -2 network without noise of its own, so that only the macro's noise is referred to its input
rsp srcp ap 1k noisy=0
rsn srcn an 1k noisy=0
rinp ap inn 50k noisy=0
rinn an inp 50k noisy=0
rfp outp inn 100k noisy=0
rfn outn inp 100k noisy=0
xclp outp 0 cap_cmim w=25.8u l=25.8u m=1
xcln outn 0 cap_cmim w=25.8u l=25.8u m=1

* a source in series with one input pin refers the output noise to the differential input
vt innpin inn dc 0 ac 1

.control
set num_threads=1
noise v(outp,outn) vt dec 20 20 20k
setplot noise2
let vn_uvrms = inoise_total*1e6
echo "vn_uvrms = $&vn_uvrms"

* density for the datasheet, over a wider band than the row
noise v(outp,outn) vt dec 20 10 100k
setplot noise3
write noise.raw inoise_spectrum
.endc
.end
