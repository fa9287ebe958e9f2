# ------------------------------------------------------------------------------
# make_refdel_cases.py   ideal-edge code curves of the refdel deck
# ------------------------------------------------------------------------------

# Writes the refdel_curve cases into the current folder, from the prototype
# line's delays at tt and 25 C, rising and falling, in ps; run it from
# tests/cases. Points 16 and 17 are the lines that switch code in flight.

import numpy as np
VDD=0.7
RISE_AT=0.1e-9; FALL_AT=1.05e-9; EDGE=20e-12; STOP=2.2e-9
rise=[114.3,128.7,142.9,158.0,169.4,184.0,198.5,213.5,224.9,239.5,254.0,269.0,279.9,294.6,309.0,323.9,112.8,230.8]
fall=[108.7,121.3,137.5,150.9,162.9,175.9,192.5,205.9,218.0,231.0,247.7,261.0,273.1,286.1,302.8,316.1,133.5,173.7]
def wave(edges):
    # edges: list of (time, level) transitions with EDGE ramps; start low
    pts=[(0.0,0.0)]
    level=0.0
    for t,new in edges:
        pts+=[(t-EDGE/2,level),(t+EDGE/2,new)]
        level=new
    pts.append((STOP,level))
    return pts
def table(rise,fall,extra=None,drop=None):
    cols={}
    for k in range(18):
        cols[f'v(in{k})']=wave([(RISE_AT,VDD),(FALL_AT,0.0)])
        oe=[(RISE_AT+rise[k]*1e-12,VDD),(FALL_AT+fall[k]*1e-12,0.0)]
        if extra and k in extra: oe=sorted(oe+extra[k])
        if drop and k in drop: oe=[e for e in oe if e[1]!=VDD]
        cols[f'v(out{k})']=wave(oe)
    times=sorted({round(t,15) for pts in cols.values() for t,_ in pts})
    names=list(cols)
    data=[[t]+[float(np.interp(t,[p[0] for p in cols[n]],[p[1] for p in cols[n]])) for n in names] for t in times]
    return names,data
def write(path,names,data,garble=None):
    with open(path,'w') as f:
        f.write(' '.join(['time']+names)+'\n')
        for i,row in enumerate(data):
            fields=[f'{row[0]:.9e}']+[f'{v:.4f}' for v in row[1:]]
            if garble is not None and i==garble: fields[5]='nan?'
            f.write(' '.join(fields)+'\n')
names,data=table(rise,fall); write('refdel_curve.txt',names,data)
r2=list(rise); r2[8]=210.0   # code 8 faster than code 7
names,data=table(r2,fall); write('refdel_curve_nonmonotonic.txt',names,data)
names,data=table(rise,fall,drop={15:1}); write('refdel_curve_missing_edge.txt',names,data)
# point 16 out: a pulse after its rising edge, low then high again
names,data=table(rise,fall,extra={16:[(0.5e-9,0.0),(0.56e-9,VDD)]}); write('refdel_curve_glitch.txt',names,data)
names,data=table(rise,fall); write('refdel_curve_garbled.txt',names,data,garble=40)
