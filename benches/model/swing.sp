rajo model fit, static output against input over the full swing
.include dut.spice
.include $ROOT/benches/lib/gain2.spice

vdd vdd 0 {vdd}
vpd pd 0 0
vd d 0 0
bsp srcp 0 v=0.3+v(d)/2
bsn srcn 0 v=0.3-v(d)/2
xdut vdd 0 inp inn outp outn pd rajo
xnet srcp srcn inp inn outp outn 0 gain2

.control
set num_threads=1
* a few microvolts at the pins carry the gain, so the solution is taken well below reltol
option reltol=1e-6 vntol=1e-10 abstol=1e-15
dc vd -0.25 0.25 2.5m
write swing.raw v(d) v(outp) v(outn) v(inp) v(inn) i(vdd)
.endc
.end
