#!/usr/bin/env python3
"""Write the routed partrim_logic as kit-cell SPICE and as gate-level Verilog from ORFS's results.

Generator of build/logic/partrim_logic_routed.spice and .v (not committed; make flow). Usage:
    routed_netlist.py FINAL_V FINAL_DEF KIT_SPICE KIT_BLACKBOX_V OUT_SPICE OUT_V
Every cell of 6_final.v becomes an X instance of the kit's sky130_fd_sc_hd subcircuit, its pins in
the kit's order, VPWR and VPB on VDD, VGND and VNB on VSS; bus bits become T1, TRIM_PIN4 and so on.
The DEF's cells that write_verilog leaves out (physical only) are left out too when their kit
subcircuit holds no device (fill, tap); one with devices and supply pins only (decap) is kept.
Fails on an unknown cell, a pin the kit lacks, an open input, a net that joins two ports (assign),
a net with no driver or two, a port that no cell touches, or a line it can't read.
"""
import re
import sys
from collections import Counter

TOP = "partrim_logic"
PORTS = (["VDD", "VSS", "TEST", "CLK", "CMP"] + [f"TRIM_PIN{i}" for i in range(4, -1, -1)]
         + [f"T{k}" for k in range(1, 32)] + ["TSRCH"] + [f"CODE{i}" for i in range(4, -1, -1)] + ["DONE"])
INPUTS = {"TEST", "CLK", "CMP"} | {f"TRIM_PIN{i}" for i in range(5)}
SUPPLY = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
PREFIX = "sky130_fd_sc_hd__"
TOKEN = re.compile(r"\s*(?:(\\\S+)|([A-Za-z_][A-Za-z0-9_$]*)|([0-9]+'[bB][01]|[0-9]+)|([()\[\]:;,.{}#=]))")


class NetlistError(Exception):
    pass


def base_name(master):
    """The kit's cell family: sky130_fd_sc_hd__clkdlybuf4s18_1 -> clkdlybuf4s18."""
    return re.sub(r"_[0-9]+$", "", master[len(PREFIX):] if master.startswith(PREFIX) else master)


def is_buffer(master):
    """Buffer and delay cells of sky130_fd_sc_hd: a family with buf in its name (buf, bufbuf, bufinv,
    clkbuf, clkdlybuf4s15/18/25/50, ebufn, lpflow_clkbufkapwr, lpflow_isobufsrc[kapwr],
    lpflow_lsbuf_*), one starting dly (dlygate4sd1/2/3, dlymetal6s2s/4s/6s), or probe_p, probec_p.
    Inverters (inv, clkinv, clkinvlp, einvn, einvp) and the latches (dl*) are not counted."""
    base = base_name(master)
    return "buf" in base or base.startswith("dly") or base in ("probe_p", "probec_p")


def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    out, pos = [], 0
    while True:
        while pos < len(text) and text[pos].isspace():
            pos += 1
        if pos >= len(text):
            return out
        m = TOKEN.match(text, pos)
        if not m:
            raise NetlistError(f"unreadable text at {text[pos:pos + 40]!r}")
        kind = next(i for i in range(1, 5) if m.group(i) is not None)
        tok = m.group(kind)
        out.append(("id", tok[1:]) if kind == 1 else ("id" if kind == 2 else "num" if kind == 3 else "p", tok))
        pos = m.end()


class Reader:
    def __init__(self, text):
        self.toks, self.i = tokens(text), 0

    def peek(self):
        return self.toks[self.i] if self.i < len(self.toks) else (None, None)

    def take(self, kind=None, value=None):
        tok = self.peek()
        if tok[0] is None or (kind and tok[0] != kind) or (value and tok[1] != value):
            raise NetlistError(f"expected {value or kind}, read {tok[1]!r} (token {self.i})")
        self.i += 1
        return tok[1]

    def accept(self, value):
        if self.peek() == ("p", value):
            self.i += 1
            return True
        return False


def read_verilog(text):
    """One flat module of kit cells as write_verilog gives it: (name, ports, instances), where ports
    maps a port bit (T[3]) to its direction and instances are (master, name, {pin: net or None})."""
    r = Reader(text)
    r.take("id", "module")
    name = r.take("id")
    r.take("p", "(")
    while not r.accept(")"):
        r.take("id")
        r.accept(",")
    r.take("p", ";")
    ports, declared, instances = {}, {}, []
    while True:
        kw = r.take("id")
        if kw == "endmodule":
            break
        if kw == "assign":
            raise NetlistError("an assign joins two nets (a port on another port's net, or an alias)")
        if kw in ("input", "output", "inout", "wire"):
            msb = lsb = None
            if r.accept("["):
                msb = int(r.take("num"))
                r.take("p", ":")
                lsb = int(r.take("num"))
                r.take("p", "]")
            while True:
                n = r.take("id")
                bits = [n] if msb is None else [f"{n}[{k}]" for k in range(min(msb, lsb), max(msb, lsb) + 1)]
                for b in bits + ([] if msb is None else [n]):
                    if b in declared:
                        raise NetlistError(f"{b} declared twice")
                    declared[b] = b in bits
                for b in bits:
                    if kw != "wire":
                        ports[b] = kw
                if not r.accept(","):
                    break
            r.take("p", ";")
            continue
        master, inst = kw, r.take("id")
        r.take("p", "(")
        pins = {}
        while not r.accept(")"):
            r.take("p", ".")
            pin = r.take("id")
            r.take("p", "(")
            net = None
            if not r.accept(")"):
                kind, val = r.peek()
                if kind != "id":
                    raise NetlistError(f"{inst}.{pin}: {val!r} is not a net (constants come from tie cells)")
                net = r.take("id")
                if r.accept("["):
                    net = f"{net}[{r.take('num')}]"
                    r.take("p", "]")
                if declared.get(net) is not True:
                    raise NetlistError(f"{inst}.{pin}: net {net} is not declared as one bit")
                r.take("p", ")")
            if pin in pins:
                raise NetlistError(f"{inst}: pin {pin} connected twice")
            pins[pin] = net
            r.accept(",")
        r.take("p", ";")
        instances.append((master, inst, pins))
    if r.peek()[0] is not None:
        raise NetlistError(f"text after endmodule: {r.peek()[1]!r}")
    if not instances:
        raise NetlistError(f"module {name} holds no cell")
    return name, ports, instances


def flat(bit):
    """T[3] -> T3, TEST -> TEST."""
    return re.sub(r"\[(\d+)\]$", r"\1", bit)


def buffers(instances):
    return sum(1 for master, _, _ in instances if is_buffer(master))


def kit_subckts(path):
    """{cell: (pins, devices)} of the kit's SPICE library."""
    cells, name = {}, None
    with open(path) as f:
        for line in f:
            m = re.match(r"\.subckt\s+(\S+)\s+(.*)", line, re.I)
            if m:
                name, pins, devices = m.group(1), m.group(2).split(), 0
            elif name and re.match(r"\.ends", line, re.I):
                cells[name] = (pins, devices)
                name = None
            elif name and line.startswith("+"):
                pins += line[1:].split()
            elif name and line.strip() and line[0] not in "*.":
                devices += 1
    return cells


def kit_directions(path):
    """{cell: {pin: input|output|inout}} from the kit's blackbox Verilog."""
    dirs = {}
    with open(path) as f:
        text = f.read()
    for m in re.finditer(r"^module\s+(\S+)\s*\(.*?^endmodule", text, re.M | re.S):
        dirs[m.group(1)] = {p: d for d, p in re.findall(r"^\s*(input|output|inout)\s+(\w+)\s*;", m.group(0), re.M)}
    return dirs


def def_masters(text):
    """Cells of each master in the DEF's COMPONENTS."""
    m = re.search(r"^COMPONENTS\s+(\d+)\s*;(.*?)^END COMPONENTS", text, re.M | re.S)
    if not m:
        raise NetlistError("the DEF has no COMPONENTS section")
    found = re.findall(r"^\s*-\s+\S+\s+(\S+)", m.group(2), re.M)
    if len(found) != int(m.group(1)):
        raise NetlistError(f"the DEF counts {m.group(1)} components and lists {len(found)}")
    return Counter(found)


def unique(name, used):
    """name made a SPICE word, not in used (and added to it)."""
    base = re.sub(r"[^A-Za-z0-9_]", "_", name)
    k, cand = 1, base
    while cand in used:
        k += 1
        cand = f"{base}_{k}"
    used.add(cand)
    return cand


def spice(verilog_text, def_text, kit, dirs):
    """The .subckt text and a summary line."""
    name, ports, instances = read_verilog(verilog_text)
    if name != TOP:
        raise NetlistError(f"module {name}, expected {TOP}")
    have = {flat(b): d for b, d in ports.items()}
    want = {p: ("input" if p in INPUTS else "output") for p in PORTS[2:]}
    if have != want:
        odd = sorted(set(have) ^ set(want)) or sorted(p for p in want if have[p] != want[p])
        raise NetlistError(f"ports differ from {TOP}'s: {' '.join(odd)}")

    used_nodes, used_names = set(PORTS), set()
    nodes = {b: flat(b) for b in ports}

    def node(net):
        if net not in nodes:
            nodes[net] = unique(flat(net), used_nodes)
        return nodes[net]

    drivers, loads, lines = Counter(), Counter(), []
    for b, d in ports.items():
        (drivers if d == "input" else loads)[b] += 1
    for master, inst, pins in instances:
        if master not in kit:
            raise NetlistError(f"{inst}: {master} is not a kit cell")
        if master not in dirs:
            raise NetlistError(f"{inst}: {master} has no pin directions in the kit's blackbox Verilog")
        kpins = kit[master][0]
        for pin in pins:
            if pin not in kpins:
                raise NetlistError(f"{inst}: {master} has no pin {pin}")
            if pin in SUPPLY:
                raise NetlistError(f"{inst}: supply pin {pin} in the netlist")
        row = []
        for pin in kpins:
            if pin in SUPPLY:
                row.append(SUPPLY[pin])
                continue
            d = dirs[master].get(pin)
            if d not in ("input", "output"):
                raise NetlistError(f"{inst}: {master} pin {pin} is {d or 'of no direction'}")
            net = pins.get(pin)
            if net is None:
                if d != "output":
                    raise NetlistError(f"{inst}: input {pin} of {master} is open")
                row.append(unique(f"nc_{inst}_{pin}", used_nodes))
                continue
            (drivers if d == "output" else loads)[net] += 1
            row.append(node(net))
        lines.append(f"X{unique(inst, used_names)} {' '.join(row)} {master}")
    for net in sorted(set(drivers) | set(loads), key=lambda n: (drivers[n] < 2, n)):
        if drivers[net] != 1:
            raise NetlistError(f"net {net} has {drivers[net]} drivers")
        if net in ports and loads[net] + drivers[net] < 2:
            raise NetlistError(f"port {net} touches no cell")

    placed = def_masters(def_text)
    listed = Counter(master for master, _, _ in instances)
    left, kept = Counter(), 0
    for master in sorted(set(placed) | set(listed)):
        extra = placed[master] - listed[master]
        if extra < 0:
            raise NetlistError(f"{listed[master]} {master} in the Verilog, {placed[master]} in the DEF")
        if extra == 0:
            continue
        if master not in kit:
            raise NetlistError(f"DEF cell {master} is not a kit cell")
        kpins, devices = kit[master]
        if devices == 0:
            left[base_name(master)] += extra
            continue
        if any(p not in SUPPLY for p in kpins):
            raise NetlistError(f"{extra} {master} in the DEF only, with signal pins")
        for k in range(extra):
            inst = unique(f"phys_{base_name(master)}_{k}", used_names)
            lines.append(f"X{inst} {' '.join(SUPPLY[p] for p in kpins)} {master}")
            kept += 1
    summary = (f"{len(lines)} cells, {buffers(instances)} of them buffer and delay cells, {kept} physical-only kept\n"
               "left out, no devices: " + (", ".join(f"{n} {b}" for b, n in sorted(left.items())) or "none"))
    return f".subckt {TOP} {' '.join(PORTS)}\n" + "\n".join(lines) + f"\n.ends {TOP}\n", summary


def main(argv):
    if len(argv) != 7:
        sys.exit("usage: routed_netlist.py FINAL_V FINAL_DEF KIT_SPICE KIT_BLACKBOX_V OUT_SPICE OUT_V")
    final_v, final_def, kit_spice, kit_bb, out_spice, out_v = argv[1:]
    try:
        with open(final_v) as f:
            vtext = f.read()
        with open(final_def) as f:
            dtext = f.read()
        body, summary = spice(vtext, dtext, kit_subckts(kit_spice), kit_directions(kit_bb))
    except (OSError, NetlistError) as err:
        sys.exit(f"routed_netlist: {err}")
    with open(out_spice, "w") as f:
        f.write(f"* {TOP} as routed, sky130_fd_sc_hd cells: generated by mk/routed_netlist.py from ORFS's\n"
                "* 6_final.v and 6_final.def (make flow); do not edit. Transistors: build/kit/hd_cells.spice.\n")
        f.write("".join(f"* {line}\n" for line in summary.splitlines()))
        f.write(body)
    with open(out_v, "w") as f:
        f.write(f"// {TOP} as routed: generated by mk/routed_netlist.py, a copy of ORFS's 6_final.v (make flow);\n"
                "// do not edit.\n")
        f.write(vtext)
    print(f"routed_netlist: {summary.replace(chr(10), '; ')} -> {out_spice}, {out_v}")


if __name__ == "__main__":
    main(sys.argv)
