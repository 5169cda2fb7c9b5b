import collections
import json
import re

from . import build as build_paths, jobs, kit, layout, netlist, templates

GROUND = "VNB"
CAP_TOLERANCE = 0.01            # per net pair, relative to the C-only value
CAP_FLOOR = 1e-21               # farad; below this two values count as equal
EXTRESIST_TOLERANCE = 1         # low enough that every net is split into pieces

# The sky130 MOSFET models carry their own source and drain series resistance (RSH times NRD and NRS,
# with NRD = NRS = 0.14/W when the netlist gives none, as Magic's does), fitted to measured devices with
# their contacts. The extraction therefore takes diffusion and diffusion contacts as ideal conductors,
# or that resistance would be in the netlist twice for a finger contacted along its width (README,
# section Extraction).
IDEAL_LAYERS = (
    re.compile(r"^(\s*resist\s+\(\*(?:mv)?[np]diff,[^)]*\)/active\s+)(\d+)(\s*)$"),
    re.compile(r"^(\s*contact\s+(?:mv)?[np]d(?:i)?c[a-z,]*\s+)(\d+)(\s*)$"),
)
IDEAL_COUNT = 30                # lines changed: ten in each of the nominal and the two corner variants


class ExtractError(Exception):
    pass


def net_of(node):
    """The net that a node belongs to: Y for Y, Y.t3 and Y.n12, a_112_297 for a_112_297#."""
    found = re.match(r"^(.*)\.[tn]\d+$", node)
    base = found[1] if found else node
    return base[:-1] if base.endswith("#") else base


# MAGIC RUN

def derived_tech(text):
    """The kit's technology file with diffusion and diffusion contacts made ideal conductors."""
    lines = []
    changed = 0
    for line in text.splitlines():
        for pattern in IDEAL_LAYERS:
            found = pattern.match(line)
            if found:
                line = f"{found[1]}0{found[3]}"
                changed += 1
                break
        lines.append(line)
    if changed != IDEAL_COUNT:
        raise ExtractError(f"the technology file changed on {changed} diffusion resistance lines, not {IDEAL_COUNT}")
    return "\n".join(lines) + "\n"


def render(cell, pdk=None):
    mag = kit.mag_dir(pdk) / f"{cell}.mag"
    if not mag.is_file():
        raise ExtractError(f"{cell}: no layout at {mag}")
    return templates.render("magic/extract.tcl", cell=cell, mag=str(mag), tolerance=EXTRESIST_TOLERANCE,
                            tech="axcorner.tech")


def magic_job(cell, folder, pdk=None, diffusion="ideal"):
    def parse(run_folder, stdout):
        # Magic exits 0 when its script stops on an error, so the script's last line must be there
        if f"AXDONE {cell}" not in stdout.split("\n"):
            raise ExtractError(f"{cell}: the Magic script stopped early, see {run_folder}/stdout.txt")
        for suffix in ("rc", "conly"):
            if not (run_folder / f"{cell}.{suffix}.spice").is_file():
                raise ExtractError(f"{cell}: Magic wrote no {suffix} netlist")
        return {"cell": cell}

    rc = kit.magicrc(pdk)
    tech = rc.parent / "sky130A.tech"
    return jobs.Job(name=f"extract {kit.short_name(cell)}", folder=folder,
                    command=["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "extract.tcl"],
                    files={"extract.tcl": render(cell, pdk),
                           "axcorner.tech": derived_tech(tech.read_text()) if diffusion == "ideal" else tech.read_text()},
                    inputs=[kit.mag_dir(pdk) / f"{cell}.mag", rc, tech],
                    tool="magic", parse=parse, points=1,
                    outputs=[f"{cell}.rc.spice", f"{cell}.conly.spice", f"rc/{cell}.ext", f"rc/{cell}.res.ext"],
                    scratch=["rc", "conly"])


# CAPACITANCE MERGE

def pair_totals(subckt):
    """Capacitance summed by unordered net pair; a net's capacitance to its own pieces is left out."""
    totals = collections.defaultdict(float)
    for element in subckt.of_kind("C"):
        first, second = (net_of(node) for node in element.nodes)
        if first != second:
            totals[frozenset((first, second))] += element.value
    return totals


def _weights(rc):
    """Each net's pieces with the capacitance to VNB that Magic gave them, as weights."""
    weights = collections.defaultdict(dict)
    for element in rc.of_kind("C"):
        nodes = element.nodes
        if GROUND in nodes and net_of(nodes[0]) != net_of(nodes[1]):
            piece = nodes[1] if nodes[0] == GROUND else nodes[0]
            weights[net_of(piece)][piece] = weights[net_of(piece)].get(piece, 0.0) + element.value
    return weights


def _anchors(rc, weights):
    """The node that carries a net's couplings: the port node, else the piece with most capacitance."""
    nodes = {node for element in rc.elements for node in element.nodes}
    anchors = {}
    for node in sorted(nodes):
        net = net_of(node)
        if node == net:
            anchors[net] = node
    for node in sorted(nodes):
        net = net_of(node)
        if net in anchors:
            continue
        pieces = weights.get(net)
        if pieces:
            anchors[net] = max(sorted(pieces), key=lambda piece: pieces[piece])
        else:
            anchors[net] = min(sorted(node for node in nodes if net_of(node) == net))
    return anchors


def merge(rc, conly, source, parameters=None):
    """The RC netlist with the C-only extraction's capacitances.

    Resistors and devices are Magic's RC extraction, each device line with its words from parameters
    (by element name) added. Couplings between two nets are the C-only values, placed between the nets'
    anchor nodes. A net's capacitance to VNB is the C-only value, spread over its pieces in proportion to
    the capacitance that the RC extraction gave each piece.
    """
    parameters = parameters or {}
    weights = _weights(rc)
    anchors = _anchors(rc, weights)
    lines = [f"* written by axcorner extract from {source}",
             f".subckt {rc.name} {' '.join(rc.ports)}"]
    lines += [" ".join([element.line, parameters[element.name]]) if element.name in parameters else element.line
              for element in rc.elements if element.kind in "XMR"]

    count = 0
    totals = pair_totals(conly)
    for pair in sorted(totals, key=sorted):
        value = totals[pair]
        first, second = sorted(pair)
        for net in (first, second):
            if net not in anchors:
                raise ExtractError(f"{rc.name}: net {net} of the C-only extraction is not in the RC extraction")
        if GROUND in pair:
            net = second if first == GROUND else first
            pieces = weights.get(net) or {anchors[net]: 1.0}
            whole = sum(pieces.values())
            for piece in sorted(pieces):
                share = value * pieces[piece] / whole if whole else value / len(pieces)
                lines.append(f"C{count} {piece} {GROUND} {share:.6g}")
                count += 1
        else:
            lines.append(f"C{count} {anchors[first]} {anchors[second]} {value:.6g}")
            count += 1
    lines.append(".ends")
    return "\n".join(lines) + "\n"


# LAYOUT PARAMETERS

def layout_parameters(rc, devices, layers):
    """sa, sb and sd of every device of the RC netlist, as the words to add to its line, by element name.

    The values are written in the kit's unit (the models set scale=1.0u), from the layout's diffusion,
    so a device whose diffusion cannot be measured fails the extraction.
    """
    by_nodes = {}
    for device in devices:
        by_nodes.setdefault((device.nodes[0], frozenset(device.nodes[1:])), []).append(device)
    found, jogs = {}, 0
    for element in rc.devices():
        name = f"{rc.name}: device {element.name} ({element.model})"
        matched = by_nodes.get((element.nodes[1], frozenset((element.nodes[0], element.nodes[2]))), [])
        if len(matched) != 1:
            raise ExtractError(f"{name}: {len(matched)} devices of Magic's extraction have its gate and diffusion nodes")
        device = matched[0]
        unit = netlist.size(element, "l") / device.length
        if device.model != element.model or abs(netlist.size(element, "w") - unit * device.width) > 1e-9 * unit:
            raise ExtractError(f"{name}: Magic's device at ({device.x}, {device.y}) is a {device.model} of "
                               f"{device.width} by {device.length}")
        try:
            pieces = layout.strips(layers, device)
        except layout.LayoutError as error:
            raise ExtractError(f"{name} at ({device.x * unit:.3f}, {device.y * unit:.3f}) um: {error}") from None
        sa, sb = layout.effective(pieces, device.length)
        jogs += len(pieces) > 1
        found[element.name] = f"sa={sa * unit:.6g} sb={sb * unit:.6g} sd=0"
    return found, jogs


# CHECKS

def check_ports(extracted, schematic):
    if extracted.ports != schematic.ports:
        raise ExtractError(f"{extracted.name}: ports {' '.join(extracted.ports)} differ from the schematic's "
                           f"{' '.join(schematic.ports)}")


def _sizes(subckt):
    return collections.Counter((device.model, round(netlist.size(device, "w"), 6), round(netlist.size(device, "l"), 6))
                               for device in subckt.devices())


def check_devices(extracted, schematic):
    ours, theirs = _sizes(extracted), _sizes(schematic)
    if ours != theirs:
        extra = ours - theirs
        missing = theirs - ours
        raise ExtractError(f"{extracted.name}: devices differ from the schematic's "
                           f"(extracted only: {dict(extra)}, schematic only: {dict(missing)})")


def _groups(subckt):
    """Nodes joined by resistors, as a map node -> group representative."""
    parent = {}

    def find(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for element in subckt.elements:
        for node in element.nodes:
            find(node)
    for element in subckt.of_kind("R"):
        first, second = (find(node) for node in element.nodes)
        if first != second:
            parent[max(first, second)] = min(first, second)
    return {node: find(node) for node in parent}


def _connections(subckt, names):
    found = collections.Counter()
    for device in subckt.devices():
        drain, gate, source, body = (names[node] for node in device.nodes[:4])
        found[(device.model, round(netlist.size(device, "w"), 6), round(netlist.size(device, "l"), 6),
               gate, frozenset((drain, source)), body)] += 1
    return found


def check_connectivity(extracted, schematic):
    """With resistors shorted, each net is one piece and every device terminal sits on the schematic's net."""
    groups = _groups(extracted)
    members = collections.defaultdict(set)
    for node, group in groups.items():
        members[group].add(node)
    names = {}
    nets_seen = collections.defaultdict(list)
    for group, nodes in members.items():
        nets = {net_of(node) for node in nodes}
        if len(nets) != 1:
            raise ExtractError(f"{extracted.name}: resistors join nets {', '.join(sorted(nets))}")
        net = nets.pop()
        nets_seen[net].append(group)
        for node in nodes:
            names[node] = net
    for net, pieces in sorted(nets_seen.items()):
        if len(pieces) > 1:
            apart = sorted(min(members[group]) for group in pieces)
            raise ExtractError(f"{extracted.name}: net {net} falls into {len(pieces)} pieces with resistors "
                               f"shorted (at {', '.join(apart)})")
    theirs = _connections(schematic, {node: net_of(node) for element in schematic.elements for node in element.nodes})
    ours = _connections(extracted, names)
    if ours != theirs:
        extra = sorted(map(str, (ours - theirs).keys()))
        missing = sorted(map(str, (theirs - ours).keys()))
        raise ExtractError(f"{extracted.name}: device terminals are not on the schematic's nets "
                           f"(extracted only: {extra[:3]}, schematic only: {missing[:3]})")


def check_resistors(extracted):
    """Full RC: every port net and every net that drives a gate has resistors.

    A net made of diffusion alone, such as the node between two stacked fingers, has none, because
    diffusion is extracted as an ideal conductor.
    """
    wired = set(extracted.ports) | {net_of(device.nodes[1]) for device in extracted.devices()}
    resisted = {net_of(node) for element in extracted.of_kind("R") for node in element.nodes}
    bare = sorted(net for net in wired if net not in resisted)
    if bare:
        raise ExtractError(f"{extracted.name}: nets with no resistor: {', '.join(bare)}")


def check_capacitance(extracted, conly, tolerance=CAP_TOLERANCE):
    """Each net's capacitance to VNB and to every other net equals the C-only extraction's within the tolerance."""
    ours, theirs = pair_totals(extracted), pair_totals(conly)
    worst = []
    for pair in sorted(set(ours) | set(theirs), key=sorted):
        mine, wanted = ours.get(pair, 0.0), theirs.get(pair, 0.0)
        if abs(mine - wanted) > tolerance * abs(wanted) + CAP_FLOOR:
            worst.append(f"{'-'.join(sorted(pair))} {mine * 1e15:.5g} fF against {wanted * 1e15:.5g} fF")
    if worst:
        raise ExtractError(f"{extracted.name}: capacitance differs from the C-only extraction by more than "
                           f"{tolerance:.0%}: {'; '.join(worst[:4])}")
    by_net = collections.defaultdict(float)
    for pair, value in ours.items():
        for net in pair:
            by_net[net] += value
    return dict(sorted(by_net.items()))


CHECKS = ("port order", "devices", "connectivity", "resistors", "capacitance against C-only",
          "layout parameters from the diffusion")


def check(extracted, conly, schematic):
    check_ports(extracted, schematic)
    check_devices(extracted, schematic)
    check_connectivity(extracted, schematic)
    check_resistors(extracted)
    return check_capacitance(extracted, conly)


# STAGE

DIFFUSION = ("ideal", "resistive")


def extract(cells, build, count=None, pdk=None, diffusion="ideal"):
    """Extracts each cell into build/extract/CELL.spice (RC) and CELL.conly.spice once its checks pass."""
    out = build_paths.extract_dir(build)
    schematics = netlist.read(kit.schematic(pdk))
    if diffusion not in DIFFUSION:
        raise ExtractError(f"diffusion is {' or '.join(DIFFUSION)}, not {diffusion}")
    runs = [magic_job(cell, out / "run" / cell, pdk, diffusion) for cell in cells]
    jobs.run(runs, count)
    summary = {}
    for cell, job in zip(cells, runs):
        schematic = schematics.get(cell.lower())
        if schematic is None:
            raise ExtractError(f"{cell}: not in the kit schematic {kit.schematic(pdk)}")
        rc = netlist.read_subckt(job.folder / f"{cell}.rc.spice", cell)
        conly_text = (job.folder / f"{cell}.conly.spice").read_text()
        conly = netlist.subckt(conly_text, cell, str(job.folder / f"{cell}.conly.spice"))
        mag = kit.mag_dir(pdk) / f"{cell}.mag"
        try:
            devices = layout.read_devices((job.folder / "rc" / f"{cell}.ext").read_text(),
                                          (job.folder / "rc" / f"{cell}.res.ext").read_text(),
                                          f"{cell}.ext", f"{cell}.res.ext")
            layers = layout.read_mag(mag.read_text(), str(mag))
        except layout.LayoutError as error:
            raise ExtractError(f"{cell}: {error}") from None
        parameters, jogs = layout_parameters(rc, devices, layers)
        text = merge(rc, conly, f"{cell}.mag, Magic RC and C-only", parameters)
        check_ports(conly, schematic)
        check_devices(conly, schematic)
        extracted = netlist.subckt(text, cell, f"{cell} RC netlist")
        by_net = check(extracted, conly, schematic)
        summary[cell] = {
            "devices": len(extracted.devices()),
            "devices_with_a_jog": jogs,
            "resistors": len(extracted.of_kind("R")),
            "capacitors": len(extracted.of_kind("C")),
            "nodes": len({node for element in extracted.elements for node in element.nodes}),
            "net_capacitance_fF": {net: round(value * 1e15, 6) for net, value in by_net.items()},
        }
        build_paths.publish(
            "extraction",
            {out / f"{cell}.spice": text, out / f"{cell}.conly.spice": conly_text,
             out / f"{cell}.json": json.dumps(summary[cell], indent=1) + "\n"},
            inputs=[build_paths.kit_input(path) for path in job.inputs + [kit.schematic(pdk)]],
            checks=list(CHECKS), extraction=build_paths.digest_bytes(text.encode()),
            parameters={"diffusion": diffusion})
    return summary
