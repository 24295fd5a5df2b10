"""Writes the headroom benches' replica devices from the schematics (--check: fail when stale)."""

import argparse
import pathlib
import re
import sys
import tomllib
import typing

ROOT = pathlib.Path(__file__).resolve().parents[2]
MOSFET = re.compile(r"sky130_fd_pr__([np])fet_\w+")
SIZES = ("w", "l", "nf", "ad", "as", "pd", "ps", "m")
# A comment that only mentions triode (a pair whose lower device is meant, a device kept out of
# it) must not exempt the line below, so the comment line has to begin with the word.
TRIODE = re.compile(r"^\*+\s*triode\b", re.IGNORECASE)


class Target(typing.NamedTuple):
    """One headroom bench: the file with its top instance, the include it reads, the configuration
    whose layout keys say which cells are extracted, the schematics, and the cells whose devices
    get a replica."""
    name: str
    bench: str
    output: str
    config: str
    cells: tuple
    covered: tuple
    top: str


FILTER = Target("filter", "benches/headroom.sp", "benches/headroom_replica.inc", "signoff/lpf.toml",
                ("cells/pb_lpf.spice", "cells/pb_gm.spice", "cells/pb_cmfb.spice", "cells/pb_bias.spice",
                 "cells/pb_capbank1.spice", "cells/pb_capbank2.spice"),
                ("pb_gm", "pb_cmfb", "pb_bias"), "xdut")

# the tuner's master, whose bias cell the filter's bench already covers
TUNER = Target("tuner", "benches/loop/master.inc", "benches/tunehead_replica.inc", "signoff/tune.toml",
               ("cells/pb_lpf.spice", "cells/pb_gm.spice", "cells/pb_cmfb.spice", "cells/pb_bias.spice",
                "cells/pb_capbank2.spice", "cells/pb_tune_analog.spice", "cells/pb_tune_string.spice",
                "cells/pb_tune_amp.spice", "cells/pb_tune_switch.spice", "cells/pb_cmp.spice"),
                ("pb_gm", "pb_cmfb"), "xtune")

TARGETS = {target.name: target for target in (FILTER, TUNER)}
CONFIG = FILTER.config


class ReplicaError(Exception):
    pass


def logical_lines(path):
    """Lines of a SPICE file with continuations joined, each with the comment lines just above it."""
    lines, comments = [], []
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        text = raw.strip()
        if not text:
            comments = []
        elif text.startswith("*"):
            comments.append(text)
        elif text.startswith("+"):
            if not lines:
                raise ReplicaError(f"{path.name} line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:].strip(), lines[-1][2])
        else:
            lines.append((number, text, comments))
            comments = []
    return lines


def split_instance(text):
    tokens = text.split()
    params = {}
    while tokens and "=" in tokens[-1]:
        key, value = tokens.pop().split("=", 1)
        params[key.lower()] = value
    if len(tokens) < 3:
        raise ReplicaError(f"'{text}' is not an instance line")
    return tokens[0].lower(), [node.lower() for node in tokens[1:-1]], tokens[-1].lower(), params


def read_subcircuits(paths):
    """Subcircuits by name: ports and (line, instance, nodes, model, params, comments) entries."""
    subcircuits = {}
    for path in paths:
        current = None
        for number, text, comments in logical_lines(path):
            words = text.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if current is not None:
                    raise ReplicaError(f"{path.name} line {number}: .subckt inside {current}")
                current = words[1].lower()
                if current in subcircuits:
                    raise ReplicaError(f"{path.name} line {number}: {current} defined twice")
                ports = [word.lower() for word in words[2:] if "=" not in word]
                subcircuits[current] = {"ports": ports, "instances": [], "file": path.name}
            elif keyword == ".ends":
                current = None
            elif current is not None and keyword.startswith("x"):
                name, nodes, model, params = split_instance(text)
                subcircuits[current]["instances"].append((number, name, nodes, model, params, comments))
        if current is not None:
            raise ReplicaError(f"{path.name}: {current} has no .ends")
    return subcircuits


def top_instance(bench, top):
    for number, text, comments in logical_lines(bench):
        if text.split()[0].lower() == top:
            return split_instance(text)
    raise ReplicaError(f"{bench.name}: no instance {top}")


def drawn_cells(root, config=CONFIG):
    """Cells that the sign-off configuration simulates from their extracted layout: the library's
    layout default for each listed cell, unless a [[cell]] entry gives that cell its own."""
    try:
        table = tomllib.loads((root / config).read_text())
    except tomllib.TOMLDecodeError as error:
        raise ReplicaError(f"{config}: {error}") from None
    library = table.get("library", {})
    layouts = {name.lower(): library.get("layout", "") for name in library.get("cells", [])}
    for cell in table.get("cell", []):
        if "layout" in cell:
            layouts[cell["name"].lower()] = cell["layout"]
    return {name for name, layout in layouts.items() if layout}


def flatten(subcircuits, name, nodes, model, prefix, devices, drawn=frozenset(), inside=None,
            covered=FILTER.covered):
    """inside is the path of the drawn cell that holds this instance, if any. The extracted netlist
    is flat there, so a net of a subcell is named like x1_n under the drawn cell's path."""
    if model not in subcircuits:
        raise ReplicaError(f"{prefix}{name}: no subcircuit {model}")
    cell = subcircuits[model]
    if len(nodes) != len(cell["ports"]):
        raise ReplicaError(f"{prefix}{name}: {len(nodes)} nodes for the {len(cell['ports'])} ports of {model}")
    path = prefix + name
    nets = dict(zip(cell["ports"], nodes))
    if inside is None and model in drawn:
        inside = path
    local = path if inside is None or inside == path else inside + "." + path[len(inside) + 1:].replace(".", "_")

    def net(node):
        if node in nets:
            return nets[node]
        if node in ("0", "gnd"):
            return "0"
        return f"{local}.{node}" if inside is None or inside == path else f"{local}_{node}"

    for number, inner, inner_nodes, inner_model, params, comments in cell["instances"]:
        resolved = [net(node) for node in inner_nodes]
        kind = MOSFET.fullmatch(inner_model)
        if kind:
            if model not in covered:
                continue
            if len(resolved) != 4:
                raise ReplicaError(f"{cell['file']} line {number}: {inner} has {len(resolved)} nodes")
            for key, value in params.items():
                if key not in SIZES:
                    raise ReplicaError(f"{cell['file']} line {number}: {inner} has parameter {key}")
                if not re.fullmatch(r"[0-9.eE+-]+", value):
                    raise ReplicaError(f"{cell['file']} line {number}: {inner} {key}={value} is not a number")
            devices.append({
                "path": f"{path}.{inner}",
                "model": inner_model,
                "polarity": "nmos" if kind.group(1) == "n" else "pmos",
                "role": "triode" if any(TRIODE.search(line) for line in comments) else "saturated",
                "nodes": resolved,
                "params": params,
            })
        elif inner_model in subcircuits:
            flatten(subcircuits, inner, resolved, inner_model, path + ".", devices, drawn, inside, covered)
        elif not inner_model.startswith("sky130_fd_pr__"):
            raise ReplicaError(f"{cell['file']} line {number}: no subcircuit {inner_model}")


def devices(root=ROOT, target=FILTER):
    subcircuits = read_subcircuits([root / name for name in target.cells])
    name, nodes, model, params = top_instance(root / target.bench, target.top)
    found = []
    flatten(subcircuits, name, nodes, model, "", found, drawn_cells(root, target.config), covered=target.covered)
    if not found:
        raise ReplicaError(f"no MOSFET of {', '.join(target.covered)} under {target.top}")
    return found


def replica_name(path):
    return "xr_" + path.replace(".", "_")


def render(found, target=FILTER):
    nets = []
    for device in found:
        for node in device["nodes"]:
            if node != "0" and node not in nets:
                nets.append(node)
    index = {net: position for position, net in enumerate(nets, start=1)}
    names = [replica_name(device["path"]) for device in found]
    if len(set(names)) != len(names):
        raise ReplicaError("two devices give the same replica name")

    def node(net):
        return "0" if net == "0" else f"hr{index[net]}"

    # hr0 stands for ground in the lists, because ngspice has no vector v(0)
    def probe(net):
        return "hr0" if net == "0" else node(net)

    out = [f"* Generated by benches/post/replica.py from {target.bench}, {target.config} and "
           f"{', '.join(target.cells)}. Do not edit.",
           "",
           "* one source per circuit net, set by the bench after the transient",
           "vhr0 hr0 0 0"]
    for net in nets:
        out.append(f"vhr{index[net]} hr{index[net]} 0 0")
    out += ["", "* one copy per device"]
    for device, name in zip(found, names):
        sizes = " ".join(f"{key}={device['params'][key]}" for key in SIZES if key in device["params"])
        out.append(f"{name} {' '.join(node(net) for net in device['nodes'])} {device['model']} {sizes}")

    def listing(variable, items):
        return [f"set {variable} = ( {' '.join(items)} )"]

    out += ["", ".control"]
    out += listing("replica_nets", nets)
    out += listing("replica_nodes", ["hr0"] + [node(net) for net in nets])
    out += listing("replica_devices", [f"{name}.m{device['model']}" for device, name in zip(found, names)])
    out += listing("replica_paths", [device["path"] for device in found])
    out += listing("replica_polarity", [device["polarity"] for device in found])
    out += listing("replica_role", [device["role"] for device in found])
    out += listing("replica_drain", [probe(device["nodes"][0]) for device in found])
    out += listing("replica_source", [probe(device["nodes"][2]) for device in found])
    out += [".endc", ""]
    return "\n".join(out)


def main():
    parser = argparse.ArgumentParser(description="write or check the headroom benches' replica includes")
    parser.add_argument("--check", action="store_true", help="compare with the committed files")
    parser.add_argument("--root", type=pathlib.Path, default=ROOT)
    parser.add_argument("--target", action="append", choices=list(TARGETS), help="only these (default: all)")
    arguments = parser.parse_args()
    status = 0
    for name in arguments.target or list(TARGETS):
        target = TARGETS[name]
        try:
            text = render(devices(arguments.root, target), target)
        except (ReplicaError, OSError) as error:
            print(f"replica.py: {name}: {error}", file=sys.stderr)
            status = 1
            continue
        path = arguments.root / target.output
        if arguments.check:
            if not path.exists() or path.read_text() != text:
                print(f"replica.py: {target.output} is stale, run python3 benches/post/replica.py", file=sys.stderr)
                status = 1
        else:
            path.write_text(text)
    return status


if __name__ == "__main__":
    sys.exit(main())
