#!/usr/bin/env python3
"""Draw an xschem schematic from a leaf cell's device list.

A leaf cell of Nyacap is written once as a short device list, cells/NAME.cir, in SPICE syntax with the
reason for each size in a ';' comment on the device's line. This script places each device on a grid,
puts a net label on each of its pins and the comment beside it, and writes cells/NAME.sch, which
xschem netlists like any hand-drawn sheet. Every .sch it writes says so in its first text.

Input lines:
    * text                      a note, drawn on the sheet
    .subckt NAME PORT ...       ports in this order
    Mxx D G S B MODEL W= L= [nf=] [mult=] ; why
    Cxx TOP BOT cap_mim_m3_1 W= L= [MF=] ; why        (kit MIM; W, L in um)
    Cwxx NET VSS wire 2f ; why                        (an estimated wire load, drawn as capa.sym)
    Xxx N1 N2 ... SUBCKT       (not used in leaf cells)
    .ends
Usage: cir2sch.py cells/NAME.cir [-o cells/NAME.sch]
"""
import re
import sys
from pathlib import Path

MOS = {"nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt", "pfet_01v8_hvt"}
CAPS = {"cap_mim_m3_1", "cap_mim_m3_2", "wire"}
# Pin offsets of the kit's symbols, from sky130_fd_pr/*.sym (D G S B for an nfet; a pfet has D below).
NPINS = {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)}
PPINS = {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)}
CPINS = {"c0": (0, -30), "c1": (0, 30)}
PITCH_X, PITCH_Y, COLS = 360, 160, 6


class Bad(Exception):
    pass


def parse(path):
    text = Path(path).read_text()
    lines, joined = [], ""
    for raw in text.split("\n"):
        if raw.startswith("+"):
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    name, ports, devices, notes = None, [], [], []
    for number, line in enumerate(lines, 1):
        body, _, why = line.partition(";")
        words = body.split()
        if not words:
            continue
        if words[0] == "*":
            notes.append(line[1:].strip())
            continue
        if line.startswith("*"):
            notes.append(line[1:].strip())
            continue
        key = words[0].lower()
        if key == ".subckt":
            name, ports = words[1], words[2:]
        elif key == ".ends":
            pass
        elif key[0] in "mc":
            params = dict(w.split("=", 1) for w in words if "=" in w)
            plain = [w for w in words if "=" not in w]
            if len(plain) == 5 and plain[3] == "wire":
                params["value"] = plain.pop()
            model = plain[-1]
            nets = plain[1:-1]
            if key[0] == "m" and (model not in MOS or len(nets) != 4):
                raise Bad(f"{path}:{number}: a MOSFET needs D G S B and one of {sorted(MOS)}")
            if key[0] == "c" and (model not in CAPS or len(nets) != 2):
                raise Bad(f"{path}:{number}: a capacitor needs two nets and one of {sorted(CAPS)}")
            if key[0] == "m" and not {"W", "L"} <= set(params):
                raise Bad(f"{path}:{number}: give W and L")
            devices.append((words[0], nets, model, params, why.strip()))
        else:
            raise Bad(f"{path}:{number}: can't read '{line.strip()}'")
    if not name or not devices:
        raise Bad(f"{path}: needs .subckt and at least one device")
    return name, ports, devices, notes


def mos_attrs(name, model, p):
    w, l = float(p["W"]), float(p["L"])
    nf = int(p.get("nf", 1))
    mult = int(p.get("mult", 1))
    wf = w / nf
    ad = int((nf + 1) / 2) * wf * 0.29
    pd = 2 * int((nf + 1) / 2) * (wf + 0.29)
    as_ = int((nf + 2) / 2) * wf * 0.29
    ps = 2 * int((nf + 2) / 2) * (wf + 0.29)
    return (f"name={name} W={w:g} L={l:g} nf={nf} mult={mult} ad={ad:.4g} as={as_:.4g} pd={pd:.4g} ps={ps:.4g} "
            f"nrd={0.29 / w:.4g} nrs={0.29 / w:.4g} sa=0 sb=0 sd=0 model={model} spiceprefix=X")


def draw(path):
    name, ports, devices, notes = parse(path)
    out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    head = [f"{name}: drawn by tools/cir2sch.py from cells/{Path(path).name}; edit that file, then make sch."] + notes
    out.append("T {" + "\n".join(h.replace("{", "(").replace("}", ")") for h in head) + "} -400 -400 0 0 0.3 0.3 {}")
    label = 0
    for i, port in enumerate(ports):
        label += 1
        out.append(f"C {{iopin.sym}} -600 {i * 40} 0 0 {{name=p{i + 1} lab={port}}}")
    for i, (dev, nets, model, params, why) in enumerate(devices):
        x, y = (i % COLS) * PITCH_X, (i // COLS) * PITCH_Y + 100
        if model in MOS:
            attrs = mos_attrs(dev, model, params)
            pins = dict(zip("DGSB", nets))
            where = PPINS if model.startswith("p") else NPINS
        elif model == "wire":
            out.append(f"C {{capa.sym}} {x} {y} 0 0 {{name={dev} m=1 value={params['value']} footprint=1206 device=\"wire load\"}}")
            pins = dict(zip(("p", "m"), nets))
            for pin, net in pins.items():
                label += 1
                out.append(f"C {{lab_pin.sym}} {x} {y + (-30 if pin == 'p' else 30)} 0 0 {{name=l{label} sig_type=std_logic lab={net}}}")
            if why:
                out.append("T {" + why.replace("{", "(").replace("}", ")") + f"}} {x + 40} {y + 40} 0 0 0.15 0.15 {{}}")
            continue
        else:
            w, l = float(params["W"]), float(params["L"])
            mf = int(params.get("MF", 1))
            attrs = f"name={dev} model={model} W={w:g} L={l:g} MF={mf} spiceprefix=X"
            pins = dict(zip(("c0", "c1"), nets))
            where = CPINS
        out.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{{attrs}}}")
        for pin, net in pins.items():
            dx, dy = where[pin]
            label += 1
            flip = 1 if dx < 0 else 0
            out.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{label} sig_type=std_logic lab={net}}}")
        if why:
            out.append("T {" + why.replace("{", "(").replace("}", ")") + f"}} {x + 40} {y + 40} 0 0 0.15 0.15 {{}}")
    return "\n".join(out) + "\n"


def main(argv):
    if not argv or argv[0].startswith("-"):
        print(__doc__, file=sys.stderr)
        return 2
    target = Path(argv[2]) if len(argv) > 2 and argv[1] == "-o" else Path(argv[0]).with_suffix(".sch")
    try:
        target.write_text(draw(argv[0]))
    except (Bad, OSError, ValueError, KeyError) as error:
        print(f"cir2sch: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
