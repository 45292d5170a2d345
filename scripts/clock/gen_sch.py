"""Type out nonoverlap.sch and clkdriver.sch from the sizes in design.py."""
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import schgen, design

RC = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'sky130A/libs.tech/xschem/xschemrc')
SCRIPT = 'scripts/clock/gen_sch.py'
GATE_SIZE = {'inv': 2, 'nand2': 4, 'nor2': 4, 'nor3': 6}

NO_TITLE = 'nonoverlap: two-phase non-overlap generator (nfet_01v8 / pfet_01v8 only)'
NO_TEXT = [
    'PH2 = NOR3(c2, en2b, fb1) is high only while CLK and its delayed copy are high; PH1 = NOR3(c1, en1b, fb2) only while both are low.',
    'c1 = NAND(clkb, clkdb), c2 = NAND(clki, clkd): a phase starts on the delayed clock edge (4 inverters L=1, >=1.5 ns at ss_cold, so',
    'the enable flops have settled) and ends on the direct edge, so a phase never runs past its CLK half.',
    'fb1/fb2: each PH output through two L=2.4 delay inverters into the other NOR3 (dead time about 4 ns at ff_hot, 7 ns at ss_cold).',
    'Logic PMOS use L=0.18 (ff_hot off-state leakage about 25x lower than at L=0.15).',
    'CW: estimated wire loads to VSS, 0.1 fF/um over the lengths in scripts/clock/design.py.',
]
CD_TITLE = 'clkdriver: current-limited charge-pump clock driver (nfet_01v8 / pfet_01v8 only)'
CD_TEXT = [
    'CK = not PH. Pull-down: MNMIR (mirror of nbh) + series switch MNSW (gate dn = PH and CKX above mid-rail).',
    'Pull-up: MPMIR (mirror of pb) + series switch MPSW (L=0.18 against ff_hot leakage) (gate pub = NAND(phb, PH delayed), so the rise waits ~6 ns at ss_cold after PH falls).',
    'Bias: NBIAS drives only the gates of MNREF1-4 (0.5 uA), so switching never kicks NBIAS; pb = PMOS diode stack, nbh = NMOS diode stack',
    'fed by the matched copy MPPC; MNCAP / MPCAP hold nbh / pb against the switches. Mirrors stay biased; only the series switches toggle.',
    'BS = full-swing copy of CK sensed at mid-rail (4 inverters); PD = NOR(phb, BS) = PH and not BS.',
    'Logic and switch PMOS use L=0.18: off-state leakage at ff_hot about 25x lower than at L=0.15 for about 10% less drive.',
    'CW: estimated wire loads to VSS, 0.1 fF/um (CK strap 0.15 fF/um) over the lengths in scripts/clock/design.py.',
]

# drawing order, by output net, one list per row of the sheet
NO_ROWS = [
    ['clkb', 'cd1', 'cd2', 'cd3', 'clkdb', 'clkd', 'clki', 'c1', 'c2'],
    ['en1b', 'ph1i', 'ph1b', 'PH1', 'fd1_1', 'fb1'],
    ['en2b', 'ph2i', 'ph2b', 'PH2', 'fd2_1', 'fb2'],
]


def device(fet):
    return dict(model=fet['kind'] + '_01v8', name=fet['name'], nets=fet['nets'], W=fet['W'], L=fet['L'],
                nf=fet['nf'], mult=fet['m'])


def gates(cell):
    found = {}
    for gate in cell.gates:
        members = cell.devs[gate['first']:gate['first'] + GATE_SIZE[gate['kind']]]
        found[gate['output']] = dict(gate, devices=[device(fet) for fet in members])
    return found


def notes(sheet, lines, y):
    for index, line in enumerate(lines):
        sheet.text(line, 0, y + 40 * index)


def wire_loads(sheet, cell, y):
    # two rows of loads, each joined to its net by a label
    for index, (net, value) in enumerate(cell.loads):
        sheet.wire_load('CW%d' % (index + 1), 200 * (index % 13), y + 200 * (index // 13), net, '%gf' % value)


def nonoverlap(cell, path):
    sheet = schgen.Sheet(NO_TITLE, SCRIPT)
    sheet.declare(design.NO_PORTS)
    by_output = gates(cell)

    # clock path, then one row per phase
    for row, outputs in enumerate(NO_ROWS):
        band = sheet.band(700 * row)
        band.logic([by_output[net] for net in outputs], 0)
    notes(sheet, NO_TEXT, 2150)
    wire_loads(sheet, cell, 2500)
    sheet.write(path)


def clkdriver(cell, path):
    sheet = schgen.Sheet(CD_TITLE, SCRIPT)
    sheet.declare(design.CD_PORTS)
    by_output = gates(cell)
    named = {fet['name']: device(fet) for fet in cell.devs}

    def pick(*names):
        return [named[name] for name in names]

    # control logic, output stage and BS path
    band = sheet.band(0)
    x = band.logic([by_output[net] for net in ('phb', 'phd1', 'phd2', 'pub')], 0)
    band.column(x, pick('MPSX'), pick('MNSX1', 'MNSX2'), 'ckxl')
    sheet.label('ckxl', x + 20, band.out)
    enable = ('ckxh', 'dnb', 'dn')
    x = band.logic([by_output[net] for net in enable], x + 240)
    band.column(x, pick('MPMIR', 'MPSW'), pick('MNSW', 'MNMIR'), 'CK')
    sheet.label('CK', x + 20, band.out)
    drawn = ('phb', 'phd1', 'phd2', 'pub') + enable
    band.logic([gate for net, gate in by_output.items() if net not in drawn], x + 240)

    # local bias, diode stacks and their hold capacitors
    stacks = [name for name in named if name.startswith(('MNREF', 'MPPD', 'MPPC', 'MND'))]
    band = sheet.band(800, 840)
    band.column(0, pick(*[n for n in stacks if n.startswith('MPPD')]), pick(*[n for n in stacks if n.startswith('MNREF')]), 'pb')
    sheet.label('pb', 20, band.out)
    band.column(400, pick(*[n for n in stacks if n.startswith('MPPC')]), pick(*[n for n in stacks if n.startswith('MND')]), 'nbh')
    sheet.label('nbh', 420, band.out)
    if 'MPCAP' in named:
        band.column(800, pick('MPCAP'), ())
    if 'MNCAP' in named:
        band.column(1000, (), pick('MNCAP'))
    for index, node in enumerate(('BS1', 'BSQ', 'DNB')):
        band.column(1200 + 200 * index, pick('MPC_' + node), pick('MNC_' + node))
    notes(sheet, CD_TEXT, 1800)
    wire_loads(sheet, cell, 2150)
    sheet.write(path)


def build(outdir):
    no = design.nonoverlap(); cd = design.clkdriver2()
    nonoverlap(no, outdir + '/nonoverlap.sch')
    clkdriver(cd, outdir + '/clkdriver.sch')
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
        elif l.startswith(('X', 'C')): out.append(l)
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
    if '--check' in sys.argv:
        for f, cell, ports in (('nonoverlap', no, [p for p, _ in design.NO_PORTS]), ('clkdriver', cd, [p for p, _ in design.CD_PORTS])):
            n = netlist(outdir + '/%s.sch' % f, outdir)
            sx = to_subckt(n, f)
            open(outdir + '/%s_sub.spice' % f, 'w').write(sx)
            print(f, compare(sx, cell, f, ports))
