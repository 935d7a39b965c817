rajo model fit, 400 mV output step in the gain of -2
.include dut.spice
.include $ROOT/benches/lib/gain2.spice
.param vstep=0.204 tstep=1.5u

vdd vdd 0 {vdd}
vpd pd 0 0
vsp srcp 0 pwl(0 {0.3+vstep/4} {tstep} {0.3+vstep/4} {tstep+1n} {0.3-vstep/4})
vsn srcn 0 pwl(0 {0.3-vstep/4} {tstep} {0.3-vstep/4} {tstep+1n} {0.3+vstep/4})
xdut vdd 0 inp inn outp outn pd rajo
xnet srcp srcn inp inn outp outn 0 gain2

.control
set num_threads=1
option method=gear reltol=1e-4
tran 0.1n 2.5u 0 0.5n
write step.raw v(outp) v(outn)
.endc
.end
