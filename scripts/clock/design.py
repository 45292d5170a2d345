from cells import Cell

NO_PORTS = [('CLK','in'),('EN1','in'),('EN2','in'),('PH1','out'),('PH2','out'),('VDD','inout'),('VSS','inout')]
CD_PORTS = [('PH','in'),('NBIAS','in'),('CKX','in'),('CK','out'),('BS','out'),('PD','out'),('VDD','inout'),('VSS','inout')]

# Estimated wire loads to VSS, until the cells are drawn. A minimum-width met1
# or met2 route counts 0.1 fF/um. The kit's Magic tech file gives met1 25.78
# aF/um2 and 40.57 aF/um of edge to substrate (0.085 fF/um at 0.14 um), and the
# rest is coupling to neighbours. CK runs as a 4 um met2 strap for its peak
# current, 0.15 fF/um (17.5 aF/um2 and 37.76 aF/um).
FF_PER_UM = 0.1
STRAP_FF_PER_UM = 0.15
STRAPS = {'CK'}

# lengths inside a cell
LOCAL_UM = 20       # between neighbouring gates of one group
CELL_UM = 50        # between groups, or across a wide device array

# Nets that leave the cell are loaded in the driving cell up to the edge of
# the drawn pump core (230 um by 818 um), whose extracted netlist carries the
# wiring inside it. A clock driver sits at the core edge on each side, with
# nonoverlap between the two drivers.
PH_ROUTE_UM = 100   # nonoverlap to its driver
CK_ROUTE_UM = 100   # driver to the core edge
BS_ROUTE_UM = 100
PD_ROUTE_UM = 100

NO_WIRES = {
    'CLK': LOCAL_UM, 'clkb': CELL_UM, 'clki': LOCAL_UM,
    'cd1': LOCAL_UM, 'cd2': LOCAL_UM, 'cd3': LOCAL_UM, 'clkdb': LOCAL_UM, 'clkd': LOCAL_UM,
    'c1': CELL_UM, 'c2': CELL_UM,
    'EN1': LOCAL_UM, 'EN2': LOCAL_UM, 'en1b': LOCAL_UM, 'en2b': LOCAL_UM,
    'ph1i': LOCAL_UM, 'ph1b': LOCAL_UM, 'fd1_1': LOCAL_UM,
    'ph2i': LOCAL_UM, 'ph2b': LOCAL_UM, 'fd2_1': LOCAL_UM,
    'fb1': CELL_UM, 'fb2': CELL_UM,
    'PH1': PH_ROUTE_UM, 'PH2': PH_ROUTE_UM,
}

CD_WIRES = {
    'PH': LOCAL_UM, 'phb': CELL_UM, 'phd1': LOCAL_UM, 'phd2': LOCAL_UM, 'pub': CELL_UM,
    'CKX': LOCAL_UM, 'ckxl': LOCAL_UM, 'ckxh': LOCAL_UM, 'dnb': LOCAL_UM, 'dn': CELL_UM,
    'NBIAS': LOCAL_UM, 'pb': CELL_UM, 'nbh': CELL_UM,
    'ckl': LOCAL_UM, 'ckh': LOCAL_UM, 'puon': LOCAL_UM, 'bsset': LOCAL_UM, 'bsclr': LOCAL_UM,
    'bs1': LOCAL_UM, 'bsq': LOCAL_UM, 'bs1b': LOCAL_UM, 'bs1d': LOCAL_UM, 'bs2': LOCAL_UM,
    'CK': CK_ROUTE_UM, 'BS': BS_ROUTE_UM, 'PD': PD_ROUTE_UM,
}


def wire_loads(c, lengths, ports):
    # Load every net that reaches a gate, and every output. Nets inside a
    # series stack or between a mirror and its switch are left to their junctions.
    gated = {d['nets']['G'] for d in c.devs} | {net for net, kind in ports if kind == 'out'}
    gated -= {c.vdd, c.vss}
    if gated != set(lengths):
        raise ValueError('wire estimates missing for %s, unused for %s'
                         % (sorted(gated - set(lengths)), sorted(set(lengths) - gated)))
    for net, length in lengths.items():
        c.wire(net, round(length * (STRAP_FF_PER_UM if net in STRAPS else FF_PER_UM), 3))

def nonoverlap(P=None):
    Q = dict(dly_l=1.0, dly_n=4, fb_l=2.4, fb_n=2, fb_wp=1.2)
    Q.update(P or {}); P = Q
    c = Cell()
    # clock input and delayed copies
    c.inv('CLK', 'clkb', 0.42, 0.84)
    c.inv('clkb', 'clki', 0.42, 0.84)
    prev = 'clkb'
    for i in range(P['dly_n']):
        nxt = 'clkdb' if i == P['dly_n'] - 1 else 'cd%d' % (i + 1)
        c.inv(prev, nxt, 0.42, 1.0, P['dly_l'], P['dly_l'])
        prev = nxt
    c.inv('clkdb', 'clkd', 0.42, 0.84)
    # edge-selective clock gates: a phase starts on the delayed edge, ends on the direct one
    c.nand2('clkb', 'clkdb', 'c1', 0.84, 0.84)
    c.nand2('clki', 'clkd', 'c2', 0.84, 0.84)
    c.inv('EN1', 'en1b', 0.42, 0.84)
    c.inv('EN2', 'en2b', 0.42, 0.84)
    # cross-coupled NOR3 pair
    c.nor3('c1', 'en1b', 'fb2', 'ph1i', 0.42, 2.0)
    c.nor3('c2', 'en2b', 'fb1', 'ph2i', 0.42, 2.0)
    for k in ('1', '2'):
        c.inv('ph%si' % k, 'ph%sb' % k, 0.42, 1.0)
        c.inv('ph%sb' % k, 'PH%s' % k, 1.0, 2.5)
        prev = 'PH%s' % k
        for i in range(P['fb_n']):
            nxt = 'fb%s' % k if i == P['fb_n'] - 1 else 'fd%s_%d' % (k, i + 1)
            c.inv(prev, nxt, 0.42, P['fb_wp'], P['fb_l'], P['fb_l'])
            prev = nxt
    wire_loads(c, NO_WIRES, NO_PORTS)
    return c

def clkdriver2(P=None):
    """Local strong-inversion bias: NBIAS sets 0.5 uA through a PMOS diode stack (PB);
    a copy of it feeds an NMOS diode stack (NBH). Small output mirrors on PB and NBH,
    with series switches; NBIAS sees only the gate of the 0.5 uA copy."""
    Q = dict(ref_n=4, un_w=1.0, un_l=0.5, mn=172, dn_wn=1.5, dn_wp=6.0, kn=6, up_w=1.0, up_l=0.5, mp=345, kp=3,
             nsw_w=10, nsw_m=2, nsw_l=0.15, bsn_l=0.15, bs_wn=6.0, bs_wp=15.0, bs2_wn=3.0, bs2_wp=7.5, dl_wn=0.42, psw_w=10, psw_m=6, psw_l=0.18, dl_l=2.6, dl_n=2, dl_wp=1.2,
             nbcap=24, pbcap=32, capn_w=5, capn_l=5)
    Q.update(P or {}); P = Q
    c = Cell()
    c.inv('PH', 'phb', 0.42, 0.84, lp=0.15)       # PMOS on while parked
    prev = 'phb'
    for i in range(P['dl_n']):
        nxt = 'phd%d' % (i + 1)
        c.inv(prev, nxt, P['dl_wn'], P['dl_wp'], P['dl_l'], P['dl_l'])
        prev = nxt
    c.nand2('phb', prev, 'pub', 1.0, 2.0)
    # CKX sensed with a threshold at or above mid-rail (two series NMOS)
    c.n('ckxl', 'CKX', 'ckxs', 0.42, 0.15, name='MNSX1'); c.n('ckxs', 'CKX', 'VSS', 0.42, 0.15, name='MNSX2')
    c.p('ckxl', 'CKX', 'VDD', 2.0, 0.18, name='MPSX')
    c.inv('ckxl', 'ckxh', 0.42, 0.84)
    # latch the pull-down enable for the rest of the phase, so a CKX that
    # lingers at the threshold cannot stop and restart the fall
    c.nor2('ckxh', 'dn', 'dnb', 0.42, 1.68)
    c.nor2('phb', 'dnb', 'dn', P['dn_wn'], P['dn_wp'])
    # bias: NBIAS copy (ref_n series units of the W=4 L=2 reference) sinks ~2uA/ref_n from the PMOS diode stack
    prev = 'pb'
    for i in range(P['ref_n']):
        nxt = 'VSS' if i == P['ref_n'] - 1 else 'rs%d' % (i + 1)
        c.n(prev, 'NBIAS', nxt, 4, 2, 1, name='MNREF%d' % (i + 1))
        prev = nxt
    def pstack(top_drain, gate, tag):
        src = 'VDD'
        for i in range(P['kp']):
            d = top_drain if i == P['kp'] - 1 else '%s%d' % (tag, i + 1)
            c.p(d, gate, src, P['up_w'], P['up_l'], 1, name='MP%s%d' % (tag.upper(), i + 1))
            src = d
    pstack('pb', 'pb', 'pd')          # PMOS diode stack -> PB
    pstack('nbh', 'pb', 'pc')         # matched copy -> feeds the NMOS diode stack
    prev = 'nbh'
    for i in range(P['kn']):
        nxt = 'VSS' if i == P['kn'] - 1 else 'nd%d' % (i + 1)
        c.n(prev, 'nbh', nxt, P['un_w'], P['un_l'], 1, name='MND%d' % (i + 1))
        prev = nxt
    # output stage: mirrors stay biased, switches in series
    c.n('xn', 'nbh', 'VSS', P['un_w'], P['un_l'], P['mn'], name='MNMIR')
    c.n('CK', 'dn', 'xn', P['nsw_w'], P['nsw_l'], P['nsw_m'], name='MNSW')
    c.p('xp', 'pb', 'VDD', P['up_w'], P['up_l'], P['mp'], name='MPMIR')
    c.p('CK', 'pub', 'xp', P['psw_w'], P['psw_l'], P['psw_m'], name='MPSW')   # L=0.18: off for half the cycle with VDD across it
    if P['nbcap']:
        c.n('VSS', 'nbh', 'VSS', P['capn_w'], P['capn_l'], P['nbcap'], name='MNCAP')
    if P['pbcap']:
        c.p('VDD', 'pb', 'VDD', P['capn_w'], P['capn_l'], P['pbcap'], name='MPCAP')
    # BS latch: set once CK has risen past mid-rail with PH low, cleared as
    # the fall of CK is enabled, so AUX starts down with the pump node and
    # a slow CK cannot make BS chatter
    c.inv('CK', 'ckl', 0.84, 0.84)
    c.inv('ckl', 'ckh', 0.42, 0.84)
    prev = 'ckh'
    # Set only while the pull-up is on. A current-limited CK may idle above the
    # threshold in its low phase, and BS must not step AUX before PD has lifted
    # it. PH rising ends the pull-up at once, so the clear always wins.
    c.inv('pub', 'puon', 0.42, 0.84)
    c.nand2(prev, 'puon', 'bsset', 0.84, 0.84)
    c.inv('dn', 'bsclr', 0.42, 0.84)
    c.nand2('bsset', 'bsq', 'bs1', 0.84, 0.84)
    c.nand2('bs1', 'bsclr', 'bsq', 0.84, 0.84)
    # 2 um2 of gate to each rail on the latch nodes, so that the simulator's
    # charge tolerance cannot let them settle wrong within one time step
    for node in ('bs1', 'bsq', 'dnb'):
        c.n('VSS', node, 'VSS', 1.0, 2.0, name='MNC_%s' % node.upper())
        c.p('VDD', node, 'VDD', 1.0, 2.0, name='MPC_%s' % node.upper())
    c.inv('bs1', 'bs1b', 0.84, 2.0, lp=0.15)      # PMOS on while parked
    c.inv('bs1b', 'bs1d', 1.5, 3.5)
    c.inv('bs1d', 'bs2', P['bs2_wn'], P['bs2_wp'])
    c.inv('bs2', 'BS', P['bs_wn'], P['bs_wp'], ln=P['bsn_l'], lp=0.15, m=2)   # PMOS on while parked
    c.nor2('phb', 'BS', 'PD', 1.5, 6.0)
    wire_loads(c, CD_WIRES, CD_PORTS)
    return c
