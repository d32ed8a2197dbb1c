#!/usr/bin/env python3
# ==============================================================================================
# extracted_slice.py  the drawn slice's netlist for the channel benches
# ==============================================================================================
"""python3 tools/extracted_slice.py IN.spice OUT.spice

Reads Magic's capacitance-only extraction of a drawn block and writes the netlist that the
channel benches simulate. Two things differ from Magic's:

- Parallel fingers are merged. Magic writes every finger as a device of its own; each kit MOSFET
  is a subcircuit carrying all its model bins, and ngspice's set-up grows faster than the device
  count (about 2,100 fingers for four slices). MOSFETs of one model and length with the same
  gate, bulk and drain-source pair become one device of the summed width and junctions, with
  nf = the number of fingers, as in the schematic.
- The metal4-metal3 overlap under each MIM top plate is taken out of the parasitic capacitance
  between the MIM's terminals. Magic's sky130A rules count metal4 over metal3 at 84.03 aF/um2
  there, but the top plate lies between them at metal4's potential, and the kit's MIM model
  already holds the plates' area and perimeter terms. The fringe beyond the plate stays.

Everything else passes unchanged. Exits non-zero on a line it cannot read, on a MIM whose
terminals carry less parasitic capacitance than its overlap, or on a netlist with no MOSFET."""

import re
import sys

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
MIM = "sky130_fd_pr__cap_mim_m3_1"
M4_M3_AREA = 84.03e-18          # F/um2, metal4 over metal3 in Magic's sky130A extraction
SUMMED = ("w", "ad", "as", "pd", "ps")
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}


class NetlistError(Exception):
    pass


def logical_lines(text):
    """Lines with '+' continuations joined, as (first line number, text)."""
    out = []
    for n, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+"):
            if not out:
                raise NetlistError(f"line {n}: continuation with nothing before it")
            out[-1] = (out[-1][0], out[-1][1] + " " + line[1:].strip())
        else:
            out.append((n, line.rstrip()))
    return out


def number(n, text):
    """A SPICE number: 2.4e-14, 24.5f, 15.66."""
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnua]?)", text.strip().lower())
    if not m:
        raise NetlistError(f"line {n}: {text!r} is not a number")
    return float(m.group(1)) * UNITS.get(m.group(2), 1.0)


def params(n, fields):
    out = {}
    for f in fields:
        key, eq, value = f.partition("=")
        if not eq:
            raise NetlistError(f"line {n}: {f!r} is not key=value")
        out[key.lower()] = number(n, value)
    return out


def pair(a, b):
    return tuple(sorted((a, b)))


def convert(text):
    """(netlist for the benches, fingers read, devices written, capacitance removed in F)."""
    lines = logical_lines(text)

    # MIM overlap to take out, by terminal pair
    overlap = {}
    for n, line in lines:
        f = line.split()
        if len(f) >= 4 and f[0][:1] in "Xx" and f[3] == MIM:
            p = params(n, f[4:])
            if "w" not in p or "l" not in p:
                raise NetlistError(f"line {n}: MIM without w or l")
            key = pair(f[1], f[2])
            overlap[key] = overlap.get(key, 0.0) + M4_M3_AREA * p["w"] * p["l"]

    groups, order, out = {}, [], []
    fingers, removed = 0, 0.0
    for n, line in lines:
        f = line.split()
        if len(f) >= 6 and f[0][:1] in "Xx" and MOS.match(f[5]):
            fingers += 1
            p = params(n, f[6:])
            if "w" not in p or "l" not in p:
                raise NetlistError(f"line {n}: MOSFET without w or l")
            key = (f[5], f[2], f[4], pair(f[1], f[3]), round(p["l"], 6))
            if key not in groups:
                groups[key] = {"name": f[0], "d": f[1], "s": f[3], "nf": 0,
                               **{k: 0.0 for k in SUMMED}}
                order.append(key)
            grp = groups[key]
            grp["nf"] += int(round(p.get("nf", 1)))
            for k in SUMMED:
                grp[k] += p.get(k, 0.0)
            continue
        if len(f) == 4 and f[0][:1] in "Cc" and pair(f[1], f[2]) in overlap:
            key = pair(f[1], f[2])
            c = number(n, f[3])
            take = overlap.pop(key)
            if take > c:
                raise NetlistError(f"line {n}: {f[1]}-{f[2]} holds {c * 1e15:.3f} fF, less than "
                                   f"its MIM overlap of {take * 1e15:.3f} fF")
            removed += take
            out.append(f"{f[0]} {f[1]} {f[2]} {c - take:.6g}")
            continue
        if line.strip().lower().startswith(".ends"):
            out.extend(("MOS", key) for key in order)
            order = []
        out.append(line)
    if order:
        raise NetlistError("MOSFETs after the last .ends")
    if fingers == 0:
        raise NetlistError("no MOSFET found")
    missing = [k for k, v in overlap.items() if k[0] != k[1] and v > 0]
    if missing:
        raise NetlistError("no parasitic capacitance between the terminals of the MIM(s) "
                           + ", ".join("-".join(k) for k in missing))

    text_out = []
    for item in out:
        if isinstance(item, tuple):
            key = item[1]
            g = groups[key]
            model, gate, bulk, _, length = key
            text_out.append(
                f"{g['name']} {g['d']} {gate} {g['s']} {bulk} {model} w={g['w']:.6g} "
                f"l={length:.6g} nf={g['nf']} ad={g['ad']:.6g} as={g['as']:.6g} "
                f"pd={g['pd']:.6g} ps={g['ps']:.6g}")
        else:
            text_out.append(item)
    return "\n".join(text_out) + "\n", fingers, len(groups), removed


def main(argv):
    if len(argv) != 3:
        print("usage: python3 tools/extracted_slice.py IN.spice OUT.spice", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as f:
            netlist, fingers, devices, removed = convert(f.read())
    except (OSError, NetlistError) as e:
        print(f"extracted_slice: {argv[1]}: {e}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as f:
        f.write(f"* generated by tools/extracted_slice.py from {argv[1]}: {fingers} fingers "
                f"merged into {devices} devices, {removed * 1e15:.1f} fF of MIM overlap taken "
                "out\n" + netlist)
    print(f"extracted_slice: {fingers} fingers -> {devices} devices; "
          f"{removed * 1e15:.1f} fF of MIM overlap taken out")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
