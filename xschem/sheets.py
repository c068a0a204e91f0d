from pathlib import Path

XSCHEM = Path(__file__).resolve().parent
Z1, Z2, WMIN = 0.34e-6, 0.38e-6, 0.15e-6


def num(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    text = text.strip()
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def eng(value, unit):
    return f"{value / unit:.4g}"


def junctions(w, ng):
    wf = max(w / ng, WMIN)
    if ng % 2:
        area = wf * (Z1 + (ng - 1) / 2 * Z2)
        perim = 2 * (wf * ((ng - 1) / 2 + 1) + Z1 + (ng - 1) / 2 * Z2)
        return area, area, perim, perim
    a_s = wf * (2 * Z1 + max(0, (ng - 2) / 2) * Z2)
    a_d = wf * Z2 / 2 * ng
    p_s = 2 * (wf * (2 + max(ng - 2, 0) / 2) + 2 * Z1 + max(ng - 2, 0) / 2 * Z2)
    p_d = (wf + Z2) * ng
    return a_s, a_d, p_s, p_d


class Sheet:
    def __init__(self, ports):
        self.ports = ports
        self.lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.count = 0
        for i, (port, kind) in enumerate(ports):
            sym = {"in": "ipin", "out": "opin", "io": "iopin"}[kind]
            self.lines.append(f"C {{devices/{sym}.sym}} -400 {-300 + 30 * i} 0 0 {{name=p{i + 1} lab={port}}}")

    def label(self, x, y, dx, dy, net):
        self.count += 1
        self.lines.append(f"N {x} {y} {x + dx} {y + dy} {{lab={net}}}")
        rot = 2 if dx > 0 else 0
        self.lines.append(f"C {{devices/lab_pin.sym}} {x + dx} {y + dy} {rot} 0 {{name=l{self.count} lab={net}}}")

    def note(self, x, y, text):
        self.lines.append(f"T {{{text}}} {x} {y} 0 0 0.2 0.2 {{}}")

    def mos(self, kind, name, x, y, d, g, s, b, w, l, m=1, ng=1, note=None):
        wv, lv = num(w), num(l)
        a_s, a_d, p_s, p_d = junctions(wv, ng)
        sym = "sg13_hv_nmos" if kind == "n" else "sg13_hv_pmos"
        fmt = "@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
        self.lines.append(
            f"C {{sg13g2_pr/{sym}.sym}} {x} {y} 0 0 {{name={name}\nl={l}\nw={w}\nng={ng}\nm={m}\n"
            f"as={eng(a_s, 1e-12)}p ad={eng(a_d, 1e-12)}p ps={eng(p_s, 1e-6)}u pd={eng(p_d, 1e-6)}u\n"
            f"model={sym}\nspiceprefix=X\nformat=\"{fmt}\"\n}}")
        top, bottom = (d, s) if kind == "n" else (s, d)
        self.label(x + 20, y - 30, 0, -20, top)
        self.label(x + 20, y + 30, 0, 20, bottom)
        self.label(x - 20, y, -20, 0, g)
        self.label(x + 20, y, 20, 0, b)
        if note:
            self.note(x - 60, y + 80, note)

    def res(self, model, name, x, y, p, n, w, l, note=None):
        wv, lv = num(w), num(l)
        if model == "rppd":
            ohms = 70.0e-6 / wv + 260.0 * lv / (wv + 6.0e-9)
        else:
            ohms = 1.6e-4 / wv + 1360.0 * lv / (wv - 0.04e-6)
        value = f"{ohms / 1e3:.4g}k"
        self.lines.append(
            f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name={name}\nw={w}\nl={l}\nmodel={model}\n"
            f"body=vss\nspiceprefix=X\nb=0\nm=1\nvalue={value}\n}}")
        self.label(x, y - 30, 0, -20, p)
        self.label(x, y + 30, 0, 20, n)
        if note:
            self.note(x - 60, y + 80, note)

    def cap(self, name, x, y, p, n, w, l, note=None):
        self.lines.append(
            f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={name}\nmodel=cap_cmim\nw={w}\nl={l}\nm=1\nspiceprefix=X\n}}")
        self.label(x, y - 30, 0, -20, p)
        self.label(x, y + 30, 0, 20, n)
        if note:
            self.note(x - 60, y + 80, note)

    def sub(self, cell, name, x, y, pins, nets, note=None):
        self.lines.append(f"C {{{cell}.sym}} {x} {y} 0 0 {{name={name}}}")
        half = (len(pins) + 1) // 2
        for i, net in enumerate(nets):
            if i < half:
                self.label(x - 80, y - 10 * (len(pins)) + 20 * i, -20, 0, net)
            else:
                self.label(x + 80, y - 10 * (len(pins)) + 20 * (i - half), 20, 0, net)
        if note:
            self.note(x - 60, y + 20 * half, note)

    def write(self, cell):
        self.note(-400, -100, "Typed out by ampctl_sheets.py. Edit the script, not this sheet.")
        (XSCHEM / f"{cell}.sch").write_text("\n".join(self.lines) + "\n")


def symbol(cell, ports):
    half = (len(ports) + 1) // 2
    height = 20 * half + 20
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}",
             f"K {{type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}}",
             "V {}", "S {}", "E {}"]
    top = -10 * len(ports)
    lines.append(f"L 4 -60 {top - 20} 60 {top - 20} {{}}")
    lines.append(f"L 4 -60 {top + height - 20} 60 {top + height - 20} {{}}")
    lines.append(f"L 4 -60 {top - 20} -60 {top + height - 20} {{}}")
    lines.append(f"L 4 60 {top - 20} 60 {top + height - 20} {{}}")
    for i, (port, kind) in enumerate(ports):
        direction = {"in": "in", "out": "out", "io": "inout"}[kind]
        if i < half:
            x, y, tx = -80, top + 20 * i, -55
            lines.append(f"L 7 -80 {y} -60 {y} {{}}")
            lines.append(f"T {{{port}}} {tx} {y - 6} 0 0 0.15 0.15 {{}}")
        else:
            x, y, tx = 80, top + 20 * (i - half), 55
            lines.append(f"L 7 60 {y} 80 {y} {{}}")
            lines.append(f"T {{{port}}} {tx} {y - 6} 0 1 0.15 0.15 {{}}")
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={port} dir={direction}}}")
    lines.append(f"T {{@symname}} -50 {top + height - 15} 0 0 0.2 0.2 {{}}")
    lines.append(f"T {{@name}} -50 {top - 40} 0 0 0.2 0.2 {{}}")
    (XSCHEM / f"{cell}.sym").write_text("\n".join(lines) + "\n")
