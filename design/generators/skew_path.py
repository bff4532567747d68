#!/usr/bin/env python3
"""Writes the xschem leaf schematics and symbols of the fine-skew path."""
import sys
out = sys.argv[1]

HEAD = 'v {xschem version=3.4.8RC file_version=1.3}\nG {}\nK {}\nV {}\nS {}\nE {}\n'
NMOS = 'sg13g2_pr/sg13_lv_nmos.sym'
PMOS = 'sg13g2_pr/sg13_lv_pmos.sym'
CPARA = 'sg13g2_pr/cap_cpara.sym'


class Sheet:
    def __init__(self, title):
        self.lines = [HEAD.rstrip('\n'), f'T {{{title}}} -600 -700 0 0 0.4 0.4 {{}}',
                      'T {written by design/generators, edit there} -600 -660 0 0 0.2 0.2 {}']
        self.label = 0
        self.pin = 0

    def lab(self, x, y, net, flip=0):
        self.label += 1
        self.lines.append(f'C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.label} lab={net}}}')

    def port(self, kind, net, y):
        self.pin += 1
        flip = 1 if kind == 'iopin' else 0
        self.lines.append(f'C {{{kind}.sym}} -600 {y} 0 {flip} {{name=p{self.pin} lab={net}}}')

    def note(self, x, y, text):
        self.lines.append(f'T {{{text}}} {x} {y} 0 0 0.2 0.2 {{}}')

    def mos(self, kind, x, y, name, d, g, s, b, w, l='0.13u', ng=1, note=None):
        model = 'sg13_lv_nmos' if kind == 'n' else 'sg13_lv_pmos'
        sym = NMOS if kind == 'n' else PMOS
        self.lines.append(f'C {{{sym}}} {x} {y} 0 0 {{name={name} l={l} w={w} ng={ng} m=1 model={model} spiceprefix=X}}')
        dy = -30 if kind == 'n' else 30
        self.lab(x + 20, y + dy, d, 1)
        self.lab(x - 20, y, g)
        self.lab(x + 20, y - dy, s, 1)
        self.lab(x + 20, y, b, 1)
        if note:
            self.note(x + 60, y - 10, note)

    def cap(self, x, y, name, top, bottom, value, note=None):
        self.lines.append(f'C {{{CPARA}}} {x} {y} 0 0 {{name={name} model=cparasitic C={value} spiceprefix=X}}')
        self.lab(x, y - 30, top, 1)
        self.lab(x, y + 30, bottom, 1)
        if note:
            self.note(x + 60, y - 10, note)

    def write(self, path):
        with open(path, 'w') as f:
            f.write('\n'.join(self.lines) + '\n')


def symbol(path, left, right, bottom_top=()):
    """left/right: lists of (name, dir); pins are drawn in the given order."""
    rows = max(len(left), len(right))
    h = 40 * rows + 40
    top, bot = -h // 2, h // 2
    top -= top % 20
    lines = ['v {xschem version=3.4.8RC file_version=1.3}', 'G {}', 'K {type=subcircuit',
             'format="@name @pinlist @symname"', 'template="name=x1"', '}', 'V {}', 'S {}', 'E {}',
             f'L 4 -100 {top} 100 {top} {{}}', f'L 4 100 {top} 100 {bot} {{}}',
             f'L 4 100 {bot} -100 {bot} {{}}', f'L 4 -100 {bot} -100 {top} {{}}']
    pins = []
    for i, (name, d) in enumerate(left):
        y = top + 40 + 40 * i
        pins.append(('L', name, d, y))
    for i, (name, d) in enumerate(right):
        y = top + 40 + 40 * i
        pins.append(('R', name, d, y))
    return pins, lines, top, bot


def write_symbol(path, order, side):
    """order: list of (name, dir) in port order; side: dict name -> 'L' or 'R'."""
    left = [p for p in order if side[p[0]] == 'L']
    right = [p for p in order if side[p[0]] == 'R']
    rows = max(len(left), len(right))
    top = -20 * (rows + 1)
    top -= top % 20
    bot = top + 40 * (rows + 1)
    lines = ['v {xschem version=3.4.8RC file_version=1.3}', 'G {}', 'K {type=subcircuit',
             'format="@name @pinlist @symname"', 'template="name=x1"', '}', 'V {}', 'S {}', 'E {}',
             f'L 4 -100 {top} 100 {top} {{}}', f'L 4 100 {top} 100 {bot} {{}}',
             f'L 4 100 {bot} -100 {bot} {{}}', f'L 4 -100 {bot} -100 {top} {{}}']
    place = {}
    for i, (name, d) in enumerate(left):
        place[name] = (-120, top + 40 + 40 * i, d)
    for i, (name, d) in enumerate(right):
        place[name] = (120, top + 40 + 40 * i, d)
    for name, d in order:
        x, y, d = place[name]
        xi = -100 if x < 0 else 100
        lines.append(f'L 4 {x} {y} {xi} {y} {{}}')
    for name, d in order:
        x, y, d = place[name]
        lines.append(f'B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir={d}}}')
    for name, d in order:
        x, y, d = place[name]
        if x < 0:
            lines.append(f'T {{{name}}} -95 {y - 6} 0 0 0.2 0.2 {{}}')
        else:
            lines.append(f'T {{{name}}} 95 {y - 6} 0 1 0.2 0.2 {{}}')
    lines.append(f'T {{@symname}} -60 {top - 20} 0 0 0.25 0.25 {{}}')
    lines.append(f'T {{@name}} -60 {bot + 5} 0 0 0.2 0.2 {{}}')
    with open(path, 'w') as f:
        f.write('\n'.join(lines) + '\n')


def ports(sheet, order):
    kinds = {'in': 'ipin', 'out': 'opin', 'inout': 'iopin'}
    for i, (name, d) in enumerate(order):
        sheet.port(kinds[d], name, -600 + 40 * i)


def bus(prefix, items):
    return ','.join(f'{prefix}[{i}]' for i in items)


# delay line
order = [('IN', 'in'), ('TAP[31:0]', 'out'), ('VBN_DL', 'in'), ('VBP_DL', 'in'),
         ('VDDD', 'inout'), ('VSS', 'inout')]
s = Sheet('fine-skew delay line')
ports(s, order)
chain_in = 'B[30:0],IN'
s.note(-300, -660, 'each tap is two starved inverters, both edges of each limited by the VBN_DL and VBP_DL mirrors')
s.mos('p', 0, -300, 'MP1[31:0]', 'PA[31:0]', 'VBP_DL', 'VDDD', 'VDDD', '20u', '0.5u', 2,
      '10x the 2u/0.5u reference, 100 uA; two fingers halve the drain on PA')
s.mos('p', 0, -200, 'MP2[31:0]', 'A[31:0]', chain_in, 'PA[31:0]', 'VDDD', '2.4u', ng=2,
      note='switch at the output keeps the bias gate off the swinging node; wide enough not to limit at ss')
s.mos('n', 0, -100, 'MN2[31:0]', 'A[31:0]', chain_in, 'NA[31:0]', 'VSS', '1.2u', ng=2,
      note='switch, half the PMOS width')
s.mos('n', 0, 0, 'MN1[31:0]', 'NA[31:0]', 'VBN_DL', 'VSS', 'VSS', '10u', '0.5u', 2,
      '10x the 1u/0.5u reference, 100 uA')
s.mos('p', 0, 150, 'MP3[31:0]', 'PB[31:0]', 'VBP_DL', 'VDDD', 'VDDD', '20u', '0.5u', 2, 'as MP1')
s.mos('p', 0, 250, 'MP4[31:0]', 'B[31:0]', 'A[31:0]', 'PB[31:0]', 'VDDD', '2.4u', ng=2, note='as MP2')
s.mos('n', 0, 350, 'MN4[31:0]', 'B[31:0]', 'A[31:0]', 'NB[31:0]', 'VSS', '1.2u', ng=2, note='as MN2')
s.mos('n', 0, 450, 'MN3[31:0]', 'NB[31:0]', 'VBN_DL', 'VSS', 'VSS', '10u', '0.5u', 2, 'as MN1')
s.note(-300, 560, 'tap buffer: keeps the tap wire and the mux off the chain nodes')
s.mos('p', 0, 650, 'MP5[31:0]', 'C[31:0]', 'B[31:0]', 'VDDD', 'VDDD', '0.6u',
      note='small input load on the chain node')
s.mos('n', 0, 750, 'MN5[31:0]', 'C[31:0]', 'B[31:0]', 'VSS', 'VSS', '0.3u', note='half MP5, light load on the chain')
s.mos('p', 0, 850, 'MP6[31:0]', 'TAP[31:0]', 'C[31:0]', 'VDDD', 'VDDD', '1.6u',
      note='drives the tap wire and one mux input')
s.mos('n', 0, 950, 'MN6[31:0]', 'TAP[31:0]', 'C[31:0]', 'VSS', 'VSS', '0.8u', note='half MP6')
s.cap(0, 1100, 'C1[31:0]', 'TAP[31:0]', 'VSS', '4f', 'tap wire to the mux, about 20 um')
s.note(-300, 1200, 'dummy stage: B[31] sees the same load as every other chain node')
s.mos('p', 0, 1300, 'MP7', 'PD', 'VBP_DL', 'VDDD', 'VDDD', '20u', '0.5u', 2, 'dummy stage: tap 31 sees the same load as the others')
s.mos('p', 0, 1400, 'MP8', 'AD', 'B[31]', 'PD', 'VDDD', '2.4u', ng=2, note='as MP2')
s.mos('n', 0, 1500, 'MN8', 'AD', 'B[31]', 'ND', 'VSS', '1.2u', ng=2, note='as MN2')
s.mos('n', 0, 1600, 'MN7', 'ND', 'VBN_DL', 'VSS', 'VSS', '10u', '0.5u', 2, 'as MN1')
s.mos('p', 0, 1700, 'MP9', 'PE', 'VBP_DL', 'VDDD', 'VDDD', '20u', '0.5u', 2, 'as MP3')
s.mos('p', 0, 1800, 'MP10', 'BD', 'AD', 'PE', 'VDDD', '2.4u', ng=2, note='as MP4')
s.mos('n', 0, 1900, 'MN10', 'BD', 'AD', 'NE', 'VSS', '1.2u', ng=2, note='as MN4')
s.mos('n', 0, 2000, 'MN9', 'NE', 'VBN_DL', 'VSS', 'VSS', '10u', '0.5u', 2, 'as MN3')
s.write(f'{out}/delay_line.sch')
write_symbol(f'{out}/delay_line.sym', order,
             {'IN': 'L', 'TAP[31:0]': 'R', 'VBN_DL': 'L', 'VBP_DL': 'L', 'VDDD': 'L', 'VSS': 'L'})

# tap mux
order = [('TAP[31:0]', 'in'), ('SEL[4:0]', 'in'), ('OUT', 'out'), ('VDDD', 'inout'), ('VSS', 'inout')]
s = Sheet('32:1 tap mux')
ports(s, order)
s.note(-300, -660, 'every path: input inverter, then five levels of transmission-gate 2:1 and inverter')
s.mos('p', 0, -300, 'MP1[31:0]', 'Y[31:0]', 'TAP[31:0]', 'VDDD', 'VDDD', '1u',
      note='input inverter: the same gate load on every tap, whatever SEL is')
s.mos('n', 0, -200, 'MN1[31:0]', 'Y[31:0]', 'TAP[31:0]', 'VSS', 'VSS', '0.5u', note='half MP1')
s.mos('p', 0, -50, 'MP2[4:0]', 'SB[4:0]', 'SEL[4:0]', 'VDDD', 'VDDD', '2u',
      note='select complements; SEL is static while edges pass')
s.mos('n', 0, 50, 'MN2[4:0]', 'SB[4:0]', 'SEL[4:0]', 'VSS', 'VSS', '1u', note='half MP2')
wires = ['1f', '2f', '4f', '8f']
y = 200
source = 'Y'
count = 32
for level in range(5):
    n = count // 2
    hi = n - 1
    even = bus(source, range(count - 2, -1, -2))
    odd = bus(source, range(count - 1, -1, -2))
    x = f'X{level}[{hi}:0]' if n > 1 else f'X{level}'
    sel, selb = f'SEL[{level}]', f'SB[{level}]'
    arr = f'[{hi}:0]' if n > 1 else ''
    s.note(-300, y - 60, f'level {level}: SEL[{level}] picks the odd input')
    s.mos('n', 0, y, f'MN{10 + 4 * level}{arr}', x, selb, even, 'VSS', '0.5u',
          note='transmission gates near minimum: they drive one inverter')
    s.mos('p', 0, y + 100, f'MP{10 + 4 * level}{arr}', x, sel, even, 'VDDD', '1u', note='PMOS half of the gate, twice the NMOS')
    s.mos('n', 0, y + 200, f'MN{11 + 4 * level}{arr}', x, sel, odd, 'VSS', '0.5u', note='odd input, as the even one')
    s.mos('p', 0, y + 300, f'MP{11 + 4 * level}{arr}', x, selb, odd, 'VDDD', '1u', note='odd input, as the even one')
    if level < 4:
        nxt = f'Z{level}[{hi}:0]'
        s.mos('p', 0, y + 400, f'MP{12 + 4 * level}{arr}', nxt, x, 'VDDD', 'VDDD', '1u', note='restoring inverter between levels')
        s.mos('n', 0, y + 500, f'MN{12 + 4 * level}{arr}', nxt, x, 'VSS', 'VSS', '0.5u', note='half the PMOS')
        s.cap(0, y + 620, f'C{level + 1}{arr}', nxt, 'VSS', wires[level],
              f'wire to level {level + 1}, about {5 * 2 ** level} um')
        source = f'Z{level}'
        y += 800
    else:
        s.mos('p', 0, y + 400, 'MP30', 'OUT', x, 'VDDD', 'VDDD', '2u',
              note='drives the reset driver input and its wire')
        s.mos('n', 0, y + 500, 'MN30', 'OUT', x, 'VSS', 'VSS', '1u', note='half MP30')
        s.cap(0, y + 620, 'C5', 'OUT', 'VSS', '4f', 'wire to the reset driver, about 20 um')
    count = n
s.write(f'{out}/tap_mux.sch')
write_symbol(f'{out}/tap_mux.sym', order,
             {'TAP[31:0]': 'L', 'SEL[4:0]': 'L', 'OUT': 'R', 'VDDD': 'L', 'VSS': 'L'})

# reset driver
order = [('IN', 'in'), ('GATE', 'in'), ('ISO', 'in'), ('RST_G', 'out'), ('ISO_G', 'out'),
         ('VB_DRV', 'in'), ('VDDD', 'inout'), ('VSS', 'inout')]
s = Sheet('reset driver and isolate gate logic')
ports(s, order)
s.mos('p', 0, -300, 'MP1', 'INB', 'IN', 'VDDD', 'VDDD', '3u', note='predriver for the output pair')
s.mos('n', 0, -200, 'MN1', 'INB', 'IN', 'VSS', 'VSS', '1.5u', note='half MP1')
s.mos('p', 0, -50, 'MP2', 'RST_G', 'INB', 'VDDD', 'VDDD', '6u', ng=2,
      note='pull-up: RST_G rise closes the reset switch, no slew limit')
s.mos('n', 0, 50, 'MN2', 'RST_G', 'INB', 'NL', 'VSS', '8u', ng=4,
      note='pull-down switch, wide so that MN3 alone sets the fall')
s.mos('n', 0, 150, 'MN3', 'NL', 'VB_DRV', 'VSS', 'VSS', '40u', '0.5u', 8,
      '40x the 1u/0.5u reference, 400 uA: bounds the RST_G fall rate')
s.cap(0, 300, 'C1', 'RST_G', 'VSS', '10f', 'wire to the reset switch gate, about 50 um')
s.note(-300, 420, 'ISO_G = ISO or (GATE and RST_G low)')
s.mos('p', 0, 500, 'MP4', 'RL', 'RST_G', 'VDDD', 'VDDD', '0.3u',
      note='low trip point: ISO_G waits until RST_G is well below the reset switch threshold')
s.mos('n', 0, 600, 'MN4', 'RL', 'RST_G', 'VSS', 'VSS', '1u', note='strong pull-down; MP4 is weak, so ISO_G rises only after RST_G is low')
s.mos('p', 0, 750, 'MP5', 'PY', 'ISO', 'VDDD', 'VDDD', '2u', note='AOI21: Y = not (GATE and RL or ISO)')
s.mos('p', 0, 850, 'MP6', 'Y', 'GATE', 'PY', 'VDDD', '2u', note='stacked under MP5, same width')
s.mos('p', 0, 950, 'MP7', 'Y', 'RL', 'PY', 'VDDD', '2u', note='as MP6')
s.mos('n', 0, 1050, 'MN5', 'Y', 'GATE', 'NY', 'VSS', '1u', note='series pair, twice the single NMOS')
s.mos('n', 0, 1150, 'MN6', 'NY', 'RL', 'VSS', 'VSS', '1u', note='as MN5')
s.mos('n', 0, 1250, 'MN7', 'Y', 'ISO', 'VSS', 'VSS', '0.5u', note='single NMOS, minimum')
s.mos('p', 0, 1400, 'MP8', 'ISO_G', 'Y', 'VDDD', 'VDDD', '2u', note='drives the isolate switch gate')
s.mos('n', 0, 1500, 'MN8', 'ISO_G', 'Y', 'VSS', 'VSS', '1u', note='half MP8')
s.cap(0, 1650, 'C2', 'ISO_G', 'VSS', '10f', 'wire to the isolate switch gate, about 50 um')
s.write(f'{out}/reset_driver.sch')
write_symbol(f'{out}/reset_driver.sym', order,
             {'IN': 'L', 'GATE': 'L', 'ISO': 'L', 'RST_G': 'R', 'ISO_G': 'R', 'VB_DRV': 'L',
              'VDDD': 'L', 'VSS': 'L'})
