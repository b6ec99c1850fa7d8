#!/usr/bin/env python3
"""Reduce the extracted core netlist: parallel fingers become one device.

Reads the netlist that `signoff extract` writes from the drawn core (one line per finger, nets
named as in the schematic) and writes the same circuit with each set of parallel fingers as one
device of nf fingers:

    fingers with the same model, gate, bulk, length and finger width, between the same two nets,
    become one device with w = the fingers' total width and nf = their count; ad, as, pd and ps
    are the fingers' sums.

Dummies with all four terminals on one net carry no current and load only that net; they are
dropped, as LVS drops them. Resistor segments and every capacitor are written as read.

Why: the channel's DC benches spend their time in the transistor models, and the extraction's 633
transistor lines (605 fingers and 28 dummies) cost about four times the schematic core's 86 devices
at every Newton iteration (two operating points of the channel at tt: 14.7 s against 3.8 s of
analysis). A device of nf fingers
in the kit's model is the same current as nf parallel fingers, and its mismatch term scales with
the total area, as the average of nf independent fingers does.

usage: reduce.py IN OUT
"""
import collections
import re
import sys

STAGE_NET = re.compile(r'(?<=\s)(xin|xref)_(?=\w)')
MAX_WIDTH = 600.0   # um; above the schematic's widest device (500 um); a merged nfet of 1500 um found no bin


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith('+') and lines:
            lines[-1] += ' ' + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def main(src, dst):
    lines = logical_lines(open(src).read())
    out = ['* euplo_core extracted, with parallel fingers merged: written by layout/reduce.py from',
           '* the netlist of signoff extract; capacitances are Magic\'s, as extracted']
    groups = collections.OrderedDict()
    dropped = 0
    body_start = None
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == '.subckt':
            out.append(line)
            body_start = len(out)
            continue
        if fields[0][0] in 'Xx' and len(fields) >= 6 and 'fet' in fields[5]:
            d, g, s, b, model = fields[1:6]
            params = dict(f.split('=', 1) for f in fields[6:] if '=' in f)
            if d == g == s == b:
                dropped += 1
                continue
            key = (model, g, b, tuple(sorted((d, s))), params['l'], params['w'])
            groups.setdefault(key, []).append((d, s, params))
            continue
        if fields[0].lower() == '.ends':
            merged = []
            for n, (key, fingers) in enumerate(groups.items()):
                model, g, b, _, length, width = key
                # the orientation most fingers have
                d, s = collections.Counter((f[0], f[1]) for f in fingers).most_common(1)[0][0]
                total = {}
                for name in ('ad', 'as', 'pd', 'ps'):
                    total[name] = sum(float(f[2].get(name, '0').replace('k', 'e3')) for f in fingers)
                # a merged nfet of 1500 um found no bin in the kit's model cards: a group wider
                # than MAX_WIDTH is split into equal devices
                count = len(fingers)
                parts = -(-count * float(width) // MAX_WIDTH) if count > 1 else 1
                parts = int(max(parts, 1))
                for part in range(parts):
                    nf = count // parts + (1 if part < count % parts else 0)
                    share = nf / count
                    w = float(width) * nf
                    merged.append(f'XM{len(merged)} {d} {g} {s} {b} {model} l={length} w={w:g} nf={nf} '
                                  f'ad={total["ad"] * share:g} as={total["as"] * share:g} '
                                  f'pd={total["pd"] * share:g} ps={total["ps"] * share:g}')
            out[body_start:body_start] = merged
            out.append(line)
            continue
        out.append(line)
    out.insert(2, f'* {sum(len(f) for f in groups.values())} fingers into {len(groups)} groups; '
                  f'{dropped} dummies with all terminals on one net dropped')
    # the stages' inner nets as the schematic names them: xin_a becomes xin.a, so that a bench
    # probes xdut.xcore.xin.a in the extracted core as in the schematic
    out = [line if line.startswith('*') else STAGE_NET.sub(r'\1.', line) for line in out]
    open(dst, 'w').write('\n'.join(out) + '\n')


if __name__ == '__main__':
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
