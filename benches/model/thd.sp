rajo model, 800 mVpp differential output in the gain of -2
.include dut.spice
.include $ROOT/benches/lib/gain2.spice

vdd vdd 0 {vdd}
vpd pd 0 0
vsp srcp 0 sin(0.3 -0.1 $FREQ)
vsn srcn 0 sin(0.3 0.1 $FREQ)
xdut vdd 0 inp inn outp outn pd rajo
xnet srcp srcn inp inn outp outn 0 gain2

.control
set num_threads=1
option method=gear reltol=1e-6
tran $TSTEP $TSTOP 0 $TSTEP
write thd.raw v(outp) v(outn)
.endc
.end
