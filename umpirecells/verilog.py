# ---------------------------------------------------------------
# verilog.py : Verilog cell models with Liberty path delays
# ---------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from umpirecells.libread import LibertyReadError, arc_value, find_cell, read_liberty

# behaviour of each cell
# The state sits in one always block so that the hold and the follow can
# never race, as two primitives driving one net would.
MODELS = {
    "ump_c2_1": {
        "description": "two-input Muller C-element",
        "ports":       [("Y", "output"), ("A", "input"), ("B", "input")],
        "body": [
            "// state",
            "reg state;",
            "",
            "always @(A or B)",
            "    if (A == B)",
            "        state = A;",
            "",
            "assign Y = state;",
        ],
    },
    "ump_hsc_1": {
        "description": "handshake controller",
        "ports":       [("WACK", "output"), ("RACK", "output"), ("WREQ", "input"), ("RREQ", "input")],
        # a firing moves WACK up and RACK down, a return one of them back
        "paths": [
            ("WREQ", "WACK", ("rise", "fall")),
            ("RREQ", "WACK", ("rise",)),
            ("WREQ", "RACK", ("fall",)),
            ("RREQ", "RACK", ("rise", "fall")),
        ],
        "body": [
            "// keepers, settled: a firing sets both at once",
            "reg w, r;",
            "",
            "always @(WREQ or RREQ)",
            "    if (WREQ && RREQ && !w && !r) begin",
            "        w = 1'b1;",
            "        r = 1'b1;",
            "    end else begin",
            "        if (!WREQ) w = 1'b0;",
            "        if (!RREQ) r = 1'b0;",
            "    end",
            "",
            "assign WACK = w;",
            "assign RACK = !r;",
        ],
    },
    "ump_mutex_1": {
        "description": "request/grant mutex",
        "ports":       [("G1", "output"), ("G2", "output"), ("R1", "input"), ("R2", "input")],
        # a grant follows its own request, or is handed over when the
        # other request falls
        "paths": [
            ("R1", "G1", ("rise", "fall")),
            ("R2", "G1", ("rise",)),
            ("R2", "G2", ("rise", "fall")),
            ("R1", "G2", ("rise",)),
        ],
        "body": [
            "// grants, settled",
            "reg g1, g2;",
            "",
            "// Requests rising in one time step are a tie, which the cell",
            "// resolves in unbounded time, so both grants go unknown until",
            "// a request falls.",
            "always @(R1 or R2)",
            "    if (!R1 || !R2) begin",
            "        g1 = R1;",
            "        g2 = R2;",
            "    end else if (g1 !== 1'b1 && g2 !== 1'b1) begin",
            "        g1 = 1'bx;",
            "        g2 = 1'bx;",
            "    end",
            "",
            "assign G1 = g1;",
            "assign G2 = g2;",
        ],
    },
}

SUPPLIES = [("supply1", "VPWR"), ("supply0", "VGND"), ("supply1", "VPB"), ("supply0", "VNB")]


class VerilogError(Exception):
    pass


# ---------------------------------------------------------------
# model text
# ---------------------------------------------------------------

def delays(library, cell_name, model):
    cell    = find_cell(library, cell_name)
    outputs = [name for name, direction in model["ports"] if direction == "output"]
    inputs  = [name for name, direction in model["ports"] if direction == "input"]

    # ports against the Liberty pins
    pins = {pin.name: pin.simple.get("direction") for pin in cell.children("pin")}
    for name, direction in model["ports"]:
        if name not in pins:
            raise VerilogError(f"{cell_name}: no Liberty pin {name}")
        if pins[name] != direction:
            raise VerilogError(f"{cell_name}: Liberty pin {name} is {pins[name]}, the model's is {direction}")
    extra = sorted(set(pins) - {name for name, _ in model["ports"]})
    if extra:
        raise VerilogError(f"{cell_name}: Liberty pins {', '.join(extra)} are not in the model")

    # greater arc at the middle point; a path with one edge gives that
    # edge's delay to both, since its output never moves the other way
    wanted = model.get("paths") or [(related, output, ("rise", "fall")) for output in outputs for related in inputs]
    paths  = []
    points = set()
    for related, output, kinds in wanted:
        edges = {}
        for edge in kinds:
            found = arc_value(library, cell_name, output, related, f"cell_{edge}")
            edges[edge] = max(value for value, _, _ in found)
            points.update((slew, load) for _, slew, load in found)
        paths.append((related, output, edges.get("rise", edges.get("fall")), edges.get("fall", edges.get("rise"))))
    if len(points) != 1:
        raise VerilogError(f"{cell_name}: tables differ in their middle point {sorted(points)}")
    slew, load = points.pop()
    return paths, slew, load


def text(cell_name, library, source_name):
    if cell_name not in MODELS:
        raise VerilogError(f"{cell_name}: no behaviour written in umpirecells.verilog")
    model = MODELS[cell_name]
    paths, slew, load = delays(library, cell_name, model)
    guard = f"{cell_name.upper()}_V"

    lines = [
        "// ---------------------------------------------------------------",
        f"// {cell_name}.v : {model['description']}",
        "// ---------------------------------------------------------------",
        f"// Generated by umpirecells.verilog from {source_name}, do not edit.",
        f"// Path delays are the tables' middle entry, {slew:.4f} ns input slew and",
        f"// {load * 1000:.2f} fF load, the greater over the arcs of each pin.",
        "",
        f"`ifndef {guard}",
        f"`define {guard}",
        "",
        "`timescale 1ns / 1ps",
        "`default_nettype none",
        "",
        "`celldefine",
        f"module {cell_name} ({', '.join(name for name, _ in model['ports'])});",
        "",
        "    // ports",
    ]
    lines += [f"    {direction:<7}{name};" for name, direction in model["ports"]]
    lines += ["", "    // supplies"]
    lines += [f"    {kind} {name};" for kind, name in SUPPLIES]
    lines += [""]
    lines += [f"    {line}".rstrip() for line in model["body"]]
    lines += ["", "    // path delays", "    specify"]
    width = max(len(f"({related} => {output})") for related, output, _, _ in paths)
    for related, output, rise, fall in paths:
        lines.append(f"        {f'({related} => {output})':<{width}} = ({rise:.3f}, {fall:.3f});")
    lines += [
        "    endspecify",
        "",
        "endmodule",
        "`endcelldefine",
        "",
        "`default_nettype wire",
        f"`endif  // {guard}",
    ]
    return "\n".join(lines) + "\n"


def build(cell_name, lib, out):
    library = read_liberty(lib)
    content = text(cell_name, library, Path(lib).name)

    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(content)


# ---------------------------------------------------------------
# command line
# ---------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m umpirecells.verilog",
                                     description="Write the Verilog model of a cell.")
    parser.add_argument("cell")
    parser.add_argument("--lib", required=True, type=Path, help="typical Liberty file")
    parser.add_argument("--out", required=True, type=Path)
    args = parser.parse_args(argv)

    try:
        build(args.cell, args.lib, args.out)
    except (VerilogError, LibertyReadError) as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    print(f"verilog: {args.cell} -> {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
