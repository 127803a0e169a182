*---------------------------------------------------------------------
* ladder_caps_block.sp  Differential capacitance of C1, C2 and C3
*---------------------------------------------------------------------

*----------------------------------------------------------------
* Sources
*----------------------------------------------------------------
* One pair at a time is driven about ground with 0.5 V on each side,
* the other pairs sit at ground. Each side's bottom plates then count
* half, as in the filter's differential mode.
v1p    n1p    0    dc 0 ac 0
v1n    n1n    0    dc 0 ac 0
v2p    n2p    0    dc 0 ac 0
v2n    n2n    0    dc 0 ac 0
v3p    outp   0    dc 0 ac 0
v3n    outn   0    dc 0 ac 0

*----------------------------------------------------------------
* Device under test
*----------------------------------------------------------------
xdut   n1p n1n n2p n2n outp outn 0  ladder_caps

*----------------------------------------------------------------
* Measurements
*----------------------------------------------------------------
.control
set num_threads=1
let f = 1e3
let c1 = 0
let c2 = 0
let c3 = 0

alter @v1p[acmag] = 0.5
alter @v1n[acmag] = 0.5
alter @v1n[acphase] = 180
ac lin 1 1k 1k
let const.c1 = imag(i(v1n) - i(v1p))/(2*2*pi*f)
alter @v1p[acmag] = 0
alter @v1n[acmag] = 0

alter @v2p[acmag] = 0.5
alter @v2n[acmag] = 0.5
alter @v2n[acphase] = 180
ac lin 1 1k 1k
let const.c2 = imag(i(v2n) - i(v2p))/(2*2*pi*f)
alter @v2p[acmag] = 0
alter @v2n[acmag] = 0

alter @v3p[acmag] = 0.5
alter @v3n[acmag] = 0.5
alter @v3n[acphase] = 180
ac lin 1 1k 1k
let const.c3 = imag(i(v3n) - i(v3p))/(2*2*pi*f)

setplot const
let c1_pf = c1*1e12
let c2_pf = c2*1e12
let c3_pf = c3*1e12
let c2_c1 = c2/c1
let c3_c1 = c3/c1
echo "c1_pf = $&c1_pf"
echo "c2_pf = $&c2_pf"
echo "c3_pf = $&c3_pf"
echo "c2_c1 = $&c2_c1"
echo "c3_c1 = $&c3_c1"
.endc
.end
