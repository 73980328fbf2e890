tian formula check on a known loop
* loop: node y drives VCCS gm=1m that sinks from x; x has R1||C1; x -> probe -> y; y has R2 to gnd
G1 x 0 y 0 1m
R1 x 0 10k
C1 x 0 1p
Vi x y dc 0 ac 0
Ii 0 y dc 0 ac 0
R2 y 0 40k
.control
alter vi acmag=1
alter ii acmag=0
ac dec 5 1e3 1e9
let vx1 = v(x)
let vy1 = v(y)
alter vi acmag=0
alter ii acmag=1
ac dec 5 1e3 1e9
let ivi = ac2.i(vi)
let tv = -ac1.v(x)/ac1.v(y)
let ti = -ivi/(1+ivi)
let T = (tv*ti-1)/(tv+ti+2)
let Ttrue = 1m/(1/10k+1/40k+j(2*pi*frequency)*1p)
print mag(T)[20] mag(Ttrue)[20] ph(T)[20] ph(Ttrue)[20] mag(T)[26] mag(Ttrue)[26]
.endc
.end
