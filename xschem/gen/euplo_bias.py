# Types out xschem/euplo_bias.sch and .sym from a device list
import os, sys; sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schgen import Sch, sym
s = Sch()
ports = [('vdd','inout'),('vss','inout'),('ib50','in'),('ib3','in'),('r50','out'),('r5','out'),
         ('cal50','out'),('dacref','inout'),('vn4','out'),('vn4c','out'),('vp4','out')]
kinds = {'in':'ipin','out':'opin','inout':'iopin'}
for nm,d in ports: s.pin(kinds[d], nm)
def nlvt(name, W, L, d, g, src, b, reason=None):
    # low-Vt nfet
    s.mos('nl', name, W, L, d, g, src, b, reason)
def mim(name, W, L, top, bot, reason):
    # MIM capacitor (cap_mim_m3_1, about 2 fF/um2), c0 on top
    x, y = s._pos()
    s.items.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 W={W} L={L} MF=1 spiceprefix=X}}\n")
    s.label(x, y-30, top); s.label(x, y+30, bot)
    s._reason(x, y, reason)
# ib50 reference: four W=1 L=16 units in series at 50 nA under a W=1 L=8 cascode at vn4c, the very
# stack that each copy below repeats, so reference and copies sit at one drain voltage. The pin is the
# cascode's drain; a low-Vt follower from vdd drives the 45 unit gates (about 3.8 pF) of line g50 from it.
# The loop pin -> MF1 -> g50 -> M9..M12 -> pin forces the reference's current to the pin's whatever
# the follower's Vgs, so the follower adds no error; the 50 nA then only moves the pin (CC1, CC2).
s.mos('n','M8',1,8,'ib50','vn4c','n50s','vss','ib50 reference cascode, as every copy: holds the stack at the copies\' drain voltage')
for i in range(4):
    d = 'n50s' if i==0 else f'n50a{i}'
    src = 'vss' if i==3 else f'n50a{i+1}'
    s.mos('n',f'M{9+i}',1,16,d,'g50',src,'vss','ib50 reference, 4 x W=1 L=16 in series: 64 um2, gate on the driven line g50' if i==0 else 'ib50 reference, series unit')
nlvt('MF1', 16, 0.5, 'vdd', 'ib50', 'g50', 'vss', 'g50 follower, low Vt, wide: weak inversion at 215 nA: the pin sits 0.39 to 0.52 V above g50 (1.27 V at ss_cold)')
s.mos('n','MF2',1,16,'g50','g50','vss','vss','follower load, a diode on g50: about 200 nA, more as g50 overshoots, so g50 comes down fast')
mim('CC1', 11, 11, 'ib50', 'vdd', 'loop compensation, half of 0.55 pF: crossing gm(ref)/C near 95 kHz, 62 to 67 degrees of margin')
mim('CC2', 11, 11, 'ib50', 'vss', 'other half to vss: the supply ramp lifts the pin by half its step, no more')
s.newrow()
# vn4 from the bench's 2 uA: ten W=1 L=16 units, 200 nA each; 2 uA charges the chip's vn4 gates in a few us
s.mos('n','MV',1,16,'ib3','ib3','vss','vss','ib3 diode, 10 units W=1 L=16 in parallel (mult=10): each vn4 unit then carries 200 nA', mult=10)
s.res('R1', 0.35, 2, 'ib3', 'vn4', 'vss', 'isolates the ib3 pin from the vn4 gate line; no DC current')
s.newrow()
# vn4c: a vp4 unit into a long diode, sets the cascodes' gates
s.mos('p','M3',1,8,'vn4c','vp4','vdd','vdd','vp4 unit copy: 200 nA into the vn4c diode')
s.mos('n','M4',0.42,16,'vn4c','vn4c','cx1','vss','vn4c diode, 2 x L=16: about 0.9 V at tt')
s.mos('n','M5',0.42,16,'cx1','vn4c','vss','vss','vn4c diode, lower half')
s.newrow()
# vp4: PMOS diode from a vn4 unit (drain low at ss_cold: no cascode)
s.mos('p','M6',1,8,'vp4','vp4','vdd','vdd','vp4 diode, unit W=1 L=8 at 200 nA')
s.mos('n','M7',1,16,'vp4','vn4','vss','vss','vn4 unit into the vp4 diode')
s.newrow()
# 500 nA into the PMOS diode: ten copies of the ib50 stack on line g50, written as one stack of devices
# of mult=10 (identical stacks in parallel share their inner nodes)
n = 13
s.mos('n',f'M{n}',1,8,'vp50','vn4c','m50s','vss','cascode of the ten ib50 copies into the PMOS diode (mult=10), each as the reference\'s', mult=10); n += 1
for i in range(4):
    d = 'm50s' if i==0 else f'm50a{i}'
    src = 'vss' if i==3 else f'm50a{i+1}'
    s.mos('n',f'M{n}',1,16,d,'g50',src,'vss','ten ib50 copies (mult=10), each the reference\'s stack: 64 um2, 0.4 % against it' if i==0 else 'ten ib50 copies, series unit (mult=10)', mult=10); n += 1
s.newrow()
# PMOS side: one 50 nA unit everywhere, 3 x W=1.6 L=19 (Vov about 0.3 V, 91 um2: 0.45 % of sigma) under
# its own cascode gated at the diode node; the legs differ only by how many units they repeat
def unit(tag, out, reason, creason, count=1, name=None):
    # count: identical units in parallel, one stack of devices of mult=count; name: the cascode's,
    # where a bench reads the output current from it
    global n
    s.mos('p',name or f'M{n}',2,0.5,out,'vp50',f'{tag}d','vdd',creason,mult=count); n += 1
    for i in range(3):
        src = 'vdd' if i==0 else f'{tag}{i}'
        d = f'{tag}d' if i==2 else f'{tag}{i+1}'
        s.mos('p',f'M{n}',1.6,19,d,'vp50',src,'vdd',reason if i==0 else
              'series unit of the stack' + (f' (mult={count})' if count > 1 else ''),mult=count); n += 1
unit('pd_', 'vp50', '500 nA diode, 10 units in parallel (mult=10), each 3 x W=1.6 L=19 at 50 nA',
     'unit cascode, wide and short: holds the unit at vdd - Vdsat (mult=10, one a unit)', count=10)
s.newrow()
unit('pc_', 'cal50', 'cal source, one unit: 50 nA = N*Ib2', 'cal cascode: output 0.3 to 1.2 V', name='MOCAL')
s.newrow()
unit('p5_', 'r5', 'reference stage, 50 nA side: one unit', 'r5 cascode, as every unit', name='MO5')
s.newrow()
unit('p50_', 'r50', 'reference stage, 500 nA side: 10 units in parallel (mult=10), N = 10 by repetition',
     'r50 cascodes, one a unit (mult=10)', count=10, name='MO50')
s.newrow()
# vp50 kick: at power-up the 12 pF of vp50 sit near vdd and the 500 nA alone would take some 30 us to
# pull them down. A replica of one unit's first device shows whether the units conduct; while it
# carries less than a stack of four vn4 units (about 50 nA, a third of its settled 150 nA), kick node kp is
# high and MK1 pulls vp50 down with up to the current of MK2. Once on, kp sits at 0 V and MK1 is off.
s.mos('p','MR1',1.6,19,'kd','vp50','vdd','vdd','vp50 replica, one unit device: 3 times a unit, 150 nA settled; 1 of 70 unit gates on vp50')
for i in range(4):
    s.mos('n',f'MR{2+i}',1,16,'kd' if i==0 else f'kds{i}','vn4','vss' if i==3 else f'kds{i+1}','vss',
          'replica\'s threshold, four vn4 units in series: about 50 nA, a third of the replica\'s' if i==0 else 'replica\'s threshold, series unit')
s.mos('p','MI1',0.42,1,'kp','kd','vdd','vdd','inverter: kp high while the replica is off')
s.mos('n','MI2',0.42,1,'kp','kd','vss','vss','inverter, pull-down: holds kp at 0 V once the units conduct')
s.mos('n','MK1',1,4,'vp50','kp','kx','vss','vp50 kick switch, L=4: off at 0 V of gate, under 10 pA at ff_hot')
s.mos('n','MK2',2,1,'kx','vn4','vss','vss','kick current limit: a 2/1 device at vn4, about 4.5 uA (12 pF move 1.2 V in 3 us)')
s.newrow()
# dacref: one 50 nA unit into ten NMOS legs; one leg copied out of the DAC's reference pin gives 5 nA
unit('pr_', 'nd5', 'DAC reference, one 50 nA unit', 'its cascode')
s.newrow()
s.mos('n','M%d'%n,1,16,'nd5','nd5','nd5a','vss','5 nA diode, ten legs of 2 x W=1 L=16 in parallel (mult=10) take the 50 nA',mult=10); n+=1
s.mos('n','M%d'%n,1,16,'nd5a','nd5','vss','vss','5 nA diode, lower half of the ten legs (mult=10)',mult=10); n+=1
s.newrow()
s.mos('n','M%d'%n,1,2,'dacref','vn4c','ndc','vss','dacref cascode: holds the copy near its diode Vds'); n+=1
s.mos('n','M%d'%n,1,16,'ndc','nd5','ndc2','vss','dacref copy, one leg: 5 nA'); n+=1
s.mos('n','M%d'%n,1,16,'ndc2','nd5','vss','vss','dacref copy, lower half'); n+=1
s.newrow()
# nd5 kick: 50 nA alone charges the legs' 2.6 pF of gate to 0.5 V in about 25 us. A replica leg shows
# whether the legs conduct; while it carries less than a 25 nA vp4 stack, kn is high and MK3, a
# follower from vdd, lifts nd5. Once on, kn sits near 0 V and MK3 is off with its gate under its source.
s.mos('n','MR6',2,2,'kn','nd5','vss','vss','nd5 replica, W/L 32 times a leg\'s: about 100 nA settled')
for i in range(4):
    s.mos('p',f'MR{7+i}',1,16,'kn' if i==0 else f'kns{i}','vp4','vdd' if i==3 else f'kns{i+1}','vdd',
          'replica\'s threshold, four W=1 L=16 at vp4 in series: about 25 nA, a quarter of the replica\'s' if i==0 else 'replica\'s threshold, series unit')
s.mos('n','MK3',1,2,'vdd','kn','nd5','vss','nd5 kick follower: lifts nd5 while kn is high')
s.newrow()
# estimated wire loads
s.wire('CW1', '5f', 'r50')
s.wire('CW2', '5f', 'r5')
s.wire('CW3', '5f', 'cal50')
s.wire('CW4', '5f', 'dacref')
s.wire('CW5', '5f', 'vn4')
s.wire('CW6', '5f', 'vn4c')
s.wire('CW7', '5f', 'vp4')
s.write(sys.argv[1]+'/euplo_bias.sch','euplo_bias: bias mirrors from ib50 (generated by xschem/gen/euplo_bias.py)')
sym(sys.argv[1]+'/euplo_bias.sym', ports)
