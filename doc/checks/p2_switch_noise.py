#!/usr/bin/env python3
# p2_switch_noise.py RUNDIR: the first cut's review, FR-1, third point: does the kit's low MOS
# thermal noise of an on switch (less than 4kT/Ron) also under-count the amplification phase?
# RUNDIR is a noise bench's run folder left by signoff (run.sp, cells.spice, and the start-up file
# two levels up), for example build/signoff/vensettle/spec/noise_fast/ff_cold_temp_125.
# It reads the gds of every switch that is on in p2 (the sampler's bottom-plate short MNBP/MPBP and
# the CMFB's p2 switches) at the held-p2 operating point, writes a copy of the cells with each of
# them replaced by a resistor of 1/gds, and runs the deck with the switches and with the resistors.
# Only vn_amp_uv compares: the resistors are also "on" in p1, so the copy's sampled part is not the
# circuit's. Recorded in the document "Design review: findings, tests and results" (FR-1).
import sys,re,subprocess,os
d=sys.argv[1]
run=open(d+'/run.sp').read(); cells=open(d+'/cells.spice').read()
# p2-on switches: sampler MNBP/MPBP (bp-bn), cmfb MNP2* / MPP2* (refresh caps to vout, vcmc)
sw={'sampler':['mnbp','mpbp'],'cmfb':['mnp2bp','mpp2bp','mnp2tp','mpp2tp','mnp2bn','mpp2bn','mnp2tn','mpp2tn']}
models={}
for m in re.finditer(r'^X(\S+)\s.*?(sky130_fd_pr__\w+)',cells,re.M|re.I): models[m.group(1).lower()]=m.group(2)
i=run.index('.control'); j=run.index('.endc')
ctl=run[i:j]
# keep the control block up to the p2 op, then print gds of each switch
k=ctl.index('print op_out_cm_v')
c=ctl[:k]
for cell,devs in sw.items():
    xs={'sampler':'xsamp','cmfb':'xcmfb'}[cell]
    for dv in devs:
        c+=f"let g_{dv} = @m.xdut.{xs}.x{dv}.m{models[dv]}[gds]\necho gds {cell} {dv} $&g_{dv}\n"
open(d+'/gds.sp','w').write(run[:i]+c+'.endc\n'+run[j+5:])
env=dict(os.environ,SPICE_USERINIT_DIR=os.path.abspath(d+'/../../../spice'))
r=subprocess.run(['ngspice','-b','gds.sp'],cwd=d,capture_output=True,text=True,env=env)
g={}
for l in r.stdout.splitlines():
    m=re.match(r'gds (\w+) (\w+) (\S+)',l)
    if m: g[(m.group(1),m.group(2))]=float(m.group(3))
assert len(g)==10, r.stdout[-2000:]
# replace each switch line (with continuation lines) by a resistor 1/gds between drain and source
lines=cells.split('\n'); out=[]; cur=None; skip=False
for l in lines:
    m=re.match(r'\.subckt (\w+)',l)
    if m: cur=m.group(1)
    if skip and l.startswith('+'): continue
    skip=False
    m=re.match(r'^X(\w+) (\S+) (\S+) (\S+) (\S+) ',l)
    if m and cur in sw and m.group(1).lower() in sw[cur]:
        dv=m.group(1).lower(); r_=1/g[(cur,dv)]
        out.append(f'R{dv} {m.group(2)} {m.group(4)} {r_:.6g}  $ {dv} at its p2 on-resistance')
        skip=True; print(f'{cur}.{dv}: {r_:.1f} ohm'); continue
    out.append(l)
open(d+'/cells_r.spice','w').write('\n'.join(out))
open(d+'/run_r.sp','w').write(run.replace('.include cells.spice','.include cells_r.spice'))
for deck in ['run.sp','run_r.sp']:
    r=subprocess.run(['ngspice','-b',deck],cwd=d,capture_output=True,text=True,env=env)
    v=[l for l in r.stdout.splitlines() if re.match(r'vn_(amp|sampled)_uv|vn_out_uv',l)]
    print(deck, ' '.join(v))
