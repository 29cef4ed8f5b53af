"""Deck text of the benches: continuation lines, the wire load on the blocks' nets, the cells' load on
the bias, the bias's nodeset, and the line's head; and one ngspice run of such a deck."""
import os
import re
import subprocess

import mismatch

CELLS = 13                          # cells on bp and bn in the core: WS1, WS2, L0-L7, T8, T9, DL


def joined_lines(text):
    """The lines of a netlist's text with each continuation line ('+') joined to the one before."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def pin_wires(body):
    """Wire load on every top-level net at a block's pin, as inside the core; the core carries its own
    pins' wires, and a supply or a net held by an ideal source (through others in series) needs none."""
    nets, wired, sources = [], set(), []
    skip = False
    for line in joined_lines(body):
        t = line.split()
        k = t[0].lower() if t else ""
        if k in (".subckt", ".control"):
            skip = True
        elif k in (".ends", ".endc"):
            skip = False
        elif skip or len(t) < 3:
            continue
        elif k[0] in "ve" or (k[0] == "b" and "v=" in line.replace(" ", "").lower()):
            sources.append((t[1], t[2]))
        elif k[0] == "c" and "cwire" in line:
            wired.add(t[1])
        elif k[0] == "x":
            pins = [n for n in t[1:] if "=" not in n]
            if pins[-1].lower() != "haktap_core":
                nets += [n for n in pins[:-1] if n not in nets]
    held, grew = {"0"}, True
    while grew:
        grew = False
        for a, b in sources:
            if (a in held) != (b in held):
                held |= {a, b}
                grew = True
    return "\n".join(f"Cw_{n} {n} 0 {{cwire*cspread}}" for n in nets if n not in held | wired)


class DeckFailed(Exception):
    pass


BAD = re.compile(r"\b(aborted|error|fatal|singular|timestep too small|no such vector)\b", re.I)


def run_ngspice(work, header, netlist, name, body, title):
    """One deck in work with the corner's header and netlist, the blocks' pin wires added as inside the
    core: its log, or DeckFailed on an exit code or an error, abort or missing vector in the log."""
    wires = pin_wires(body)
    if wires:
        body = f"* wire load on the blocks' nets\n{wires}\n{body}"
    path = os.path.join(work, name + ".sp")
    with open(path, "w") as f:
        f.write(f"* {title}: {name}\n.include {header}\n.include {netlist}\n{body}\n.end\n")
    proc = subprocess.run(["ngspice", "-b", path], cwd=work, capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    with open(os.path.join(work, name + ".log"), "w") as f:
        f.write(log)
    bad = [l for l in log.splitlines() if BAD.search(l) and "warning" not in l.lower()]
    if proc.returncode != 0 or bad:
        raise DeckFailed(f"ngspice failed in {name} (exit {proc.returncode}): {bad[:3]}; see {name}.log")
    return log


def subckt(netlist_text, name):
    """(ports, body lines) of one subcircuit of a netlist's text, continuation lines joined; fails (ValueError)
    where it is missing."""
    body, inside, ports = [], False, None
    for line in joined_lines(netlist_text):
        t = line.split()
        if t and t[0].lower() == ".subckt":
            inside = len(t) > 1 and t[1] == name
            if inside:
                ports = " ".join(t[2:])
        elif t and t[0].lower() == ".ends":
            inside = False
        elif inside and t:
            body.append(line)
    if ports is None:
        raise ValueError(f"no subcircuit {name} in the netlist")
    return ports, body


def cell_gates(netlist_text, gate, block="dcell"):
    """The devices of block (the delay cell, or the servo) whose gate is the pin gate (bp or bn), summed
    by model and length: [(model, length, fins)] with fins nfin x m, from the netlist's subcircuit; fails
    (ValueError) on a block without one and on a device or instance line it can't read (an instance
    would hide its gates)."""
    sums = {}
    for line in subckt(netlist_text, block)[1]:
        c = line.lstrip()[:1].lower()
        if c in "mx":
            raise ValueError(f"{block} line the load count can't read: {line}")
        if c != "n":
            continue
        dev = mismatch.device(line)
        if dev["nets"][1] == gate:
            key = (dev["model"], f"{dev['l'] * 1e9:g}n")
            sums[key] = sums.get(key, 0) + dev["fins"]
    if not sums:
        raise ValueError(f"no {block} device has its gate on {gate}")
    return [(m, l, n) for (m, l), n in sorted(sums.items())]


def bias_load(netlist_text, bp, bn, tag="", servo=True):
    """The thirteen cells' gates on the bias, from the netlist's own cell, and with servo the inversion
    servo's gates on bn, from its own subcircuit: a device of each model and length with the summed fins,
    gate on bn (drain at vdd) or on bp (drain at ground)."""
    lines = []
    for k, (m, l, n) in enumerate(cell_gates(netlist_text, "bn")):
        lines += [f"Nlbn{tag}_{k} bnl{tag}_{k} {bn} 0 0 {m} l={l} nfin={CELLS * n}", f"vbnl{tag}_{k} vdd bnl{tag}_{k} 0"]
    for k, (m, l, n) in enumerate(cell_gates(netlist_text, "bp")):
        lines += [f"Nlbp{tag}_{k} bpl{tag}_{k} {bp} vdd vdd {m} l={l} nfin={CELLS * n}", f"vbpl{tag}_{k} bpl{tag}_{k} 0 0"]
    if servo:
        for k, (m, l, n) in enumerate(cell_gates(netlist_text, "bn", "servo")):
            lines += [f"Nlsv{tag}_{k} svl{tag}_{k} {bn} 0 0 {m} l={l} nfin={n}", f"vsvl{tag}_{k} vdd svl{tag}_{k} 0"]
    return lines


def tap_load(netlist_text, name):
    """name (in vdd vss): the load a phase buffer puts on its tap, built from the netlist's own phbuf: its
    first stage (the devices gated by its input) and the second stage's gates (the devices gated by the
    first's output, each with its drain on its own source), parallel parts as one device, the inner net
    with its wire load. Left open, the second stage's output would be a stiff node with nothing on it
    (ngspice stopped on a time step too small); its gates alone give the line delays of the whole buffer
    into its lane within 0.05 ps (a loop bench line deck at tt, 3.2 GHz)."""
    ports, body = subckt(netlist_text, "phbuf")
    inp, rails = ports.split()[0], set(ports.split()[2:])
    devs = [mismatch.device(l) for l in body if l.lstrip()[:1].lower() == "n"]
    if any(l.lstrip()[:1].lower() in "mx" for l in body):
        raise ValueError("phbuf has a line the tap load can't read")
    first = {n for d in devs if d["nets"][1] == inp for n in (d["nets"][0], d["nets"][2])} - rails
    if not first:
        raise ValueError("no phbuf device is gated by its input")
    lines = []
    for line in mismatch.merged({"phbuf": (ports, body)}, "phbuf", lambda d: d["nets"][1] in first | {inp}):
        w = line.split()
        if w[2] in first:                                # second stage: drain on its source
            w[1] = w[3]
        lines.append(" ".join(w))
    wires = [f"Cw_{n} {n} {ports.split()[3]} {{cwire*cspread}}" for n in sorted(first)]
    pins = f"{inp} {ports.split()[2]} {ports.split()[3]}"
    return "\n".join([f".subckt {name} {pins}"] + lines + wires + [f".ends {name}"])


def bias_nodeset(vc, vdd, inst, bp, bn):
    """Where cpbias settles at vcp = vc, near enough to start from: bn and its 20 nm copy bni at vc (the
    copy's diode matches the replica; the cells' longer diode sits a few tens of mV above), bp a device's
    drop below vdd, the rails about vc on either side and the string's middle at vc."""
    return (f".nodeset v({bn})={vc:.4f} v({inst}.bni)={vc:.4f} v({bp})={vdd - vc:.4f} v({inst}.x)={vc:.4f} "
            f"v({inst}.vbnp)={vc + 0.035:.4f} v({inst}.vbnn)={vc - 0.035:.4f}")


def line_subckt(netlist_text):
    """lineb: the line's head as in the core, WS1, WS2, L0 (tap 0), L1, L2, L3 and a load stage after L3,
    each tap with a phase buffer's load (tap_load), bias from its own cpbias (pump off), vcp
    from a source. Every line cell is the same cell with the same load (DR-7), so tap 0 to tap 8 is eight
    times the mean delay of L1 and L2, whose input edge has settled to the line's own."""
    nets = (["w1p", "w1n", "w2p", "w2n"] + [f"t{k}{s}" for k in range(4) for s in "pn"]
            + ["dlp", "dln", "bp", "bn", "th_lo", "th_hi", "cl_lo", "cl_hi"])
    wires = "\n".join(f"Cw_{n} {n} 0 {{cwire*cspread}}" for n in nets)
    bufs = "\n".join(f"xpb{k}{s} t{k}{s} vdd 0 lphin" for k in range(4) for s in "pn")
    return f"""
* a phase buffer's load on its tap, from the netlist
{tap_load(netlist_text, "lphin")}
.subckt lineb ip in vcp b0 b1 b2 vdd
xcp 0 vdd 0 vdd vdd 0 b0 b1 b2 vcp bp bn th_lo th_hi cl_lo cl_hi vdd 0 cpbias
xws1 ip in w1p w1n bp bn b0 b1 b2 vdd 0 dcell
xws2 w1p w1n w2p w2n bp bn b0 b1 b2 vdd 0 dcell
xl0 w2p w2n t0p t0n bp bn b0 b1 b2 vdd 0 dcell
xl1 t0p t0n t1p t1n bp bn b0 b1 b2 vdd 0 dcell
xl2 t1p t1n t2p t2n bp bn b0 b1 b2 vdd 0 dcell
xl3 t2p t2n t3p t3n bp bn b0 b1 b2 vdd 0 dcell
xdl t3p t3n dlp dln bp bn b0 b1 b2 vdd 0 dcell
Cdlp dlp 0 {{2.0e-15*cspread}}
Cdln dln 0 {{2.0e-15*cspread}}
{bufs}
{wires}
.ends lineb
"""


KIT_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "asap7", "netlist", "asap7sc7p5t_28_R.sp")


def kit_cell(name):
    """A kit cell's netlist with its parasitic subcircuits, devices renamed M to N as signoff does; fails
    (OSError, ValueError) where the kit or the cell can't be read."""
    with open(KIT_CELLS) as f:
        lines = f.read().splitlines()
    out, keep = [], False
    for l in lines:
        w = l.split()
        if w and w[0].lower() == ".subckt":
            keep = w[1] == name or w[1].startswith(f"PM_{name}%")
        if keep:
            if l.startswith("M"):
                l = "N" + " ".join(t for t in l.split() if not t.upper().startswith("W="))
            out.append(l)
        if w and w[0].lower() == ".ends":
            keep = False
    if not any(l.split()[:2] in ([".subckt", name], [".SUBCKT", name]) for l in out if l.split()):
        raise ValueError(f"kit cell {name} not found in {KIT_CELLS}")
    return "\n".join(out)
