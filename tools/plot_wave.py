import sys; sys.path.insert(0,'tools')
import measure as m, matplotlib; matplotlib.use('Agg'); import matplotlib.pyplot as plt
w=m.read_wrdata(sys.argv[1]); t=w['time']*1e6
names=[n for n in w if n!='time']
fig,ax=plt.subplots(len(names),1,figsize=(12,2*len(names)),sharex=True)
for a,n in zip(ax,names): a.plot(t,w[n],lw=0.6); a.set_ylabel(n.replace('v(xdut.','').replace(')',''),fontsize=7)
if len(sys.argv)>3: ax[-1].set_xlim(float(sys.argv[3]),float(sys.argv[4]))
plt.tight_layout(); plt.savefig(sys.argv[2],dpi=60)
