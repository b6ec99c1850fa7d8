"""Emit an xschem leaf schematic from a device list."""
MOS_T = """C {{sky130_fd_pr/{m}.sym}} {x} {y} 0 0 {{name={name}
W={W}
L={L}
nf=1
mult={mult}
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model={m}
spiceprefix=X
}}
"""
RES_T = """C {{sky130_fd_pr/res_high_po.sym}} {x} {y} 0 0 {{name={name}
W={W}
L={L}
model=res_high_po
spiceprefix=X
mult=1}}
"""
class Sch:
    def __init__(s):
        s.pins=[]; s.items=[]; s.n=0; s.col=0; s.row=0; s.lab=0
    def pin(s, kind, name):
        s.pins.append((kind,name))
    def _pos(s):
        x = 400 + 260*s.col; y = 200*s.row
        s.col += 1
        if s.col == 8: s.col = 0; s.row += 1
        return x, y
    def newrow(s):
        if s.col: s.col = 0; s.row += 1
    def label(s, x, y, net):
        s.lab += 1
        s.items.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{s.lab} sig_type=std_logic lab={net}}}\n")
    def text(s, x, y, t):
        s.items.append(f"T {{{t}}} {x} {y} 0 0 0.2 0.2 {{}}\n")
    def mos(s, typ, name, W, L, d, g, src, b, reason=None, mult=1):
        # mult: identical units in parallel, netlisted by the kit's symbol as mult=N m=N. Each unit keeps
        # its W (the kit's corner shift of Vth is a function of the instance's W) and its junctions, and
        # the kit draws the device's mismatch as slope/sqrt(W*L*mult), the sigma of the mean of N units
        x, y = s._pos()
        m = {'n':'nfet_01v8','p':'pfet_01v8','pl':'pfet_01v8_lvt','nl':'nfet_01v8_lvt'}[typ]
        s.items.append(MOS_T.format(m=m, x=x, y=y, name=name, W=W, L=L, mult=mult))
        if typ in ('n', 'nl'): pd_, ps_ = (x+20, y-30), (x+20, y+30)
        else:        pd_, ps_ = (x+20, y+30), (x+20, y-30)
        s.label(*pd_, d); s.label(x-20, y, g); s.label(*ps_, src); s.label(x+20, y, b)
        s._reason(x, y, reason)
    def res(s, name, W, L, p, m, b, reason=None):
        x, y = s._pos()
        s.items.append(RES_T.format(x=x, y=y, name=name, W=W, L=L))
        s.label(x, y-30, p); s.label(x, y+30, m); s.label(x-20, y, b)
        s._reason(x, y, reason)
    def wire(s, name, value, net, reason="estimated wire load"):
        # an estimated wire load from net to vss, kept in the schematic
        x, y = s._pos()
        s.items.append(f"C {{capa.sym}} {x} {y} 0 0 {{name={name} value={value}}}\n")
        s.label(x, y-30, net); s.label(x, y+30, 'vss')
        s.text(x-60, y+45, reason)
    def _reason(s, x, y, reason):
        # a repeated unit carries the reason of the first of its group
        if reason:
            s.last = reason
        else:
            reason = "same unit as the group's first: " + getattr(s, "last", "repeated unit")
        s.text(x-60, y+45, reason)
    def write(s, path, title):
        out = ["v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"]
        out.append(f"T {{{title}}} 0 -300 0 0 0.5 0.5 {{}}\n")
        for i,(k,nm) in enumerate(s.pins):
            out.append(f"C {{{k}.sym}} 0 {-200+i*0+ i*40} 0 0 {{name=p{i+1} lab={nm}}}\n")
        out += s.items
        open(path,'w').write(''.join(out))
def sym(path, ports):
    h = 40*len(ports)+20
    out = ["v {xschem version=3.4.5 file_version=1.2}\n",
           'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}\n',
           "G {}\nV {}\nS {}\nE {}\n",
           f"B 4 -100 -20 100 {h-20} {{}}\n"]
    for i,(nm,d) in enumerate(ports):
        y = 20+40*i
        out.append(f"B 5 -122.5 {y-2.5} -117.5 {y+2.5} {{name={nm} dir={d}}}\n")
        out.append(f"L 4 -120 {y} -100 {y} {{}}\n")
        out.append(f"T {{{nm}}} -95 {y-6} 0 0 0.15 0.15 {{}}\n")
    out.append("T {@symname} -60 -40 0 0 0.2 0.2 {}\nT {@name} -60 -60 0 0 0.2 0.2 {}\n")
    open(path,'w').write(''.join(out))
