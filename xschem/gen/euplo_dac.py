# Types out xschem/euplo_dac.sch and .sym from a device list
import os, sys; sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schgen import Sch, sym
# unit U (pfet, W=4 L=6, 24 um2): sigma(VT) 1.2 mV, gm/Id about 26/V, so about 3.1% a unit; a segment
# boundary (8 U against 7 U) has sigma(DNL) about 0.12 LSB. Its gate-to-drain transcapacitance (about
# 4 pF/A of gm, a right-half-plane zero near 60 kHz in the follower loop) is what limits the loop's speed.
WU, LU = 4, 6
WC, LC = 1, 1
s = Sch()
ports = [('vdd','inout'),('vss','inout'),('iref','inout')] + [(f'd{i}','in') for i in range(6)] + \
        [('cal','in'),('out','out'),('dump','inout'),('vn4','in')]
kinds = {'in':'ipin','out':'opin','inout':'iopin'}
for nm,d in ports: s.pin(kinds[d], nm)
n = 1
def dev(typ, W, L, d, g, src, b, reason=None, name=None, mult=1):
    global n
    s.mos(typ, name or f'M{n}', W, L, d, g, src, b, reason, mult)
    n += 1
def g4(x): return float('%.4g' % x)
# unit U = pfet W=WU L=LU at 62.5 pA (1 LSB); every weight is a count of U in parallel, all gates on g,
# written as one device of mult = count (the kit's multiplier: each U keeps its W, L and junctions)
def units(count, drain, reason):
    dev('p', WU, LU, drain, 'g', 'vdd', 'vdd', reason, mult=count)
def half(tag, drain, reason):
    # half LSB: two U in series (an error of a few pA does no harm here)
    dev('p', WU, LU, f'{tag}m', 'g', 'vdd', 'vdd', reason)
    dev('p', WU, LU, drain, 'g', f'{tag}m', 'vdd', 'half LSB: lower U of the series pair')
def casc(nd, drain, src, reason, name=None):
    # low-Vt cascode, W=WC per U, gate on g: its Vsg sits about 0.3 V under that of U
    dev('pl', g4(WC*nd), LC, drain, 'g', src, 'vdd', reason, name)
# reference: 80 U straight into X, the iref pin (no cascode: its pole would sit inside the follower loop)
units(80, 'iref', f'reference, 80 U in parallel (mult=80, each W={WU} L={LU}): 5 nA = 80 LSB; its drain X (pin iref) closes the loop through the follower')
s.newrow()
# fixed part 47.5 LSB, always on, through its cascode into out
casc(47, 'out', 'fs', 'fixed-part cascode, same density, drain on out', name='MFC')
units(47, 'fs', 'fixed 47 LSB: 47 U in parallel (mult=47)')
s.newrow()
half('fh', 'fs', 'fixed half LSB: two U in series')
s.newrow()
# switched branches: (tag, U in parallel (0: half LSB), gate to out, gate to dump, reason)
# d0..d2 binary; d3..d5 as seven 8-LSB segments from a thermometer decoder (DNL: a segment against
# 7 LSB instead of 32 against 31)
br = [('c', 0, 'cal', 'caln', 'cal branch, half LSB: steered off while cal = 1'),
      ('b0', 1, 'd0n', 'd0', 'bit 0: one U'),
      ('b1', 2, 'd1n', 'd1', 'bit 1: 2 U in parallel (mult=2)'),
      ('b2', 4, 'd2n', 'd2', 'bit 2: 4 U in parallel (mult=4)')] + \
     [(f's{k}', 8, f't{k}n', f't{k}', f'segment {k} of 7: 8 U in parallel (mult=8), on from code {8*k}') for k in range(1, 8)]
for tag, par, gon, goff, reason in br:
    casc(par if par else 0.5, f'{tag}w', f'{tag}s', 'branch cascode, same density: U drain held on and off')
    dev('p', 0.42, 0.15, 'out', gon, f'{tag}w', 'vdd', 'steering switch to out, minimum size')
    dev('p', 0.42, 0.15, 'dump', goff, f'{tag}w', 'vdd', 'steering switch to dump, as its pair')
    if par == 0:
        half(tag, f'{tag}s', reason)
    else:
        units(par, f'{tag}s', reason)
    s.newrow()
# logic, minimum size static CMOS: inverters, and the 3-to-7 thermometer decoder of d3..d5
def inv(inp, outp, reason=None):
    dev('p', 0.42, 0.15, outp, inp, 'vdd', 'vdd', reason)
    dev('n', 0.42, 0.15, outp, inp, 'vss', 'vss', None)
for inp, outp in [('d0','d0n'),('d1','d1n'),('d2','d2n'),('d5','t4n'),('cal','caln')]:
    inv(inp, outp, 'inverter, minimum size' if inp == 'd0' else None)
s.newrow()
gid = [0]
def net(tree, top, bot, typ, tag):
    # tree: input name, ('s', a, b, ...) series from top to bot, or ('p', a, b, ...) parallel
    if isinstance(tree, str):
        if typ == 'n': dev('n', 0.42, 0.15, top, tree, bot, 'vss', None)
        else:          dev('p', 0.42, 0.15, bot, tree, top, 'vdd', None)
    elif tree[0] == 'p':
        for t in tree[1:]: net(t, top, bot, typ, tag)
    else:
        inner = []
        for _ in tree[2:]:
            gid[0] += 1; inner.append(f'{tag}_{typ}{gid[0]}')
        nodes = [top] + inner + [bot]
        for i, t in enumerate(tree[1:]): net(t, nodes[i], nodes[i+1], typ, tag)
def dual(t):
    return t if isinstance(t, str) else (('s' if t[0] == 'p' else 'p'),) + tuple(dual(x) for x in t[1:])
# t_k = 1 when code >= 8k; each gate makes t_kn (pull-down network = t_k), an inverter makes t_k
dec = {1: ('p','d3','d4','d5'), 2: ('p','d4','d5'), 3: ('p','d5',('s','d4','d3')),
       5: ('s','d5',('p','d4','d3')), 6: ('s','d5','d4'), 7: ('s','d5','d4','d3')}
for k, pdn in dec.items():
    s.last = 'thermometer decoder, static CMOS, minimum size'
    net(pdn, f't{k}n', 'vss', 'n', f't{k}')
    net(dual(pdn), 'vdd', f't{k}n', 'p', f't{k}')
    inv(f't{k}n', f't{k}')
    s.newrow()
inv('t4n', 't4')
s.newrow()
# follower: the reference drain X drives g through an nfet source follower (strong pull-up) on a
# vn4 sink; a pfet follower, off by one Vgs in steady state, pulls g down only at start-up
dev('nl', 40, 0.5, 'vdd', 'iref', 'g', 'vss', 'gate-line follower, low-Vt nfet in weak inversion: g = X - Vgs, sources hard; g pole near 150 kHz on 8.5 pF', name='MN')
dev('n', 1, 16, 'g', 'vn4', 'vss', 'vss', 'follower sink, vn4 unit W=1 L=16: 200 nA, the cell\'s only bias current', name='MB')
dev('pl', 4, 0.5, 'vss', 'iref', 'g', 'vdd', 'start-up pull-down, low-Vt: reverse-biased by Vgs of MN once settled, holds g near X + Vt while X is low', name='MP')
dev('n', 20, 5, 'vss', 'iref', 'vss', 'vss', 'X compensation, nfet gate capacitor 0.8 pF: dominant pole, 2.5 x the reference units\' gate-drain transcapacitance', name='MCX')
s.newrow()
# estimated wire loads
s.wire('CW1', '5f', 'iref')
s.wire('CW2', '5f', 'out')
s.wire('CW3', '5f', 'dump')
s.write(sys.argv[1]+'/euplo_dac.sch','euplo_dac: 6-bit steered current DAC for Ib2 (generated by xschem/gen/euplo_dac.py)')
sym(sys.argv[1]+'/euplo_dac.sym', ports)
