rajo model fit, supply current in power-down
.include dut.spice
.include $ROOT/benches/lib/gain2.spice

vdd vdd 0 {vdd}
vpd pd 0 {vdd}
vsp srcp 0 0.3
vsn srcn 0 0.3
xdut vdd 0 inp inn outp outn pd rajo
xnet srcp srcn inp inn outp outn 0 gain2

.control
set num_threads=1
* from a transient, because a failed operating point would pass silently as one
tran 10n 2u uic
write pd.raw i(vdd)
.endc
.end
