import sys; sys.path.insert(0,'/work/wt-resonator')
from pomrix.wave import read_table
from pomrix.measure import fundamental
import numpy as np
def f(run, names):
    t=read_table(f'ota_{run}.dat', names)
    return {n: fundamental(t['scale'],t[n],8000,4) for n in names}
bf=f('bp_full',['vbd','iit','vg2','vg4']); bs=f('bp_small',['vbd','iit','vg2','vg4'])
itf=f('it_full',['vid','ibp','vg3']); its=f('it_small',['vid','ibp','vg3'])
for n,(F,S,ref) in {'k2':(bf,bs,'vbd'),'k4':(bf,bs,'vbd'),'k3':(itf,its,'vid')}.items():
    v='vg'+n[1]
    kf=F[v]/F[ref]; ks=S[v]/S[ref]
    print(n,'k small %.4f'%abs(ks),'compression %.3f%%'%(100*(abs(kf)/abs(ks)-1)),'phase %.3f deg'%np.degrees(np.angle(ks)))
g2f=bf['iit']/bf['vg2']; g2s=bs['iit']/bs['vg2']
g3f=-itf['ibp']/itf['vg3']; g3s=-its['ibp']/its['vg3']
print('gm2 from gate: %.3f%%'%(100*(abs(g2f)/abs(g2s)-1)), 'phase %.3f'%np.degrees(np.angle(g2s)), 'G %.1f nS'%(abs(g2s)*1e9))
print('gm3 from gate: %.3f%%'%(100*(abs(g3f)/abs(g3s)-1)), 'phase %.3f'%np.degrees(np.angle(g3s)), 'G %.1f nS'%(abs(g3s)*1e9))
