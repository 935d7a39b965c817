rajo model, phase margin of the gain of -2 loop by double injection
.include dut.spice
.include $ROOT/benches/lib/gain2.spice

vdd vdd 0 {vdd}
vpd pd 0 0
vsp srcp 0 0.3
vsn srcn 0 0.3
xdut vdd 0 inp inn outp outn pd rajo
xnet srcp srcn inp inn xoutp xoutn 0 gain2
vzp xoutp outp dc 0 ac 1
vzn xoutn outn dc 0 ac 1 180
izp 0 outp dc 0 ac 0
izn 0 outn dc 0 ac 0

.control
set num_threads=1
ac dec 40 1k 3g
let tv = -(v(outp)-v(outn))/(v(xoutp)-v(xoutn))
alter @vzp[acmag] = 0
alter @vzn[acmag] = 0
alter @izp[acmag] = 1
alter @izn[acmag] = 1
alter @izn[acphase] = 180
ac dec 40 1k 3g
let tv = ac1.tv
let il = -(i(vzp)-i(vzn))
let ti = -(il - 2)/il
let loop = (tv*ti - 1)/(tv + ti + 2)
write loop.raw loop
.endc
.end
