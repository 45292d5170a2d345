"""Type out nonoverlap.sch and clkdriver.sch from the sizes in design.py."""
import sys, subprocess, re
import schgen, design
RC = '/opt/pdk/sky130A/libs.tech/xschem/xschemrc'
NO_TEXT = [
    'nonoverlap: two-phase non-overlap generator (nfet_01v8 / pfet_01v8 only)',
    'typed out by scripts/clock/gen_sch.py',
    'PH2 = NOR3(c2, en2b, fb1) is high only while CLK and its delayed copy are high; PH1 = NOR3(c1, en1b, fb2) only while both are low.',
    'c1 = NAND(clkb, clkdb), c2 = NAND(clki, clkd): a phase starts on the delayed clock edge (4 inverters L=1, >=1.5 ns at ss_cold, so',
    'the enable flops have settled) and ends on the direct edge, so a phase never runs past its CLK half.',
    'fb1/fb2: each PH output through two L=2.4 delay inverters into the other NOR3 (dead time about 4 ns at ff_hot, 7 ns at ss_cold).',
]
CD_TEXT = [
    'clkdriver: current-limited charge-pump clock driver (nfet_01v8 / pfet_01v8 only)',
    'typed out by scripts/clock/gen_sch.py',
    'CK = not PH. Pull-down: MNMIR (mirror of nbh) + series switch MNSW (gate dn = PH and CKX above mid-rail).',
    'Pull-up: MPMIR (mirror of pb) + series switch MPSW (gate pub = NAND(phb, PH delayed), so the rise waits ~6 ns at ss_cold after PH falls).',
    'Bias: NBIAS drives only the gates of MNREF1-4 (0.5 uA), so switching never kicks NBIAS; pb = PMOS diode stack, nbh = NMOS diode stack',
    'fed by the matched copy MPPC; MNCAP / MPCAP hold nbh / pb against the switches. Mirrors stay biased; only the series switches toggle.',
    'BS = full-swing copy of CK sensed at mid-rail (4 inverters); PD = NOR(phb, BS) = PH and not BS.',
]
def build(outdir):
    no = design.nonoverlap(); cd = design.clkdriver2()
    schgen.write(outdir + '/nonoverlap.sch', design.NO_PORTS, no.devs, cols=10, texts=NO_TEXT)
    schgen.write(outdir + '/clkdriver.sch', design.CD_PORTS, cd.devs, cols=10, texts=CD_TEXT)
    return no, cd
def netlist(path, outdir):
    name = path.split('/')[-1].replace('.sch', '.spice')
    subprocess.run(['xschem', '--rcfile', RC, '-n', '-s', '-q', '-x', '-o', outdir, '-N', name, path],
                   capture_output=True, text=True, check=False)
    return open(outdir + '/' + name).read()
def to_subckt(netl, name):
    """xschem top-level netlist -> a .subckt usable in a testbench."""
    lines = netl.replace('\n+', ' ').splitlines()
    out = []
    for l in lines:
        if l.startswith('**.subckt'): out.append(l[2:])
        elif l.startswith('**.ends'): out.append('.ends')
        elif l.startswith('X'): out.append(l)
    return '\n'.join(out) + '\n'
def devkey(line):
    t = line.split()
    p = dict(x.split('=', 1) for x in t[6:] if '=' in x)
    return (t[0].upper(), tuple(t[1:5]), t[5], float(p['W']), float(p['L']), int(float(p.get('m', p.get('mult', 1)))))
def compare(sub_x, cell, name, ports):
    mine = cell.spice(name, ports)
    a = sorted(devkey(l) for l in sub_x.splitlines() if l.startswith('X'))
    b = sorted(devkey(l) for l in mine.splitlines() if l.startswith('X'))
    hx = [l for l in sub_x.splitlines() if l.startswith('.subckt')][0].split()
    return a == b and hx[2:] == ports, len(a), hx
if __name__ == '__main__':
    outdir = sys.argv[1] if len(sys.argv) > 1 else 'xschem'
    no, cd = build(outdir)
    for f, cell, ports in (('nonoverlap', no, [p for p, _ in design.NO_PORTS]), ('clkdriver', cd, [p for p, _ in design.CD_PORTS])):
        n = netlist(outdir + '/%s.sch' % f, outdir)
        sx = to_subckt(n, f)
        open(outdir + '/%s_sub.spice' % f, 'w').write(sx)
        print(f, compare(sx, cell, f, ports))
