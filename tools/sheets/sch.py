"""Write xschem schematics as text: every device pin carries a short stub and a net label."""
PINS = {
    'sg13g2_pr/sg13_hv_nmos.sym': {'D': (20, -30), 'G': (-20, 0), 'S': (20, 30), 'B': (20, 0)},
    'sg13g2_pr/sg13_hv_pmos.sym': {'S': (20, -30), 'G': (-20, 0), 'D': (20, 30), 'B': (20, 0)},
    'sg13g2_pr/rppd.sym': {'P': (0, -30), 'M': (0, 30)},
    'sg13g2_pr/cap_cmim.sym': {'c0': (0, -30), 'c1': (0, 30)},
    'sg13g2_pr/cap_cpara.sym': {'c0': (0, -30), 'c1': (0, 30)},
}
STUB = {'D': (0, -20), 'S': (0, 20), 'G': (-20, 0), 'B': (20, 0), 'P': (0, -20), 'M': (0, 20), 'c0': (0, -20), 'c1': (0, 20)}


def fingers(count, w, l):
    """Attributes of count matched sg13_hv_pmos units of w x l um drawn as one device of count
    fingers: the same gate area, and so the same mismatch, and one transistor for ngspice to
    evaluate rather than count."""
    return f'l={l}u w={count * w}u ng={count} m=1 model=sg13_hv_pmos spiceprefix=X'


class Sheet:
    def __init__(self, source):
        self.lines = ['v {xschem version=3.4.5 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
        self.labels = 0
        self.text(f'Written by tools/sheets/{source}: change that script and run make sheets, not this file.', -400, -440, 0.25)

    def port(self, net, x, y, kind='iopin'):
        self.lines.append(f'C {{{kind}.sym}} {x} {y} 0 0 {{name=p_{net} lab={net}}}')

    def text(self, txt, x, y, size=0.3):
        txt = txt.replace('{', '\\{').replace('}', '\\}')
        self.lines.append(f'T {{{txt}}} {x} {y} 0 0 {size} {size} {{}}')

    def label(self, net, x, y, left):
        self.labels += 1
        flip = 0 if left else 1
        self.lines.append(f'C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.labels} sig_type=std_logic lab={net}}}')

    def device(self, sym, name, x, y, attrs, pins, why=None):
        self.lines.append(f'C {{{sym}}} {x} {y} 0 0 {{name={name} {attrs}}}')
        if why:
            self.text(why, x + 40, y - 50, 0.2)
        for pin, net in pins.items():
            px, py = PINS[sym][pin]
            sx, sy = STUB[pin]
            x1, y1, x2, y2 = x + px, y + py, x + px + sx, y + py + sy
            self.lines.append(f'N {x1} {y1} {x2} {y2} {{lab={net}}}')
            self.label(net, x2, y2, left=sx < 0)

    def nmos(self, name, x, y, w, l, d, g, s, b='vss', m=1, why=None):
        self.device('sg13g2_pr/sg13_hv_nmos.sym', name, x, y,
                    f'l={l}u w={w}u ng=1 m={m} model=sg13_hv_nmos spiceprefix=X', {'D': d, 'G': g, 'S': s, 'B': b}, why)

    def pmos(self, name, x, y, w, l, d, g, s, b='vdd', m=1, why=None):
        self.device('sg13g2_pr/sg13_hv_pmos.sym', name, x, y,
                    f'l={l}u w={w}u ng=1 m={m} model=sg13_hv_pmos spiceprefix=X', {'D': d, 'G': g, 'S': s, 'B': b}, why)

    def rppd(self, name, x, y, w, l, p, n, body='vss', why=None):
        self.device('sg13g2_pr/rppd.sym', name, x, y,
                    f'w={w}e-6 l={l}e-6 model=rppd body={body} spiceprefix=X b=0 m=1', {'P': p, 'M': n}, why)

    def mim(self, name, x, y, w, l, top, bot, why=None):
        self.device('sg13g2_pr/cap_cmim.sym', name, x, y,
                    f'model=cap_cmim w={w}e-6 l={l}e-6 m=1 spiceprefix=X', {'c0': top, 'c1': bot}, why)

    def wire_cap(self, net, x, y, c='5f', why=None):
        self.device('sg13g2_pr/cap_cpara.sym', f'cw_{net}', x, y, f'model=cparasitic C={c} spiceprefix=X', {'c0': net, 'c1': 'vss'}, why)

    def write(self, path):
        open(path, 'w').write('\n'.join(self.lines) + '\n')
