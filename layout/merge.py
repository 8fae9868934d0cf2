#!/usr/bin/env python3
# =============================================================================
# merge.py  Parallel fingers of an extracted netlist as one device
# =============================================================================
"""Magic extracts every finger and every varactor gate as its own device, so
the drawn core holds nearly 400 devices where the schematic has 56, and each
transient runs several times slower. Fingers with the same model, size and
nets are written here as one device with m, keeping every capacitor."""
import pathlib
import re
import sys

JUNCTIONS = ("ad", "as", "pd", "ps")


class NetlistError(ValueError):
    pass


def parse_device(line, extracted=True):
    """Name, nets, model and parameters of one device line."""
    words = line.split()
    models = [k for k, word in enumerate(words) if word.lower().startswith("sky130_")]
    if not models:
        raise NetlistError(f"no kit model in: {line.strip()}")
    params = {}
    for word in words[models[0] + 1:]:
        key, equals, value = word.partition("=")
        if not equals:
            raise NetlistError(f"unparsed parameter {word!r} in: {line.strip()}")
        params[key.lower()] = value
    if extracted and "m" in params:
        raise NetlistError(f"a multiplier is already set in: {line.strip()}")
    return words[0], words[1:models[0]], words[models[0]], params


def canonical(nets, model, params):
    """Nets with a transistor's drain and source in a fixed order, and its
    junctions to match."""
    if "fet" in model.lower() and len(nets) == 4 and nets[0] > nets[2]:
        nets = [nets[2], nets[1], nets[0], nets[3]]
        params = dict(params)
        for a, b in (("ad", "as"), ("pd", "ps")):
            if a in params or b in params:
                params[a], params[b] = params.get(b, "0"), params.get(a, "0")
    return nets, params


def family(model):
    """A model name without the width suffix that Magic adds to resistors."""
    return re.sub(r"_\d+p\d+$", "", model.lower())


def schematic_devices(text):
    """Name, nets and model of each device of the schematic's subcircuit."""
    devices, lines = [], []
    for line in text.splitlines():
        line = line.split("$")[0]
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line[:1] in ("X", "x"):
            lines.append(line)
    for line in lines:
        name, nets, model, _ = parse_device(line, extracted=False)
        devices.append((name.lower(), roles(nets, model), family(model)))
    return devices


def roles(nets, model):
    """Nets in a form that ignores the order of a transistor's drain and source
    and of a resistor's ends."""
    nets = [net.lower() for net in nets]
    if "fet" in model.lower() and len(nets) == 4:
        return (tuple(sorted((nets[0], nets[2]))), nets[1], nets[3])
    if "res" in model.lower() and len(nets) == 3:
        return (tuple(sorted(nets[:2])), nets[2])
    return tuple(nets)


def names(groups, order, schematic):
    """A schematic name for each merged device with the same model and nets,
    so that probes and noise groups read the drawn core as the schematic."""
    taken = {}
    for key in order:
        model, nets, _ = key
        matches = sorted(name for name, s_nets, s_model in schematic
                         if s_model == family(model) and s_nets == roles(nets, model))
        if not matches:
            continue
        count = taken.get(matches[0], 0) + 1
        taken[matches[0]] = count
        groups[key]["name"] = matches[0] if count == 1 else f"{matches[0]}_{count}"


def merge(text, schematic=""):
    """The netlist with parallel identical devices merged, named after the
    schematic's devices where one matches."""
    out, groups, order = [], {}, []
    for line in text.splitlines():
        if line[:1] not in ("X", "x"):
            out.append(line)
            continue
        name, nets, model, params = parse_device(line)
        nets, params = canonical(nets, model, params)
        size = tuple(sorted((k, v) for k, v in params.items() if k not in JUNCTIONS))
        key = (model, tuple(nets), size)
        if key not in groups:
            groups[key] = dict(name=name, members=[])
            order.append(key)
            out.append(key)
        groups[key]["members"].append(params)

    if schematic:
        names(groups, order, schematic_devices(schematic))

    lines = []
    for item in out:
        if not isinstance(item, tuple):
            lines.append(item)
            continue
        model, nets, size = item
        group = groups[item]
        members = group["members"]
        words = [group["name"], *nets, model]
        for key in JUNCTIONS:
            values = [float(p[key]) for p in members if key in p]
            if values:
                words.append(f"{key}={sum(values) / len(values):.6g}")
        words += [f"{k}={v}" for k, v in size]
        if len(members) > 1:
            words.append(f"m={len(members)}")
        lines.append(" ".join(words))
    return "\n".join(lines) + "\n"


def devices(text):
    return sum(1 for line in text.splitlines() if line[:1] in ("X", "x"))


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: merge.py EXTRACTED.spice SCHEMATIC.spice MERGED.spice")
    source, schematic, target = (pathlib.Path(arg) for arg in sys.argv[1:])
    try:
        text = source.read_text()
        merged = merge(text, schematic.read_text())
    except (OSError, NetlistError) as error:
        sys.exit(f"merge.py: {error}")
    target.write_text(merged)
    print(f"{target}: {devices(text)} devices merged into {devices(merged)}")


if __name__ == "__main__":
    main()
