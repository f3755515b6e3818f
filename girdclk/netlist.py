"""SPICE netlist reading for the benches."""

HBT_MODELS = ("npn13g2", "npn13g2l", "npn13g2v", "npn13g2_5t", "npn13g2l_5t", "npn13g2v_5t")
THIN_OXIDE_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


class NetlistError(ValueError):
    pass


def _lines(text):
    """Logical lines: continuations joined, comments dropped, lower case."""
    joined = []
    for raw in text.splitlines():
        line = raw.split("$")[0].split(";")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise NetlistError(f"continuation with nothing before it: {raw!r}")
            joined[-1] += " " + stripped[1:].strip()
        else:
            joined.append(stripped)
    return [line.lower() for line in joined]


def subcircuits(text):
    """Each subcircuit's ports and instances (name, nodes, subcircuit)."""
    found = {}
    current = None
    for line in _lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {words[1]} opens inside {current}")
            current = words[1]
            ports = [w for w in words[2:] if "=" not in w and w != "params:"]
            found[current] = {"ports": ports, "instances": []}
        elif words[0] == ".ends":
            if current is None:
                raise NetlistError(".ends with no open subcircuit")
            current = None
        elif current is not None and words[0].startswith("x"):
            plain = [w for w in words[1:] if "=" not in w]
            if not plain:
                raise NetlistError(f"instance with no subcircuit: {line!r}")
            found[current]["instances"].append((words[0], plain[:-1], plain[-1]))
    if current is not None:
        raise NetlistError(f"subcircuit {current} is never closed")
    return found


def drop(text, names):
    """The netlist text without the named subcircuits."""
    names = {name.lower() for name in names}
    kept, skipping = [], False
    for raw in text.splitlines():
        words = raw.split()
        if words and words[0].lower() == ".subckt" and words[1].lower() in names:
            skipping = True
        if not skipping:
            kept.append(raw)
        if skipping and words and words[0].lower() == ".ends":
            skipping = False
    return "\n".join(kept) + "\n"


def instances_of(text, top, path, models):
    """Every instance of the named models below one top-level instance, with its nets."""
    return [(name, nets) for name, nets, _ in _instances(text, top, path, models)]


def _instances(text, top, path, models):
    circuits = subcircuits(text)
    top = top.lower()
    models = {m.lower() for m in models}
    if top not in circuits:
        raise NetlistError(f"no subcircuit {top}")
    found = []

    def walk(name, prefix, mapping):
        for instance, nodes, child in circuits[name]["instances"]:
            full = [mapping.get(n, f"{prefix}.{n}") for n in nodes]
            if child in models:
                found.append((f"{prefix}.{instance}", full, child))
            elif child in circuits:
                ports = circuits[child]["ports"]
                if len(ports) != len(full):
                    raise NetlistError(
                        f"{prefix}.{instance}: {len(full)} nodes for {len(ports)} ports of {child}")
                walk(child, f"{prefix}.{instance}", dict(zip(ports, full)))

    ports = circuits[top]["ports"]
    walk(top, path.lower(), {p: p for p in ports} | {"0": "0"})
    return found


def hbt_terminals(text, top, path):
    """Collector and emitter nets of every HBT below one top-level instance.

    top is the subcircuit that the deck instantiates as path (for example
    girdclk_analog as xchip), wired to nets named as its ports. Inner nets
    come back as ngspice names such as xchip.xdco.tail.
    """
    return [(name, nets[0], nets[2]) for name, nets in instances_of(text, top, path, HBT_MODELS)]


def hbt_models(text, top, path):
    """Model of every HBT below one top-level instance, by its ngspice name, lower case."""
    return {name: model for name, _, model in _instances(text, top, path, HBT_MODELS)}


def thin_oxide_terminals(text, top, path):
    """Drain, gate, source and bulk nets of every thin-oxide MOS below one instance."""
    return [(name, *nets[:4]) for name, nets in instances_of(text, top, path, THIN_OXIDE_MODELS)]
