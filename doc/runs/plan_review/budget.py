import math
w=2*math.pi*20e6
def ph(C,R=4e3,f=19/63,Zs=100e3,k=1.0):
    Y=math.hypot(w*C,1/Zs); return math.degrees(Y*R/f*k)
def k(fu,f=20e6): return 1/math.sqrt(1+(fu/f)**2)
for name,C in [("plan 60 fF",60e-15),("+38 tt 40um",98e-15),("+50 ss 40um",110e-15),("+66 tt 80um",126e-15),("+82 ss 80um",142e-15)]:
    print(f"{name:14s} raw {ph(C):5.1f}  fu100 {ph(C,k=k(100e6)):4.1f}  fu60 {ph(C,k=k(60e6)):4.1f}  fu40 {ph(C,k=k(40e6)):4.1f} top {ph(C,f=1):4.1f}")
# trim
q=0.02
for lam in (0.1,0.3,0.42,0.6):
  for T,fac in (("125C",1/0.6),("-40C",1/1.35)):
    d=abs(lam*fac-lam)
    print(lam,T,"bottom %.2f top %.2f"%((d+q)/(19/63),d+q))
print("q bottom %.3f top %.3f"%(q/(19/63),q))
