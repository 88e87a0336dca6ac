# Scratch sweep of docs/attempts/readout_scratch.sp over the 15 points (design attempts,
# docs/design-readout.md): python3 docs/attempts/readout_sweep.py '{"vrst": 3.0, "wsink": 4}' ...
# Prints per configuration the least 1 %-linear CDS swing from dark over the 15 points
# (61 light levels, 0 to 240 nA for 1 us), its point, and the least SN-referred swing.
# Run from a scratch folder holding the deck as ro_base.sp and a .spiceinit (one thread).
import subprocess, sys, os, itertools, json
from concurrent.futures import ThreadPoolExecutor
base=open('ro_base.sp').read().replace('$PDK_ROOT', os.environ['PDK_ROOT'])  # the deck names
# $PDK_ROOT (the copy that ran had this machine's kit path written out)
ips=[i*4e-9 for i in range(0,61)]
ctl='.control\nforeach ip '+' '.join(f'{x:.4g}' for x in ips)+'''
  alterparam iph = $ip
  reset
  tran 5n 3.7u
  meas tran vs avg v(out) from=2.3u to=2.4u
  meas tran vr avg v(out) from=3.5u to=3.6u
  meas tran snr avg v(xp.sn) from=3.5u to=3.6u
  meas tran sns avg v(xp.sn) from=2.3u to=2.4u
  echo "ROW $ip $&vs $&vr $&sns $&snr"
end
.endc
.end
'''
def run(args):
    params,corner,temp=args
    tag='_'.join(f'{k}{v}' for k,v in params.items())
    d=f'r2/{tag}_{corner}_{temp}'; os.makedirs(d,exist_ok=True)
    open(d+'/.spiceinit','w').write(open('.spiceinit').read())
    t=base
    for k,v in params.items():
        t=t.replace(f' {k}=', f' {k}_old=',1) if False else t
    pl='.param '+' '.join(f'{k}={v}' for k,v in params.items())+'\n'
    t=t.replace(' tt\n',f' {corner}\n').replace('.temp 27',f'.temp {temp}').replace('.lib ',pl+'.lib ',1)
    open(d+'/d.sp','w').write(t+ctl)
    out=subprocess.run(['ngspice','-b','d.sp'],capture_output=True,text=True,cwd=d).stdout
    rows=[]
    for l in out.splitlines():
        if l.startswith('ROW'):
            w=l.split(); rows.append(tuple(map(float,w[1:])))
    return args,rows
def swing(rows, key=lambda r:r[2]-r[1]):
    q=[r[0] for r in rows]; y=[key(r) for r in rows]
    best=(0,0)
    for j in range(1,len(q)):
        s=y[j]-y[0]
        dev=max(abs(y[i]-(y[0]+(y[j]-y[0])*(q[i]-q[0])/(q[j]-q[0]))) for i in range(j+1))
        if dev<=0.01*abs(s) and abs(s)>best[0]: best=(abs(s),q[j])
    return best
configs=[json.loads(a) for a in sys.argv[1:]]
pts=[(c,t) for c in ['tt','ss','ff','sf','fs'] for t in [-20,27,85]]
jobs=[(cfg,c,t) for cfg in configs for c,t in pts]
res={}
with ThreadPoolExecutor(6) as ex:
    for (cfg,c,t),rows in ex.map(run,jobs):
        b=swing(rows); bs=swing(rows,key=lambda r:r[3]-r[4])
        res.setdefault(json.dumps(cfg),[]).append((b[0],c,t,bs[0]))
for cfg,v in res.items():
    v.sort()
    print(cfg,'worst %.3f %s %s'%v[0][:3],'best %.3f'%v[-1][0], 'SNref worst %.3f'%min(x[3] for x in v), flush=True)
