# Voltage stress on the master's and mux's devices

import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import cli
from .table import MeasureError

BLOCKS = ("master_th", "calmux")
TOP_INSTANCE = "xsampler"
MARGIN_V = 0.1


def progress(message):
    cli.progress("stress: " + message)


# Netlists

def _logical_lines(text):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def read_subcircuits(text):
    """Ports and element lines of each subcircuit, keyed by lower-case name."""
    circuits = {}
    current = None
    for line in _logical_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = fields[1].lower()
            ports = [field.lower() for field in fields[2:] if "=" not in field]
            circuits[current] = {"ports": ports, "elements": []}
        elif keyword == ".ends":
            current = None
        elif current is not None:
            circuits[current]["elements"].append([field.lower() for field in fields])
    return circuits


def devices(circuit, name):
    """(instance, kind, nets) of each MOS and MIM device of a subcircuit; kind
    is nfet, pfet or cap, and nets are drain, gate, source, body or the two
    plates."""
    found = []
    for fields in circuit["elements"]:
        if not fields[0].startswith(("x", "m")):
            continue
        models = [index for index, field in enumerate(fields) if field.startswith("sky130_fd_pr__")]
        if not models:
            continue
        model = fields[models[0]]
        nets = fields[1:models[0]]
        if "fet" in model:
            kind = "pfet" if "pfet" in model else "nfet"
            if len(nets) != 4:
                raise MeasureError(f"{name}: {fields[0]} has {len(nets)} nets, 4 expected")
        elif "cap_mim" in model:
            kind = "cap"
            if len(nets) != 2:
                raise MeasureError(f"{name}: {fields[0]} has {len(nets)} nets, 2 expected")
        else:
            continue
        found.append((fields[0], kind, nets))
    if not found:
        raise MeasureError(f"{name} has no MOS or MIM device")
    return found


def instance_of(circuit, cell):
    """Instance name and nets of the one instance of cell in a subcircuit."""
    hits = [fields for fields in circuit["elements"]
            if fields[0].startswith("x") and fields[-1] == cell]
    if len(hits) != 1:
        raise MeasureError(f"{len(hits)} instances of {cell} found, 1 expected")
    return hits[0][0], hits[0][1:-1]


def resolver(circuits, deck_line):
    """Vector name of each net of each block, as ngspice names it in the
    deck, where the sampler is instance xsampler."""
    sampler = circuits.get("sampler")
    if sampler is None:
        raise MeasureError("the sampler subcircuit is missing from netlist/channel.spice")
    top_nets = deck_line[1:-1]
    if len(top_nets) != len(sampler["ports"]):
        raise MeasureError("the deck's sampler instance does not match the sampler's ports")
    outer = dict(zip(sampler["ports"], top_nets))

    def sampler_net(net):
        if net in outer:
            return outer[net]
        return f"{TOP_INSTANCE}.{net}"

    names = {}
    for block in BLOCKS:
        if block not in circuits:
            raise MeasureError(f"the subcircuit {block} is missing from the netlist")
        instance, nets = instance_of(sampler, block)
        ports = circuits[block]["ports"]
        if len(nets) != len(ports):
            raise MeasureError(f"{instance} does not match the ports of {block}")
        mapping = dict(zip(ports, nets))

        def name(net, mapping=mapping, instance=instance):
            if net in mapping:
                return sampler_net(mapping[net])
            return f"{TOP_INSTANCE}.{instance}.{net}"

        names[block] = name
    return names


# Waveforms

def read_raw(path):
    """Vectors of an ngspice binary raw file of one real analysis."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise MeasureError(f"cannot read the raw file: {error.strerror}", path)
    marker = b"Binary:\n"
    split = data.find(marker)
    if split < 0:
        raise MeasureError("no binary section; write the raw file with filetype=binary", path)
    header = data[:split].decode("ascii", errors="replace").splitlines()
    count = points = None
    names = []
    reading = False
    for line in header:
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Flags:") and "complex" in line:
            raise MeasureError("a complex analysis, not a transient", path)
        elif line.startswith("Variables:"):
            reading = True
        elif reading and line.strip():
            fields = line.split()
            names.append(fields[1].lower())
    if count is None or points is None or len(names) != count:
        raise MeasureError("the raw file's header is incomplete", path)
    values = np.frombuffer(data[split + len(marker):], dtype="<f8")
    if values.size != count * points:
        raise MeasureError(f"{values.size} values, {count * points} expected", path)
    values = values.reshape(points, count)
    vectors = {}
    for index, name in enumerate(names):
        match = re.fullmatch(r"v\((.*)\)", name)
        vectors[match.group(1) if match else name] = values[:, index]
    return vectors


def largest_stress(circuits, names, vectors, vdd):
    """Largest voltage across two terminals of any device, with the device
    and terminal pair, and the largest voltage of any node above vss.

    Every pair of drain, gate and source counts, and so does a pfet's n-well
    against each. An nfet's body is the substrate at vss: its junctions are
    reverse biased diodes, which the substrate figure reports apart."""
    ground = np.zeros_like(vectors["time"])

    def wave(block, net):
        vector = names[block](net)
        if vector in ("0", "vss", "gnd"):
            return ground
        if vector not in vectors:
            raise MeasureError(f"{block} net {net} ({vector}) was not saved")
        return vectors[vector]

    worst = (-1.0, None)
    substrate = 0.0
    for block in BLOCKS:
        for instance, kind, nets in devices(circuits[block], block):
            waves = [wave(block, net) for net in nets]
            if kind == "cap":
                pairs = [(0, 1)]
                labels = ("top", "bottom")
            else:
                labels = ("drain", "gate", "source", "body")
                pairs = [(0, 1), (0, 2), (1, 2)]
                if kind == "pfet":
                    pairs += [(3, 0), (3, 1), (3, 2)]
                else:
                    substrate = max(substrate, max(float(np.max(w)) for w in waves[:3]))
            for first, second in pairs:
                value = float(np.max(np.abs(waves[first] - waves[second])))
                if value > worst[0]:
                    worst = (value, f"{block} {instance} {labels[first]} to {labels[second]}")
    if worst[1] is None:
        raise MeasureError("no device pair was measured")
    return worst[0], worst[1], substrate


# Run

def _environment():
    return cli.signoff_environment(("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"))


def main():
    root = Path(__file__).resolve().parent.parent
    try:
        environment = _environment()
        folder = Path(environment["SIGNOFF_DIR"])
        vdd = float(environment["SIGNOFF_VDD"])
        netlist = Path(environment["SIGNOFF_NETLIST"])
        circuits = read_subcircuits(netlist.read_text(encoding="ascii", errors="replace"))
        circuits.update(read_subcircuits((root / "netlist" / "channel.spice").read_text(encoding="ascii")))

        # write the deck with a save of every net of both blocks
        template = (root / "bench" / "stress.sp").read_text(encoding="ascii")
        deck_lines = template.replace("$ROOT", str(root)).splitlines()
        sampler_lines = [line.lower().split() for line in deck_lines if line.lower().startswith("xsampler ")]
        if len(sampler_lines) != 1:
            raise MeasureError("bench/stress.sp must hold one Xsampler line")
        names = resolver(circuits, sampler_lines[0])
        saves = set()
        for block in BLOCKS:
            for _, _, nets in devices(circuits[block], block):
                for net in nets:
                    vector = names[block](net)
                    if vector not in ("0", "vss", "gnd"):
                        saves.add(vector)
        (folder / "saves.spice").write_text(
            "".join(f".save v({vector})\n" for vector in sorted(saves)), encoding="ascii")
        deck = [deck_lines[0], f".include {environment['SIGNOFF_HEADER']}",
                f".include {environment['SIGNOFF_NETLIST']}", *deck_lines[1:]]
        (folder / "stress.sp").write_text("\n".join(deck) + "\n", encoding="ascii")

        # simulate two conversions
        progress(f"ngspice in {folder}, {len(saves)} nets saved")
        with open(folder / "stress.log", "w", encoding="ascii", errors="replace") as log:
            finished = subprocess.run(["ngspice", "-b", "stress.sp"], cwd=folder,
                                      stdout=log, stderr=subprocess.STDOUT)
        if finished.returncode != 0:
            raise MeasureError(f"ngspice exited with {finished.returncode}", folder / "stress.log")
        vectors = read_raw(folder / "stress.raw")
        if "time" not in vectors:
            raise MeasureError("the raw file has no time vector", folder / "stress.raw")

        # the largest stress
        stress, where, substrate = largest_stress(circuits, names, vectors, vdd)
        progress(f"largest is {where}")
    except MeasureError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    print(f"stress_v = {stress:.4f}")
    print(f"stress_over_vdd_v = {stress - vdd:.4f}")
    print(f"substrate_v = {substrate:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
