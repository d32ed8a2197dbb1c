#!/usr/bin/env python3
# ==============================================================================================
# rotator_spice.py  SPICE subcircuit of the synthesised rotator
# ==============================================================================================
"""python3 tools/rotator_spice.py [--flow] JSON KIT_SPICE OUT

JSON is Yosys's netlist of kniva_rotator: from synthesis (tools/synth_rotator.tcl), or with
--flow the routed netlist of the OpenROAD flow (6_final.v read back by Yosys). Synthesis has no
clock tree, so the generator adds one sky130_fd_sc_hd__clkbuf_16 from the clk port to every
flop's clock pin (net clk_i); driven straight from the port, the flops skipped a tick at
ff_cold. The flow's netlist has its own clock tree and hold buffers and is taken as it is. The
kit's cell definitions are not copied, because the simulator's set-up supplies them.
"""

import json
import re
import sys
from pathlib import Path

TOP = "kniva_rotator"
# Port order of the subcircuit: the channel instantiates it so (bits named as below).
PORTS = ("clk rst_n rng smp0 smp1 smp2 smp3 rst0 rst1 rst2 rst3 grp0 grp1 grp2 grp3 "
         "trk0 trk1 trk2 trk3 az fb held1 held0 hrng valid vddd vssd").split()
SUPPLIES = {"VPWR": "vddd", "VPB": "vddd", "VGND": "vssd", "VNB": "vssd"}
RAILS = {"0": "vssd", "1": "vddd"}
CLOCK_PINS = ("CLK", "CLK_N")
CLOCK_BUFFER = "sky130_fd_sc_hd__clkbuf_16"
CLOCK_NET = "clk_i"


class NetlistError(Exception):
    pass


def kit_pins(text):
    """{cell name: [pins in order]} of every .subckt in the kit's netlist text."""
    text = re.sub(r"\n\+", " ", text)
    pins = {}
    for line in text.split("\n"):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins[words[1]] = [word for word in words[2:] if "=" not in word]
    if not pins:
        raise NetlistError("the kit netlist defines no subcircuit")
    return pins


def port_bit_names(module):
    """{bit: net name} of the top's ports: a vector's bit i is NAME + str(i), a scalar NAME."""
    names = {}
    for name, port in module["ports"].items():
        bits = port["bits"]
        for index, bit in enumerate(bits):
            names[bit] = name if len(bits) == 1 else f"{name}{index}"
    return names


def net_names(module):
    """{bit: name} for every bit: port names first, then the RTL's names (tick_0,
    g_slice_0_u_smp_qr), then n<bit> for the nets that Yosys made. Every name starts with a
    letter: a bare number would be a SPICE node number, and 0 is ground."""
    names = port_bit_names(module)
    taken = set(names.values())
    # a net has a name at each level that it passes: take the top's (fewest dots), then the shortest
    nets = sorted(module["netnames"].items(),
                  key=lambda item: (item[1].get("hide_name", 1), item[0].count("."), len(item[0]), item[0]))
    for name, net in nets:
        bits = net["bits"]
        for index, bit in enumerate(bits):
            if not isinstance(bit, int) or bit in names:
                continue
            wanted = spice_name(name + (f"_{index}" if len(bits) > 1 else ""))
            # Yosys's own names (_40_) would become bare numbers, and SPICE's node 0 is ground
            if net.get("hide_name", 1) or wanted in taken or not re.match(r"[A-Za-z]", wanted) \
                    or re.fullmatch(r"n\d+|nc\d+", wanted):
                wanted = f"n{bit}"
            names[bit] = wanted
            taken.add(wanted)
    return names


def node(bit, names, where):
    if isinstance(bit, str):
        if bit in RAILS:
            return RAILS[bit]
        raise NetlistError(f"{where} is '{bit}' (undefined)")
    if bit not in names:
        raise NetlistError(f"{where} is on bit {bit}, which no net names")
    return names[bit]


def subckt(netlist, kit, flow=False):
    """The instance lines of .subckt kniva_rotator for a Yosys JSON netlist (dict) and kit pin
    table; flow: the netlist has its own clock tree, and no clock buffer is added."""
    try:
        module = netlist["modules"][TOP]
        cells, ports = module["cells"], module["ports"]
    except (KeyError, TypeError) as missing:
        raise NetlistError(f"the JSON netlist has no module {TOP} with cells and ports ({missing})") from None
    declared = sorted(port_bit_names(module).values())
    if declared != sorted(name for name in PORTS if name not in ("vddd", "vssd")):
        raise NetlistError(f"the module's ports {declared} are not the channel's")
    names = net_names(module)
    lines, spare = [], 0
    for instance, cell in sorted(cells.items(), key=lambda item: natural(item[0])):
        kind = cell.get("type", "")
        if kind not in kit:
            raise NetlistError(f"cell {instance} is of type {kind!r}, which the kit netlist lacks")
        connections = cell.get("connections", {})
        # directions of the pins this instance leaves open: from the cell's own entry, else
        # from the Liberty black box that Yosys wrote beside the top
        library = netlist["modules"].get(kind, {}).get("ports", {})
        directions = {pin: port.get("direction") for pin, port in library.items()} | cell.get("port_directions", {})
        if unknown := sorted(set(connections) - set(kit[kind])):
            raise NetlistError(f"cell {instance} ({kind}) connects {unknown}, which the kit's cell lacks")
        nodes = []
        for pin in kit[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin in connections:
                bits = connections[pin]
                if len(bits) != 1:
                    raise NetlistError(f"pin {pin} of cell {instance} has {len(bits)} bits")
                net = node(bits[0], names, f"pin {pin} of cell {instance}")
                # flops take the buffered clock
                nodes.append(CLOCK_NET if not flow and pin in CLOCK_PINS and net == "clk" else net)
            elif directions.get(pin) == "output":
                spare += 1
                nodes.append(f"nc{spare}")
            else:
                raise NetlistError(f"input {pin} of cell {instance} ({kind}) is not connected")
        lines.append(f"X{spice_name(instance)} {' '.join(nodes)} {kind}")
    if flow:
        if not lines:
            raise NetlistError("the flow's netlist has no cells")
        return lines
    if CLOCK_BUFFER not in kit:
        raise NetlistError(f"the kit netlist lacks {CLOCK_BUFFER}")
    pins = {"A": "clk", "X": CLOCK_NET} | SUPPLIES
    if sorted(pins) != sorted(kit[CLOCK_BUFFER]):
        raise NetlistError(f"{CLOCK_BUFFER} has pins {kit[CLOCK_BUFFER]}, not {sorted(pins)}")
    lines.append(f"XCLKBUF {' '.join(pins[pin] for pin in kit[CLOCK_BUFFER])} {CLOCK_BUFFER}")
    return lines


def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def spice_name(name):
    """A SPICE-safe name: Yosys's $, \\, [, ], . and : become _."""
    return re.sub(r"_+", "_", re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))).strip("_")


def write(json_path, kit_path, out_path, flow=False):
    json_path, kit_path, out_path = Path(json_path), Path(kit_path), Path(out_path)
    try:
        netlist = json.loads(json_path.read_text())
    except (OSError, ValueError) as error:
        raise NetlistError(f"can't read {json_path}: {error}") from None
    try:
        kit = kit_pins(kit_path.read_text(errors="replace"))
    except OSError as error:
        raise NetlistError(f"can't read {kit_path}: {error}") from None
    body = subckt(netlist, kit, flow)
    if flow:
        source = [f"* {TOP}: the rotator as routed by the OpenROAD flow ({len(body)} instances, its",
                  "* clock tree and hold buffers; the tap and fill cells, which hold no devices,",
                  "* are not in the flow's netlist).",
                  f"* Generated by tools/rotator_spice.py --flow from {json_path.name} (6_final.v of",
                  "* flow/flow.tcl, read back by Yosys); do not edit. Pin orders are those of the kit's",
                  "* cell netlists, which the simulator's set-up supplies: they are not included here."]
    else:
        source = [f"* {TOP}: the rotator synthesised to sky130_fd_sc_hd cells ({len(body)} instances).",
                  f"* Generated by tools/rotator_spice.py from {json_path.name} (Yosys, tools/synth_rotator.tcl,",
                  "* typical Liberty); do not edit. Pin orders are those of the kit's cell netlists, which",
                  "* the simulator's set-up supplies: they are not included here."]
    text = [
        *source,
        f".subckt {TOP} " + " ".join(PORTS[:13]),
        "+ " + " ".join(PORTS[13:]),
        *body,
        f".ends {TOP}",
        "",
    ]
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text("\n".join(text))


def main(argv):
    flow = argv[1:2] == ["--flow"]
    args = argv[2:] if flow else argv[1:]
    if len(args) != 3:
        sys.stderr.write(__doc__)
        return 2
    try:
        write(*args, flow=flow)
    except NetlistError as error:
        sys.stderr.write(f"rotator_spice: {error}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
