"""Generate an xschem schematic from a flat device list, labels on every pin."""
PINS = {
    'nfet': {'D': (20, -30), 'G': (-20, 0), 'S': (20, 30), 'B': (20, 0)},
    'pfet': {'D': (20, 30), 'G': (-20, 0), 'S': (20, -30), 'B': (20, 0)},
}
HDR = 'v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n'

def fet(kind, name, d, g, s, b, W, L, m=1, nf=1):
    return dict(kind=kind, name=name, nets=dict(D=d, G=g, S=s, B=b), W=W, L=L, m=m, nf=nf)

def g(v):
    return '%.4g' % v

def fet_attrs(dev):
    W = float(dev['W']); nf = dev['nf']
    model = 'nfet_01v8' if dev['kind'] == 'nfet' else 'pfet_01v8'
    return ('name=%s\nW=%s\nL=%s\nnf=%d\nmult=%d\n'
            'ad=%s\npd=%s\nas=%s\nps=%s\nnrd=%s nrs=%s\n'
            'sa=0 sb=0 sd=0\nmodel=%s\nspiceprefix=X') % (
        dev['name'], dev['W'], dev['L'], dev['nf'], dev['m'],
        g(int((nf + 1) / 2) * W / nf * 0.29), g(2 * int((nf + 1) / 2) * (W / nf + 0.29)),
        g(int((nf + 2) / 2) * W / nf * 0.29), g(2 * int((nf + 2) / 2) * (W / nf + 0.29)),
        g(0.29 / W), g(0.29 / W), model)

def write(path, ports, devs, title='', cols=8, texts=()):
    """ports: list of (name, 'in'|'out'|'inout') in subckt order."""
    out = [HDR]
    y0 = -200
    for i, t in enumerate(texts):
        out.append('T {%s} -200 %d 0 0 0.4 0.4 {}\n' % (t.replace('{', '\\{').replace('}', '\\}'), y0 - 60 * (len(texts) - i)))
    sym = {'in': 'devices/ipin.sym', 'out': 'devices/opin.sym', 'inout': 'devices/iopin.sym'}
    for i, (p, d) in enumerate(ports):
        out.append('C {%s} %d %d 0 0 {name=p%d lab=%s}\n' % (sym[d], -200, i * 40, i + 1, p))
    for k, dev in enumerate(devs):
        x = 100 + (k % cols) * 320
        y = (k // cols) * 200
        out.append('C {sky130_fd_pr/%s_01v8.sym} %d %d 0 0 {%s}\n' % (dev['kind'], x, y, fet_attrs(dev)))
        for pn, (dx, dy) in PINS[dev['kind']].items():
            net = dev['nets'][pn]
            if pn == 'G':
                out.append('C {devices/lab_pin.sym} %d %d 0 0 {name=l%d%s sig_type=std_logic lab=%s}\n' % (x + dx, y + dy, k, pn, net))
            else:
                out.append('C {devices/lab_pin.sym} %d %d 0 1 {name=l%d%s sig_type=std_logic lab=%s}\n' % (x + dx, y + dy, k, pn, net))
    open(path, 'w').write(''.join(out))
