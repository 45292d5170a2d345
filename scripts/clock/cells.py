"""Device-list builders for gates (nfet_01v8 / pfet_01v8 only)."""
PL = 0.18   # logic PMOS length: cuts ff_hot off-state leakage about 25x for about 10% less drive
def _pl(l):
    return PL if l == 0.15 else l
def fet(kind, name, d, g, s, b, W, L, m=1, nf=1):
    return dict(kind=kind, name=name, nets=dict(D=d, G=g, S=s, B=b), W=W, L=L, m=m, nf=nf)
class Cell:
    def __init__(self, vdd='VDD', vss='VSS'):
        self.devs = []; self.gates = []; self.loads = []; self.vdd = vdd; self.vss = vss; self.k = 0
    def gate(self, kind, inputs, output):
        # the gate's devices are the ones added after this call
        self.gates.append(dict(kind=kind, inputs=inputs, output=output, first=len(self.devs)))
    def n(self, d, g, src, W, L=0.15, m=1, name=None):
        self.k += 1; self.devs.append(fet('nfet', name or 'MN%d' % self.k, d, g, src, self.vss, W, L, m)); return self
    def p(self, d, g, src, W, L=0.15, m=1, name=None):
        self.k += 1; self.devs.append(fet('pfet', name or 'MP%d' % self.k, d, g, src, self.vdd, W, L, m)); return self
    def inv(self, a, y, wn=0.42, wp=0.84, ln=0.15, lp=None, m=1):
        lp = PL if lp is None else lp
        self.gate('inv', [a], y)
        self.n(y, a, self.vss, wn, ln, m); self.p(y, a, self.vdd, wp, lp, m)
    def nand2(self, a, b, y, wn=0.84, wp=0.84, l=0.15):
        x = y + '_n'
        self.gate('nand2', [a, b], y)
        self.n(y, a, x, wn, l); self.n(x, b, self.vss, wn, l)
        self.p(y, a, self.vdd, wp, _pl(l)); self.p(y, b, self.vdd, wp, _pl(l))
    def nor2(self, a, b, y, wn=0.42, wp=1.68, l=0.15):
        x = y + '_p'
        self.gate('nor2', [a, b], y)
        self.p(y, a, x, wp, _pl(l)); self.p(x, b, self.vdd, wp, _pl(l))
        self.n(y, a, self.vss, wn, l); self.n(y, b, self.vss, wn, l)
    def nor3(self, a, b, c, y, wn=0.42, wp=2.0, l=0.15):
        x1, x2 = y + '_p1', y + '_p2'
        self.gate('nor3', [a, b, c], y)
        self.p(y, a, x1, wp, _pl(l)); self.p(x1, b, x2, wp, _pl(l)); self.p(x2, c, self.vdd, wp, _pl(l))
        for i in (a, b, c): self.n(y, i, self.vss, wn, l)
    def wire(self, net, femtofarads):
        self.loads.append((net, femtofarads))
    def spice(self, name, ports):
        out = ['.subckt %s %s' % (name, ' '.join(ports))]
        for d in self.devs:
            nets = d['nets']
            model = 'sky130_fd_pr__%s_01v8' % d['kind']
            out.append('X%s %s %s %s %s %s W=%s L=%s m=%d' % (d['name'], nets['D'], nets['G'], nets['S'], nets['B'], model, d['W'], d['L'], d['m']))
        for index, (net, value) in enumerate(self.loads):
            out.append('CW%d %s %s %gf' % (index + 1, net, self.vss, value))
        out.append('.ends')
        return '\n'.join(out) + '\n'
