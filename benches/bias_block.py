"""The bias block in a bench's deck, connected as lulsa_top connects it."""

import re

import spice

# current outputs, in the order of bias's ports
OUTPUTS = ("vco", "diva", "divb", "gm", "cp", "buf")

# input diode of the block that takes each output in lulsa_top (vco_lc, div2_scl_a, div2_scl_b, gm_pump,
# cp_helper, cml_buffer). A deck that leaves the block out hangs a copy of its diode on the output instead, so
# the output runs at the voltage that the block holds it at, for one device in every time step rather than the
# block's twenty to fifty. The mirrors' other gates are left out, since they only add capacitance.
INPUT_DIODES = {
    "vco": "sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=1 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58",
    "diva": "sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
    "divb": "sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
    "gm": "sky130_fd_pr__nfet_01v8 w=1 l=2 m=5 ad=0.29 as=0.29 pd=2.58 ps=2.58",
    "cp": "sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58",
    "buf": "sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58",
}

WIRE_FARADS = 5e-15


def node(output):
    return f"ibias_{output}"


def fed_outputs(circuit):
    """The outputs whose node a block instance (an x line) of circuit takes, in port order."""
    fed = set()
    for line in circuit.splitlines():
        tokens = line.lower().split()
        if tokens and tokens[0].startswith("x"):
            fed.update(output for output in OUTPUTS if node(output) in tokens[1:])
    return tuple(output for output in OUTPUTS if output in fed)


def lines(circuit, en):
    """xbias on the nodes ibias_NAME and vsearch, enabled from node en, for a deck whose other lines are circuit:
    lulsa_top's wire loads on every output, and a copy of the input diode of its block on each current output
    that no block in circuit takes.

    VSEARCH gets its wire load alone where circuit has no loop filter. Outside a preset it reaches only the
    filter's switches, which are off and carry no current.
    """
    if not re.fullmatch(r"[a-z_][a-z0-9_]*", en):
        raise ValueError(f"{en!r} is not a node name for EN")
    if re.search(r"^x\S*\s.*\sbias\s*$", circuit, re.I | re.M):
        raise ValueError("the deck already holds a bias block")
    fed = fed_outputs(circuit)
    ports = " ".join(node(output) for output in OUTPUTS)
    deck = [f"xbias {en} {ports} vsearch vdd 0 bias"]
    for output in OUTPUTS:
        if output not in fed:
            deck.append(f"xcopy_{output} {node(output)} {node(output)} 0 0 {INPUT_DIODES[output]}")
    deck += [f"cw_{node(output)} {node(output)} 0 {WIRE_FARADS * 1e15:g}f" for output in OUTPUTS]
    deck.append(f"cw_vsearch vsearch 0 {WIRE_FARADS * 1e15:g}f")
    return "\n".join(deck)


def includes():
    """circuits/bias.spice when signoff's netlist for this bench does not define the block."""
    netlist = spice.corner_files()[1].read_text()
    if re.search(r"^\s*\.subckt\s+bias\s", netlist, re.I | re.M):
        return []
    return ["circuits/bias.spice"]
