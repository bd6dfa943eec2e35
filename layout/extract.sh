#!/usr/bin/env bash
# layout/extract.sh CELL...: extract each drawn switch cell with klayout-pex (the 2.5D engine,
# devices and wiring capacitance, no wire resistance) and write build/extracted/CELL.pex.spice,
# a plain ngspice subcircuit with the schematic's name and port order: the cell's `extracted`
# key for signoff, which cannot extract the isolbox with Magic.
#
#   in:  build/gds/CELL.gds (layout/switch_cells.py), ip/CELL.spice + ip/fd_gate_bias.spice
#   out: build/extracted/CELL.pex.spice (generated: do not edit), build/kpex/CELL/ (kpex's run)
#
# MIM capacitors (cap_cmim) stay kit devices with their model (kpex --blackbox true: their plates'
# capacitance is the model's, not counted again as wiring), as in the schematic.
# Every rppd of every cell gets postsim=1, the kit's switch for post-layout netlists
# (resistors_mod.lib): the model then leaves out its own head capacitance (a0, p0), which kpex
# extracts as wiring on the heads, so that it is not counted twice. The same switch also takes
# rqrc = 4.5 ohm.um off each head's contact resistance (rz = rzspec/w - rqrc/w), which the kit
# expects an RC extraction to carry; kpex here extracts capacitance only, so each extracted rppd
# also gets rzspec = 39.5e-6 (the model's 35e-6 plus rqrc), which puts that resistance back: a
# 4 um, 0.5 um rppd is 49.93 ohm with neither switch, 47.69 with postsim=1 alone, 49.93 with both
# (hand runs at tt, 2026-12-24).
# kpex needs Python 3.12 or later; it is installed from layout/requirements-kpex.txt into
# build/venv-kpex on the first run only. One thread a run (kpex --threads 1).
set -euo pipefail
cd "$(dirname "$0")/.."

VENV=build/venv-kpex
REQS=layout/requirements-kpex.txt
GDS_DIR=${GDS_DIR:-build/gds}   # where the drawn cells are
IP_DIR=${IP_DIR:-ip}            # where their schematics are

if [ $# -eq 0 ]; then
    echo "usage: bash layout/extract.sh CELL..." >&2
    exit 2
fi

if ! "$VENV/bin/kpex" --version >/dev/null 2>&1; then
    python=""
    for candidate in /usr/bin/python3 /root/.pyenv/versions/3.12.1/bin/python python3.13 python3.12 python3; do
        if command -v "$candidate" >/dev/null 2>&1 &&
           "$candidate" -c 'import sys; sys.exit(sys.version_info < (3, 12))' 2>/dev/null; then
            python=$(command -v "$candidate")
            break
        fi
    done
    if [ -z "$python" ]; then
        echo "extract.sh: klayout-pex needs Python 3.12 or later, and none was found" >&2
        exit 1
    fi
    echo "extract.sh: installing klayout-pex into $VENV with $python"
    rm -rf "$VENV"
    "$python" -m venv "$VENV"
    "$VENV/bin/pip" install --quiet -r "$REQS"
fi

mkdir -p build/extracted build/kpex

for cell in "$@"; do
    gds=$GDS_DIR/$cell.gds
    if [ ! -f "$gds" ]; then
        echo "extract.sh: $gds not found (make layout draws it)" >&2
        exit 1
    fi
    # kpex's LVS reads one schematic file: the cell and the gate drive it instantiates.
    schematic=build/kpex/$cell.schematic.spice
    cat "$IP_DIR/$cell.spice" "$IP_DIR/fd_gate_bias.spice" > "$schematic"
    out=build/kpex/$cell
    rm -rf "$out"
    start=$(date +%s)
    if ! "$VENV/bin/kpex" extract --pdk ihp_sg13g2 --2.5D --gds "$gds" --cell "$cell" \
            --schematic "$schematic" --out-dir "$out" --threads 1 --blackbox true > "$out.log" 2>&1; then
        echo "extract.sh: kpex failed on $cell; see $out.log" >&2
        tail -n 20 "$out.log" >&2
        exit 1
    fi
    seconds=$(( $(date +%s) - start ))
    netlist=$(ls "$out"/*__"$cell"/"$cell"_k25d_pex_netlist.spice 2>/dev/null | head -n 1 || true)
    if [ -z "$netlist" ]; then
        echo "extract.sh: kpex wrote no netlist for $cell; see $out.log" >&2
        exit 1
    fi
    # kpex's own LVS (its copy of the kit's deck) reads no devices from this schematic and sees the
    # ptap1 ties as devices, so it does not match; kpex extracts from the layout's connectivity
    # all the same. signoff's pex check compares the
    # netlist written below with the schematic.
    if grep -q "Netlists don't match" "$out"/*__"$cell"/*_lvs.log 2>/dev/null; then
        lvs="kpex's own LVS: no match (expected; signoff's pex check compares with the schematic)"
    else
        lvs="kpex's LVS: match"
    fi
    lvsdb=$(ls "$out"/*__"$cell"/"$cell".lvsdb.gz 2>/dev/null | head -n 1 || true)
    "$VENV/bin/python" - "$netlist" "$IP_DIR/$cell.spice" "$cell" "build/extracted/$cell.pex.spice" "$gds" "$lvsdb" <<'EOF'
"""kpex's netlist as the cell's extracted subcircuit.

The kit's ptap1 and ntap1 are well and substrate ties: their two nets become one, as in the
schematic (and as signoff's compare reads them). The substrate (sub!, VSUBS) is vss, the net of
the cell's substrate taps. Nets and devices are renamed without '$', which ngspice reads as a
comment; capacitors between the same two nets are summed. kpex's connectivity leaves each
isolbox's NWell ring (the side wall of its deep n-well, drawn by the isolbox PCell) as a net of
its own, held by capacitors alone; it is the deep n-well itself, so such a net joins the net of
the nBuLay that it stands on (kpex's layout-to-netlist database tells the shapes). Any other net
held by capacitors alone (an unconnected piece of metal) gets 1 Tohm to vss, so that ngspice
has a DC path.
"""
import re
import sys
from collections import defaultdict
from importlib.metadata import version

source, schematic, cell, target, gds, lvsdb = sys.argv[1:]
SUBSTRATE = ("sub!", "vsubs")
TIES = ("ptap1", "ntap1")
MIM = ("cap_cmim",)


def cards(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    return lines


def subckt_line(lines, name):
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            return words[2:]
    sys.exit(f"extract.sh: no .subckt {name} in {source if lines is extracted else schematic}")


extracted = cards(open(source).read())
ports = subckt_line(cards(open(schematic).read()), cell)
found = subckt_line(extracted, cell)
if "vss" not in [port.lower() for port in ports]:
    sys.exit(f"extract.sh: {cell} has no port vss for the substrate")

parent = {}


def find(net):
    while net in parent:
        net = parent[net]
    return net


def rank(net):
    """Which name a joined net keeps: a schematic port, then a label, then kpex's own."""
    plain = net.lower()
    return (plain not in [port.lower() for port in ports], plain.startswith("$") or plain.startswith("\\$"), plain)


def join(a, b):
    a, b = find(a), find(b)
    if a != b:
        keep, drop = sorted((a, b), key=rank)
        parent[drop] = keep


devices, capacitors = [], []
for line in extracted:
    words = line.split()
    head = words[0]
    if head.startswith("."):
        continue
    if head[0] in "Cc" and len(words) > 4 and words[3].lower() in MIM:   # a kit MIM capacitor
        params = [word for word in words[4:] if word.split("=")[0].lower() in ("w", "l")]
        params += [word for word in words[4:] if word.lower().startswith("m=") and word.lower() != "m=1"]
        devices.append(("X" + head[1:], words[1:3], words[3], params))
    elif head[0] in "Cc":
        farads = words[3].lower()
        scale = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9}.get(farads[-1], 1)
        capacitors.append((words[1], words[2], float(farads.rstrip("fapn")) * scale))
    elif head[0] in "Xx":
        params = [word for word in words[1:] if "=" in word]
        nodes_model = [word for word in words[1:] if "=" not in word]
        *nodes, model = nodes_model
        if model.lower() in TIES:
            join(*nodes[:2])
        else:
            devices.append((head, nodes, model, params))
    else:
        sys.exit(f"extract.sh: cannot read '{line[:80]}' in {source}")


def wells(path):
    """{net: net of the nBuLay it stands on} for every net drawn on NWell alone, from kpex's
    layout-to-netlist database (its LVS run): an isolbox's NWell ring and its deep n-well."""
    if not path:
        sys.exit(f"extract.sh: kpex wrote no layout-to-netlist database for {cell}")
    import klayout.db as kdb
    db = kdb.LayoutVsSchematic()
    db.read(path)
    top = next(c for c in db.netlist().each_circuit_top_down())
    layers = {db.layer_name(i): db.layer_by_index(i) for i in db.layer_indexes()}
    if "nwell_drw" not in layers or "nbulay_drw" not in layers:
        sys.exit(f"extract.sh: {path} has no nwell_drw or nbulay_drw layer: cannot tie the isolbox rings")
    buried = [(net.expanded_name(), db.shapes_of_net(net, layers["nbulay_drw"], True)) for net in top.each_net()]
    buried = [(n, r) for n, r in buried if not r.is_empty()]
    found = {}
    for net in top.each_net():
        if net.terminal_count() or net.pin_count():
            continue
        others = [n for n, l in layers.items() if n != "nwell_drw" and not db.shapes_of_net(net, l, True).is_empty()]
        well = db.shapes_of_net(net, layers["nwell_drw"], True)
        if others or well.is_empty():
            continue
        under = [n for n, r in buried if not (r & well).is_empty()]
        if len(under) == 1:
            found[net.expanded_name()] = under[0]
    return found


rings = wells(lvsdb)
spelt = {net.replace("\\", ""): net for _, nodes, _, _ in devices for net in nodes}
spelt.update({net.replace("\\", ""): net for a, b, _ in capacitors for net in (a, b)})
for ring, deep in rings.items():                 # kpex writes '$113' as '\$113'
    join(spelt.get(ring, ring), spelt.get(deep, deep))
vss = next(port for port in ports if port.lower() == "vss")
for net in found + [n for _, nodes, _, _ in devices for n in nodes] + [n for a, b, _ in capacitors for n in (a, b)]:
    if net.lower() in SUBSTRATE:
        join(net, vss)

renamed = {}


def name(net):
    net = find(net)
    for port in ports:
        if port.lower() == net.lower():
            return port
    if net not in renamed:
        renamed[net] = re.sub(r"[^\w!\[\]]", "_", net.replace("\\", "").replace("$", "n_"))
    return renamed[net]


missing = [port for port in ports if port.lower() not in {name(net).lower() for net in found}]
if missing:
    sys.exit(f"extract.sh: the layout of {cell} has no label for the port(s) {' '.join(missing)}")


def merged(devices):
    """Fingers of one MOS device as one device with ng fingers, as the kit's LVS deck compares
    them and as the kit's model means a multi-finger device to be simulated: kpex writes each
    finger as a device of its own, and the model then gives every finger the outer fringe and
    overlap of a whole device (48 one-finger devices: 31% more drain capacitance than one
    48-finger device of the same width, docs/failures.md). Fingers with the same model, gate,
    bulk, length and pair of diffusion nets join; areas and perimeters add up on each net."""
    groups, order = {}, []
    for head, nodes, model, params in devices:
        values = dict(word.split("=", 1) for word in params)
        if not model.lower().startswith("sg13_") or len(nodes) != 4 or "ng" in values:
            order.append(("device", (head, nodes, model, params)))
            continue
        d, g, s, b = (name(net) for net in nodes)
        key = (model, g, b, values.get("l"), tuple(sorted((d, s))))
        if key not in groups:
            groups[key] = (head, [], model)
            order.append(("fingers", key))
        groups[key][1].append((d, s, {k: float(v) for k, v in values.items()}))
    out = []
    for kind, item in order:
        if kind == "device":
            out.append(item)
            continue
        head, fingers, model = groups[item]
        _, g, b, length, (na, nb) = item
        total = {"w": 0.0, "as": 0.0, "ad": 0.0, "ps": 0.0, "pd": 0.0}
        for d, s, v in fingers:                  # 'as'/'ps' gather on net na, 'ad'/'pd' on nb
            total["w"] += v["w"]
            src, drn = ("s", "d") if s == na else ("d", "s")
            total["as"] += v["a" + src]
            total["ps"] += v["p" + src]
            total["ad"] += v["a" + drn]
            total["pd"] += v["p" + drn]
        params = [f"w={total['w']:.6g}", f"l={length}", f"ng={len(fingers)}"] + \
                 [f"{k}={total[k]:.6g}" for k in ("as", "ad", "ps", "pd")]
        out.append((head, [nb, g, na, b], model, params))
    return out


fingers = len(devices)
devices = merged(devices)
letters = {"sg13": "M", "rppd": "R", "rhigh": "R", "rsil": "R", "isolbox": "I", "cap_cmim": "C"}
lines = []
for n, (head, nodes, model, params) in enumerate(devices, 1):
    letter = next((value for key, value in letters.items() if model.lower().startswith(key)), "D")
    if model.lower() == "rppd":                  # post-layout model: heads' capacitance is wiring here
        params = [word for word in params if word.split("=")[0].lower() not in ("postsim", "rzspec")]
        params += ["postsim=1", "rzspec=39.5e-6"]
    lines.append(" ".join([f"X{letter}{n}", *map(name, nodes), model, *params]))

summed = defaultdict(float)
for a, b, farads in capacitors:
    a, b = sorted((name(a), name(b)))
    if a != b and farads > 0:
        summed[a, b] += farads
lines += [f"C{n} {a} {b} {farads:.6g}" for n, ((a, b), farads) in enumerate(sorted(summed.items()), 1)]

held = {name(net) for _, nodes, _, _ in devices for net in nodes} | set(ports)
loose = sorted({net for pair in summed for net in pair} - held)
lines += [f"Rfloat{n} {net} {vss} 1e12" for n, net in enumerate(loose, 1)]

total = sum(summed.values())
head = [f"* {cell}: extracted from {gds} by klayout-pex {version('klayout-pex')} (2.5D engine: devices and",
        f"* wiring capacitance, no wire resistance), {len(devices)} devices ({fingers} before the fingers of each",
        f"* MOS device were joined), {len(summed)} capacitors, {total * 1e15:.1f} fF.",
        "* Generated by layout/extract.sh from kpex's netlist: do not edit. Well and substrate ties (ptap1,",
        "* ntap1) are joined as wires, the substrate is vss; each isolbox's NWell ring is its deep n-well;",
        "* floating metal has 1 Tohm to vss. rppd: postsim=1 (the heads' capacitance is in the wiring) and rzspec=39.5e-6 (their contact resistance, which is not).",
        f".subckt {cell} {' '.join(ports)}"]
open(target, "w").write("\n".join(head + lines + [f".ends {cell}", ""]))
print(f"{cell}: {len(devices)} devices, {len(summed)} capacitors, {total * 1e15:.1f} fF of wiring, {len(rings)} isolbox NWell rings joined to their deep n-wells, {len(loose)} floating nets -> {target}")
EOF
    echo "$cell: kpex took ${seconds} s; $lvs"
done
