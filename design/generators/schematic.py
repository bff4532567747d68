"""Helpers that write xschem schematics with a label on every device pin."""
import sys

PIN = {
    'nmos': {'D': (20, -30), 'G': (-20, 0), 'S': (20, 30), 'B': (20, 0)},
    'pmos': {'D': (20, 30), 'G': (-20, 0), 'S': (20, -30), 'B': (20, 0)},
    'cmim': {'P': (0, -30), 'M': (0, 30)},
    'cpara': {'P': (0, -30), 'M': (0, 30)},
    'rppd': {'P': (0, -30), 'M': (0, 30)},
}
SYM = {
    'nmos': 'sg13g2_pr/sg13_lv_nmos.sym',
    'pmos': 'sg13g2_pr/sg13_lv_pmos.sym',
    'cmim': 'sg13g2_pr/cap_cmim.sym',
    'cpara': 'sg13g2_pr/cap_cpara.sym',
    'rppd': 'sg13g2_pr/rppd.sym',
}


def attrs(kind, name, p):
    if kind in ('nmos', 'pmos'):
        return ('name=%s l=%s w=%s ng=%s m=%s model=sg13_lv_%s spiceprefix=X'
                % (name, p['l'], p['w'], p.get('ng', 1), p.get('m', 1), kind))
    if kind == 'cmim':
        return 'name=%s model=cap_cmim w=%s l=%s m=1 spiceprefix=X' % (name, p['w'], p['l'])
    if kind == 'cpara':
        return 'name=%s model=cparasitic C=%s spiceprefix=X' % (name, p['c'])
    if kind == 'rppd':
        return 'name=%s w=%s l=%s model=rppd body=%s m=1 b=0 spiceprefix=X' % (
            name, p['w'], p['l'], p['body'])


def write(path, title, ports, devices, notes=()):
    out = ['v {xschem version=3.4.8RC file_version=1.3}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
    out.append('T {%s} -400 -460 0 0 0.4 0.4 {}' % title)
    out.append('T {written by design/generators, edit there} -400 -420 0 0 0.2 0.2 {}')
    y = -400
    for i, (lab, d) in enumerate(ports):
        sym = {'in': 'ipin.sym', 'out': 'opin.sym', 'io': 'iopin.sym'}[d]
        flip = '0 0' if d == 'in' else '0 1'
        if d == 'out':
            flip = '0 0'
        out.append('C {%s} -400 %d %s {name=p%d lab=%s}' % (sym, y, flip, i + 1, lab))
        y += 40
    label = 0
    for i, dev in enumerate(devices):
        kind, name, p, pins, note = dev
        col, row = divmod(i, 40)
        x = 600 * col
        yy = 200 * row
        out.append('C {%s} %d %d 0 0 {%s}' % (SYM[kind], x, yy, attrs(kind, name, p)))
        for pin, net in pins.items():
            dx, dy = PIN[kind][pin]
            label += 1
            flip = '0 0' if dx < 0 else '0 1'
            out.append('C {lab_pin.sym} %d %d %s {name=l%d lab=%s}' % (x + dx, yy + dy, flip, label, net))
        if note:
            out.append('T {%s} %d %d 0 0 0 0.15 0.15 {}' % (note, x + 60, yy - 40))
    for k, (text) in enumerate(notes):
        out.append('T {%s} -400 %d 0 0 0.2 0.2 {}' % (text, -600 - 40 * k))
    open(path, 'w').write('\n'.join(out) + '\n')


def write_sym(path, ports):
    left = [p for p in ports if p[1] == 'in']
    right = [p for p in ports if p[1] != 'in']
    n = max(len(left), len(right))
    h = 40 * n + 20
    top = -h // 2
    out = ['v {xschem version=3.4.8RC file_version=1.3}', 'G {}',
           'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
           'V {}', 'S {}', 'E {}']
    out += ['L 4 -100 %d 100 %d {}' % (top, top), 'L 4 100 %d 100 %d {}' % (top, -top),
            'L 4 100 %d -100 %d {}' % (-top, -top), 'L 4 -100 %d -100 %d {}' % (-top, top)]
    pos = {}
    for i, p in enumerate(left):
        pos[p[0]] = (-120, top + 30 + 40 * i, 'L')
    for i, p in enumerate(right):
        pos[p[0]] = (120, top + 30 + 40 * i, 'R')
    for lab, d in ports:
        x, y, side = pos[lab]
        dirn = {'in': 'in', 'out': 'out', 'io': 'inout'}[d]
        if side == 'L':
            out.append('L 4 -120 %d -100 %d {}' % (y, y))
            out.append('T {%s} -95 %d 0 0 0.2 0.2 {}' % (lab, y - 6))
        else:
            out.append('L 4 100 %d 120 %d {}' % (y, y))
            out.append('T {%s} 95 %d 0 1 0.2 0.2 {}' % (lab, y - 6))
        out.append('B 5 %.1f %.1f %.1f %.1f {name=%s dir=%s}' % (x - 2.5, y - 2.5, x + 2.5, y + 2.5, lab, dirn))
    out.append('T {@symname} -60 %d 0 0 0.25 0.25 {}' % (top - 25))
    out.append('T {@name} -60 %d 0 0 0.2 0.2 {}' % (-top + 5))
    open(path, 'w').write('\n'.join(out) + '\n')
