rajo model fit, slew through mid-scale under an overdrive
.include dut.spice
.include $ROOT/benches/lib/gain2.spice

vdd vdd 0 {vdd}
vpd pd 0 0
* from 200 mV of output towards 1 V on the other side, beyond the rails, so the pair is fully steered
vsp srcp 0 pwl(0 {0.3-$SIGN*0.05} 0.1u {0.3-$SIGN*0.05} {0.1u+1n} {0.3+$SIGN*0.25})
vsn srcn 0 pwl(0 {0.3+$SIGN*0.05} 0.1u {0.3+$SIGN*0.05} {0.1u+1n} {0.3-$SIGN*0.25})
xdut vdd 0 inp inn outp outn pd rajo
xnet srcp srcn inp inn outp outn 0 gain2

.control
set num_threads=1
option method=gear reltol=1e-4
tran 0.1n 0.25u 0 0.5n
write slew.raw v(outp) v(outn)
.endc
.end
