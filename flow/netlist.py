import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}

DUMP = r"""
read_db {odb}
set block [ord::get_db_block]
foreach bterm [$block getBTerms] {{
  puts "port\t[$bterm getName]\t[[$bterm getNet] getName]"
}}
foreach inst [$block getInsts] {{
  set line "inst\t[$inst getName]\t[[$inst getMaster] getName]"
  foreach iterm [$inst getITerms] {{
    set net [$iterm getNet]
    set name [expr {{$net eq "NULL" ? "" : [$net getName]}}]
    append line "\t[[$iterm getMTerm] getName]\t[$iterm getIoType]\t$name"
  }}
  puts $line
}}
"""


class NetlistError(RuntimeError):
    pass


# INPUTS
def rtl_ports(vvp, module):
    """Port names of the compiled RTL, in the order of its declaration."""
    text = Path(vvp).read_text()
    scope = re.search(rf'\.scope module, "{module}" "{module}".*?(?=\.scope|\Z)', text, re.S)
    if not scope:
        raise NetlistError(f"{vvp} holds no module {module}")
    ports = re.findall(r'\.port_info \d+ /\w+ 1 "(\w+)"', scope[0])
    if len(ports) != len(re.findall(r"\.port_info ", scope[0])):
        raise NetlistError(f"{module} has a port wider than one bit")
    return ports


def kit_cells(path):
    """{cell: (its ports in order, whether it holds any device)} of the kit's SPICE library."""
    cells = {}
    for block in re.findall(r"(?ims)^\.subckt\s+(.*?)^\.ends", Path(path).read_text()):
        lines = [line for line in block.split("\n") if line.strip() and not line.startswith("*")]
        name, *ports = lines[0].split()
        cells[name] = (ports, any(line[0] in "XxMmDd" for line in lines[1:]))
    return cells


def dump(odb, folder):
    script = Path(folder) / "netlist_dump.tcl"
    script.write_text(DUMP.format(odb=odb))
    done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise NetlistError(f"openroad failed on {odb}: {done.stderr.strip()[-400:]}")
    return done.stdout


def net_caps(spef):
    """{net: total capacitance in F} from the flow's extraction."""
    text = Path(spef).read_text()
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\w+)", text, re.M)
    scale = {"PF": 1e-12, "FF": 1e-15}.get(unit[2].upper()) if unit else None
    if scale is None:
        raise NetlistError(f"{spef}: no capacitance unit")
    names = dict(re.findall(r"^(\*\d+)\s+(\S+)$", text, re.M))
    return {names.get(net, net): float(value) * float(unit[1]) * scale
            for net, value in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", text, re.M)}


# NETLIST
class Namer:
    """SPICE names for the layout's names: word characters only, unique whatever their case."""

    def __init__(self, taken, given):
        self.taken = {name.lower() for name in taken}
        self.given = given

    def __call__(self, name):
        if name not in self.given:
            base = re.sub(r"\W", "_", name.replace("\\", "")).strip("_")
            # A node named by digits alone could be read as ground.
            base = base if re.match(r"[A-Za-z]", base) else "n" + base
            unique, count = base, 1
            while unique.lower() in self.taken:
                unique, count = f"{base}_{count}", count + 1
            self.taken.add(unique.lower())
            self.given[name] = unique
        return self.given[name]


def spice_netlist(text, ports, kit, caps, module, source):
    port_nets, instances = {}, []
    for line in text.split("\n"):
        fields = line.split("\t")
        if fields[0] == "port":
            port_nets[fields[2]] = SUPPLIES.get(fields[1], fields[1])
        elif fields[0] == "inst":
            pins = {fields[i]: (fields[i + 1], fields[i + 2]) for i in range(3, len(fields) - 2, 3)}
            instances.append((fields[1], fields[2], pins))
    if sorted(set(port_nets.values()) - {"vdd", "vss"}) != sorted(ports):
        raise NetlistError(f"the layout's ports {sorted(port_nets.values())} are not the RTL's {ports}")
    if len(set(port_nets.values())) != len(port_nets):
        raise NetlistError("two ports of the layout share one net")
    if not instances:
        raise NetlistError("the layout holds no instance")

    nodes = dict(port_nets) | SUPPLIES
    node = Namer({*nodes.values()}, nodes)
    instance = Namer(set(), {})

    body, skipped, opened, wired = [], {}, set(), set()
    for name, master, pins in instances:
        if master not in kit:
            raise NetlistError(f"{name} is a {master}, which the kit's SPICE library does not hold")
        order, devices = kit[master]
        if not devices:
            skipped[master] = skipped.get(master, 0) + 1
            continue
        if set(order) != set(pins):
            raise NetlistError(f"{name} ({master}) has pins {sorted(pins)}, the kit's cell {order}")
        connected = []
        for pin in order:
            direction, net = pins[pin]
            if not net and direction == "OUTPUT":
                net = f"open_{name}_{pin}"
                opened.add(net)
            elif not net:
                raise NetlistError(f"pin {pin} of {name} ({master}) is not connected")
            connected.append(node(net))
            wired.add(net)
        body.append(f"X{instance(name)} {' '.join(connected)} {master}")

    loads = [f"Cw{index} {nodes[net]} vss {cap:.4g}" for index, (net, cap) in enumerate(sorted(caps.items()))
             if net in nodes and nodes[net] != "vss" and cap > 0]
    missing = sorted(wired - caps.keys() - SUPPLIES.keys() - opened)
    if missing:
        raise NetlistError(f"the extraction has no capacitance for {len(missing)} nets, such as {missing[0]}")

    lines = [
        f"* {module} on the kit's transistors, generated by flow/netlist.py from {source}. Do not edit.",
        f"* {len(body)} kit cell instances in the kit's port order; fill and tap cells hold no device and are left out"
        f" ({', '.join(f'{count} {master}' for master, count in sorted(skipped.items())) or 'none'}).",
        "* Each net carries its extracted capacitance, lumped to vss.",
        f".subckt {module} {' '.join(ports)} vdd vss",
        "* CELLS", *body,
        "* WIRES", *loads,
        f".ends {module}",
    ]
    return "\n".join(lines) + "\n", len(body)


def main():
    parser = argparse.ArgumentParser(prog="flow/netlist.py")
    parser.add_argument("results", help="the flow's results folder, holding 6_final.odb and 6_final.spef")
    parser.add_argument("vvp", help="the RTL compiled by Icarus, for the port order")
    parser.add_argument("output")
    parser.add_argument("--module", default="umatrim_seq")
    args = parser.parse_args()

    results, output = Path(args.results), Path(args.output)
    try:
        for needed in ("6_final.odb", "6_final.spef"):
            if not (results / needed).is_file():
                raise NetlistError(f"{results / needed} is missing")
        kit = kit_cells(Path(os.environ["PDK_ROOT"]) / KIT_SPICE)
        text, count = spice_netlist(dump(results / "6_final.odb", output.parent), rtl_ports(args.vvp, args.module),
                                    kit, net_caps(results / "6_final.spef"), args.module,
                                    "the flow's 6_final.odb and 6_final.spef")
    except (NetlistError, OSError, KeyError) as exc:
        print(f"flow/netlist.py: {exc}", file=sys.stderr)
        return 1
    output.write_text(text)
    print(f"flow/netlist.py: {count} cell instances written to {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
