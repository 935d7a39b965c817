rajo model fit, common-mode loop by double injection at tailwell
.include dut.spice
.include $ROOT/benches/lib/gain2.spice
.include $ROOT/benches/lib/nodeset_flat.spice

vdd vdd 0 {vdd}
vpd pd 0 0
vsp srcp 0 0.3
vsn srcn 0 0.3

* the leaves wired as in rajo, with tailwell split between the cmfb and the first stage
xbias vdd 0 pd pdb vbp vbt vbpc vbn vbnc vcm rajo_bias
xota1 vdd 0 inp inn o1p o1n twload vbp vbt vbpc vbn vbnc pd pdb rajo_ota1
xota2 vdd 0 o1p o1n outp outn vbt pd pdb vbn rajo_ota2
xcmfb vdd 0 outp outn vcm twdrive vbp vbt vbn pd pdb rajo_cmfb
xnet srcp srcn inp inn outp outn 0 gain2

vz twload twdrive dc 0 ac 1
iz 0 twdrive dc 0 ac 0

.control
set num_threads=1
ac dec 40 100 3g
let tv = -v(twdrive)/v(twload)
alter @vz[acmag] = 0
alter @iz[acmag] = 1
ac dec 40 100 3g
let tv = ac1.tv
let ti = -(-i(vz) - 1)/(-i(vz))
let loop = (tv*ti - 1)/(tv + ti + 2)
write cmloop.raw loop
.endc
.end
