rajo supply current in power-down
.include $ROOT/spice/rajo.spice
.include $ROOT/benches/lib/gain2.spice

vdd vdd 0 {vdd}
vpdsrc pdsrc 0 {vdd}
rpd pdsrc pd 1k
vsp srcp 0 0.3
vsn srcn 0 0.3
xdut vdd 0 inp inn outp outn pd rajo
xnet srcp srcn inp inn outp outn 0 gain2

.control
set num_threads=1
option method=gear reltol=1e-4
tran 1n 3u 0 10n
let idd = -i(vdd)
meas tran idd_pd avg idd from=2u to=3u
let ipd_na = idd_pd*1e9
echo "ipd_na = $&ipd_na"
.endc
.end
