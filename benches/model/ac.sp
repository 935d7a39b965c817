rajo model fit, open-loop response and input admittance
.include dut.spice
.include $ROOT/benches/lib/gain2.spice

vdd vdd 0 {vdd}
vpd pd 0 0
vsp srcp 0 dc 0.3 ac 0.5
vsn srcn 0 dc 0.3 ac -0.5
xdut vdd 0 pinp pinn outp outn pd rajo
vip inp pinp 0
vin inn pinn 0
xnet srcp srcn inp inn outp outn 0 gain2

.control
set num_threads=1
ac dec 40 1 3g
write ac.raw v(outp) v(outn) v(inp) v(inn) i(vip) i(vin)
.endc
.end
