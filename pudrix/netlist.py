import re
from pathlib import Path

NPN_PORTS = ("c", "b", "e", "bn")


class NetlistError(ValueError):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.sub(r"\s(\$|;).*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing before it: {raw}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse(texts):
    """Subcircuits as name -> (ports, instance lines), and the top-level instance lines."""
    subcircuits, top, current = {}, [], None
    for line in (line for text in texts for line in logical_lines(text)):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
            current = (words[1].lower(), ports, [])
            subcircuits[current[0]] = current[1:]
        elif keyword == ".ends":
            current = None
        elif keyword.startswith("x"):
            (current[2] if current else top).append(words)
    return subcircuits, top


def instances(texts, model="npn13g2"):
    """Every instance of a model, as (path, {port: node}) with ngspice's hierarchical node names."""
    subcircuits, top = parse(texts)
    found = []

    def walk(lines, prefix, mapping):
        for words in lines:
            nodes = [word.lower() for word in words[1:] if "=" not in word]
            name, nodes = nodes[-1], nodes[:-1]
            path = f"{prefix}{words[0].lower()}"
            connected = [mapping.get(node, node if node == "0" or not prefix else f"{prefix}{node}") for node in nodes]
            if name == model:
                if len(connected) != len(NPN_PORTS):
                    raise NetlistError(f"{path} has {len(connected)} nodes, not {len(NPN_PORTS)}")
                found.append((path, dict(zip(NPN_PORTS, connected))))
            elif name in subcircuits:
                ports, body = subcircuits[name]
                if len(ports) != len(connected):
                    raise NetlistError(f"{path} connects {len(connected)} nodes to {name}, which has {len(ports)} ports")
                walk(body, f"{path}.", dict(zip(ports, connected)))

    walk(top, "", {})
    return found


def collector_emitter(texts):
    """ngspice expressions for the collector-emitter voltage of every HBT but the layout's shorted dummies."""
    expressions = []
    for path, nodes in instances(texts):
        collector, emitter = nodes["c"], nodes["e"]
        if collector == emitter:
            continue
        if emitter == "0":
            expressions.append((path, f"v({collector})"))
        elif collector == "0":
            expressions.append((path, f"-v({emitter})"))
        else:
            expressions.append((path, f"v({collector},{emitter})"))
    if not expressions:
        raise NetlistError("the netlist holds no npn13G2")
    return expressions


def read(*paths):
    return [Path(path).read_text() for path in paths]
