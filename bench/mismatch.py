"""Mismatch as silicon has it: parallel parts of one type and length on the same four nets are one device."""
import re
import zlib

import numpy as np

SIGMA = 0.010                      # the specification's threshold offset sigma per device (V)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(ValueError):
    """A device or instance line the helpers can't read."""


def number(text):
    """A SPICE number with an optional scale letter (20n, 2e-08, 0.02u)."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnum]?)[a-zA-Z]*", text.strip(), re.I)
    if not m:
        raise NetlistError(f"'{text}' is not a number")
    scale = 1e6 if m.group(2).lower() == "meg" else SCALE[m.group(2).lower()]
    return float(m.group(1)) * scale


def whole(params, key, line):
    """A whole count parameter (nfin, m), 1 when absent."""
    if key not in params:
        return 1
    v = number(params[key])
    if v != int(v) or v < 1:
        raise NetlistError(f"{key}={params[key]} is not a whole count: {line}")
    return int(v)


def device(line):
    """A transistor line (N...): name, nets (d, g, s, b), model, length (m), fins (nfin x m)."""
    w = line.split("$")[0].split()
    k = next((i for i, t in enumerate(w) if "=" in t), len(w)) - 1        # the model, before the parameters
    if w[0][:1].lower() != "n" or k not in (5, 6):
        raise NetlistError(f"not a device line of name, four nets (a fifth, the model's thermal node, "
                           f"allowed) and a model: {line}")
    params = {}
    for t in w[k + 1:]:
        if "=" not in t:
            raise NetlistError(f"'{t}' is not a parameter: {line}")
        key, v = t.split("=", 1)
        params[key.lower()] = v
    if "delvtrand" in params:
        raise NetlistError(f"the device has an offset already: {line}")
    if "l" not in params:
        raise NetlistError(f"no length: {line}")
    return dict(name=w[0], nets=tuple(w[1:k]), model=w[k].lower(), l=number(params["l"]),
                fins=whole(params, "nfin", line) * whole(params, "m", line))


def instance(line, subs):
    """An instance line (X...): name, nets, subcircuit; fails on a multiplier other than 1, which ngspice
    takes as a parameter and ignores (one part's current for m=9)."""
    w = line.split("$")[0].split()
    k = max(i for i, t in enumerate(w) if "=" not in t)      # the subcircuit, before any parameters
    params = dict(t.lower().split("=", 1) for t in w[k + 1:] if "=" in t)
    if "m" in params and number(params["m"]) != 1:
        raise NetlistError(f"a multiplier on an instance (ngspice ignores it): {line}")
    return w[0], w[1:k], w[k]


def group_key(dev, net):
    """The one-device key: model, length and the four nets as flattened names (drain and source either way
    round), so that parts written as lines, m or fins fall in one group and a device's name plays no part."""
    d, g, s, b, *t = (net(n) for n in dev["nets"])
    ds = "|".join(sorted((d, s)))
    return f"{dev['model']}|{dev['l'] * 1e9:.3f}n|g={g}|b={b}|ds={ds}" + "".join(f"|t={n}" for n in t)


def draw(seed, key):
    """A group's offset under one seed: its own stream, so nothing else in the netlist moves it."""
    return float(np.random.default_rng([seed, zlib.crc32(key.encode())]).normal(0.0, SIGMA))


def with_offset(line, dv):
    """A device line with delvtrand=dv added before any trailing comment."""
    code, sep, comment = line.partition("$")
    return f"{code.rstrip()} delvtrand={dv:.6f}" + (f" {sep}{comment}" if sep else "")


def netmap(ports, nets, path, top):
    """Flattened net names inside an instance at path: an inner net path.net, ground 0 everywhere, and a port
    its parent's net, or at the top, where the bench's own wiring begins, path:port. A bench ties a block's
    pins as the core never does (up and dn together, say), so the block's own pins, not the bench's nets,
    decide which parts are parallel; the core ties no two pins of a block together."""
    ports = ports.split()
    if len(ports) != len(nets):
        raise NetlistError(f"{path}: {len(nets)} nets for {len(ports)} ports")
    outer = {p: f"{path}:{p}" for p in ports} if top else dict(zip(ports, nets))

    def net(n):
        if n in outer:
            return outer[n]
        return "0" if n == "0" else f"{path}.{n}"
    return net


def has_devices(subs, sub, seen=()):
    """Whether sub holds a transistor, itself or below (kit parasitic networks hold none)."""
    if sub in seen:
        raise NetlistError(f"{sub} instantiates itself")
    for l in subs[sub][1]:
        c = l.lstrip()[:1].lower()
        if c in "nm":
            return True
        if c == "x":
            _, _, child = instance(l, subs)
            if child in subs and has_devices(subs, child, seen + (sub,)):
                return True
    return False


def walk(subs, sub, path, nets, visit, seen=()):
    """Call visit(path, line, dev, key) for every transistor of an instance of sub at path whose ports
    meet nets, below it too. Returns the kit cells (subcircuits not in subs) met on the way."""
    if sub in seen:
        raise NetlistError(f"{sub} instantiates itself")
    ports, body = subs[sub]
    net = netmap(ports, nets, path, not seen)
    missing = set()
    for l in body:
        c = l.lstrip()[:1].lower()
        if c == "n":
            dev = device(l)
            visit(path, l, dev, group_key(dev, net))
        elif c == "m":
            raise NetlistError(f"{sub} has an M device line (the netlist's devices are N lines): {l}")
        elif c == "x":
            name, pins, child = instance(l, subs)
            if child in subs:
                missing |= walk(subs, child, f"{path}.{name}", [net(n) for n in pins], visit, seen + (sub,))
            else:
                missing.add(child)
    return missing


def groups(subs, instances):
    """One-device groups of the instances [(path, subcircuit, nets)]: key -> [(path, device name, fins)]."""
    found = {}

    def visit(path, line, dev, key):
        found.setdefault(key, []).append((path, dev["name"], dev["fins"]))
    for path, sub, nets in instances:
        walk(subs, sub, path, nets, visit)
    return found


def offset_copy(subs, sub, path, nets, offset, out, tally, missing, top=True):
    """Copy sub for the instance at path as its own subcircuit into out, each transistor with
    delvtrand = offset(key) of its group (None: left as it is); copies below it likewise, a subcircuit
    without transistors left shared. tally gathers key -> device lines; missing the kit cells met.
    Returns the name to instantiate."""
    if not has_devices(subs, sub):
        return sub
    ports, body = subs[sub]
    net = netmap(ports, nets, path, top)
    name = f"{sub}__{path.replace('.', '_')}"
    text = [f".subckt {name} {ports}"]
    for l in body:
        c = l.lstrip()[:1].lower()
        if c == "n":
            dev = device(l)
            key = group_key(dev, net)
            tally[key] = tally.get(key, 0) + 1
            dv = offset(key)
            text.append(l if dv is None else with_offset(l, dv))
        elif c == "m":
            raise NetlistError(f"{sub} has an M device line (the netlist's devices are N lines): {l}")
        elif c == "x":
            iname, pins, child = instance(l, subs)
            if child in subs:
                w = l.split("$")[0].split()
                k = max(i for i, t in enumerate(w) if "=" not in t)
                w[k] = offset_copy(subs, child, f"{path}.{iname}", [net(n) for n in pins], offset, out, tally,
                                   missing, top=False)
                text.append(" ".join(w))
            else:
                missing.add(child)
                text.append(l)
        else:
            text.append(l)
    text.append(f".ends {name}")
    out.append("\n".join(text))
    return name


def seeded(seed):
    """The offset function of one seed: each group its own draw."""
    return lambda key: draw(seed, key)


def merged(subs, sub, pick, tag=""):
    """Lines of one device a group for the devices of sub that pick(dev) selects, parallel parts summed in
    fins: the netlist's own devices as one load, whatever their writing. Ports keep their names."""
    ports, body = subs[sub]
    sums, order = {}, []
    for l in body:
        if l.lstrip()[:1].lower() != "n":
            continue
        dev = device(l)
        if not pick(dev):
            continue
        d, g, s, b, *t = dev["nets"]
        key = (dev["model"], dev["l"], g, b, tuple(sorted((d, s))), tuple(t))
        if key not in sums:
            order.append((key, dev["nets"]))
            sums[key] = 0
        sums[key] += dev["fins"]
    if not sums:
        raise NetlistError(f"{sub}: no device selected")
    return [f"N{tag}{k} {' '.join(nets)} {key[0]} l={key[1] * 1e9:g}n nfin={sums[key]}"
            for k, (key, nets) in enumerate(order)]
