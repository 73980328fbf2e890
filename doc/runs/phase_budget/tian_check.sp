* tian probe check on a toy loop
.subckt loop vss
g1 b vss y vss 1m
rb b vss 100k
cb b vss 1p
rf b x 10k
vtian x y dc 0 ac 0
itian vss y dc 0 ac 0
ry y vss 50k
.ends
xl 0 loop
.control
ac lin 3 1meg 100meg
alter @v.xl.vtian[acmag] = 1
ac lin 3 1meg 100meg
alter @v.xl.vtian[acmag] = 0
alter @i.xl.itian[acmag] = 1
ac lin 3 1meg 100meg

let a = ac2.v(xl.x)
let b = ac2.v.xl.vtian#branch
let c = ac3.v(xl.x)
let d = ac3.v.xl.vtian#branch
let t = 1/(2 + d - a) - 1
let t2 = -1/(1-1/(2*(a*d-b*c)+a+d))
let s = 2*pi*real(frequency)*i
let zb = 1/(1/100k + 1/60k + s*1p)
let texact = 1m*zb*50/60
print t t2 texact
.endc
.end
