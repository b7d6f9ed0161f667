"""The netlist rules of the leaf blocks (doc/interfaces.md, "Netlist rules"), which the sign-off's kind
models does not check: one subcircuit a file, named as the file, vdd and vss its last ports; every
resistor with {rscale}, every capacitor with {cscale}; every node, ports included, with a wire load
0.15 fF * {wscale} * {cscale} to vss; transistors as single N instances with nfin, no multiplier; a
comment beside each transistor (on its line, or a comment line heading the run of element lines it
stands in; a blank line ends a run). The
parents only instantiate, and every strongarm's trim t0..t5 and the summer's path code o0..o6 inside rx_lane reach
rx_lane's port of that slicer and bit (tr_ep0..5 ... tr_er0..5, po0..6), through rx_slice where the strongarm sits.

Each rule has a planted case that must fail it (a bad copy of a good block, made in memory).
"""
import os
import re
import tomllib
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
with open(os.path.join(ROOT, "signoff", "akitap.toml"), "rb") as _f:
    LEAVES = tomllib.load(_f)["library"]["cells"]      # the leaf blocks, as the sign-off knows them
PARENTS = ["rx_slice", "rx_lane"]
WIRE = "{0.15f*wscale*cscale}"


def logical_lines(text):
    """SPICE lines with continuations joined and full-line comments dropped; each as (code, comment)."""
    out = []
    for raw in text.splitlines():
        if raw.startswith("+") and out:
            code, comment = out[-1]
            body = raw[1:]
            c2 = ""
            if "$" in body:
                body, c2 = body.split("$", 1)
            out[-1] = (code + " " + body.strip(), (comment + " " + c2.strip()).strip())
            continue
        if not raw.strip():
            out.append(("", ""))                          # a blank line: ends a run of elements
            continue
        if raw.lstrip().startswith("*"):
            out.append(("", raw.lstrip()[1:].strip()))      # a comment line: heads what follows
            continue
        code, comment = raw, ""
        if "$" in raw:
            code, comment = raw.split("$", 1)
        out.append((code.strip(), comment.strip()))
    return out


def check_leaf(name, text):
    """Return the list of rule violations of one leaf block's file text."""
    bad = []
    lines = logical_lines(text)
    subckts = [c for c, _ in lines if c.lower().startswith(".subckt")]
    if len(subckts) != 1:
        return ["%s: %d top-level .subckt lines, one wanted" % (name, len(subckts))]
    head = subckts[0].split()
    if head[1] != name:
        bad.append("%s: the subcircuit is named %s" % (name, head[1]))
    ports = head[2:]
    if ports[-2:] != ["vdd", "vss"]:
        bad.append("%s: vdd and vss are not the last ports" % name)
    nodes = set(p for p in ports if p not in ("vdd", "vss"))
    wired = set()
    headed = False          # a comment line heads the run of element lines below it
    for code, comment in lines:
        if not code:
            headed = bool(comment)
            continue
        if code.startswith("."):
            headed = False
            continue
        f = code.split()
        kind = f[0][0].upper()
        if kind == "N":
            nodes.update(n for n in f[1:5] if n not in ("vdd", "vss"))
            params = " ".join(f[5:]).lower()
            if "nfin=" not in params:
                bad.append("%s: %s has no nfin" % (name, f[0]))
            if re.search(r"\bm\s*=", params):
                bad.append("%s: %s uses a multiplier (a transistor is one instance line)" % (name, f[0]))
            if not comment and not headed:
                bad.append("%s: %s has no comment giving the reason for its size" % (name, f[0]))
        elif kind == "R":
            nodes.update(n for n in f[1:3] if n not in ("vdd", "vss"))
            if "rscale" not in code:
                bad.append("%s: %s is not written with {rscale}" % (name, f[0]))
        elif kind == "C":
            a, b = f[1], f[2]
            if f[0].lower().startswith("cw_"):
                if b != "vss" or f[3] != WIRE:
                    bad.append("%s: wire load %s is not %s to vss" % (name, f[0], WIRE))
                wired.add(a)
            else:
                nodes.update(n for n in (a, b) if n not in ("vdd", "vss"))
                if "cscale" not in code:
                    bad.append("%s: %s is not written with {cscale}" % (name, f[0]))
        elif kind == "X":
            nodes.update(n for n in f[1:-1] if n not in ("vdd", "vss"))
        else:
            bad.append("%s: element %s is neither a transistor, resistor, capacitor nor subcircuit" % (name, f[0]))
    for n in sorted(nodes - wired):
        bad.append("%s: node %s carries no wire load" % (name, n))
    return bad


def check_parent(name, text):
    """A parent defines only its own subcircuit and only instantiates."""
    bad = []
    lines = logical_lines(text)
    subckts = [c for c, _ in lines if c.lower().startswith(".subckt")]
    if len(subckts) != 1 or subckts[0].split()[1] != name:
        bad.append("%s: must define exactly its own subcircuit" % name)
    for code, _ in lines:
        if code and not code.startswith(".") and code[0].upper() != "X":
            bad.append("%s: %s is not an instance" % (name, code.split()[0]))
    return bad


def port_counts():
    """Each leaf's and parent's port count, from its .subckt line."""
    out = {}
    for name in LEAVES + PARENTS:
        head = [c for c, _ in logical_lines(read(name)) if c.lower().startswith(".subckt")][0].split()
        out[head[1]] = len(head) - 2
    return out


def check_instances(name, text, ports):
    """Every instance of a parent names as many nodes as its subcircuit has ports."""
    bad = []
    for code, _ in logical_lines(text):
        if code and code[0].upper() == "X":
            f = code.split()
            sub = f[-1]
            if sub not in ports:
                bad.append("%s: %s instantiates unknown %s" % (name, f[0], sub))
            elif len(f) - 2 != ports[sub]:
                bad.append("%s: %s names %d nodes, %s has %d ports" % (name, f[0], len(f) - 2, sub, ports[sub]))
    return bad


def read(name):
    with open(os.path.join(ROOT, "spice", name + ".sp")) as f:
        return f.read()


def head_ports(text):
    """The ports of a file's .subckt line."""
    return [c for c, _ in logical_lines(text) if c.lower().startswith(".subckt")][0].split()[2:]


def instances(text):
    """{instance name: (subcircuit, [nets])} of a parent's text."""
    return {f[0].lower(): (f[-1], f[1:-1]) for f in (c.split() for c, _ in logical_lines(text) if c and c[0] in "Xx")}


# the lane's code ports (rtl/rx_logic.sv's tr_* and po): each strongarm's trim t0..t5, through rx_slice where it
# sits there, and the summer's path code o0..o6, each to the rx_lane port of its own slicer and bit
CODE_PINS = [(("xeven", "xsap"), "strongarm", "t", "tr_ep"), (("xeven", "xsam"), "strongarm", "t", "tr_em"),
             (("xodd", "xsap"), "strongarm", "t", "tr_op"), (("xodd", "xsam"), "strongarm", "t", "tr_om"),
             (("xserr",), "strongarm", "t", "tr_er"), (("xsum",), "summer", "o", "po")]


def lane_net(path, leaf, pin, texts):
    """The rx_lane net on pin of the leaf instance at path (rx_lane's instance, then rx_slice's), or None where a
    parent does not pass it on."""
    ports, net = head_ports(read(leaf)), pin
    for parent, inst in reversed(list(zip(["rx_lane", "rx_slice"], path))):
        _, nets = instances(texts[parent]).get(inst, (None, []))
        if net not in ports or len(nets) != len(ports):
            return None
        net = nets[ports.index(net)]
        ports = head_ports(texts[parent])
    return net


def code_pin_faults(lane_text, slice_text):
    """Each trim and path pin inside rx_lane whose net is not rx_lane's port of that slicer and bit."""
    texts = {"rx_lane": lane_text, "rx_slice": slice_text}
    bad = []
    for path, leaf, pin, port in CODE_PINS:
        for k in range(6 if pin == "t" else 7):
            net, want = lane_net(path, leaf, "%s%d" % (pin, k), texts), "%s%d" % (port, k)
            if net != want or want not in head_ports(lane_text):
                bad.append("%s %s%d reaches %s, not rx_lane's port %s" % (".".join(path), pin, k, net, want))
    return bad


class NetlistRules(unittest.TestCase):
    def test_leaf_blocks_keep_the_rules(self):
        for name in LEAVES:
            with self.subTest(block=name):
                self.assertEqual(check_leaf(name, read(name)), [])

    def test_parents_only_instantiate(self):
        for name in PARENTS:
            with self.subTest(parent=name):
                self.assertEqual(check_parent(name, read(name)), [])

    def test_parents_instances_match_ports(self):
        ports = port_counts()
        for name in PARENTS:
            with self.subTest(parent=name):
                self.assertEqual(check_instances(name, read(name), ports), [])

    def test_every_trim_and_the_path_code_reach_the_lanes_ports(self):
        self.assertEqual(code_pin_faults(read("rx_lane"), read("rx_slice")), [])

    # planted cases: each bad copy must be caught
    def test_a_trim_bit_tied_inside_the_lane_fails(self):
        text = read("rx_lane")
        bad = re.sub(r"(\nXserr (?:\S+ ){7})tr_er3 ", r"\1vss ", text, count=1)
        self.assertNotEqual(bad, text)
        self.assertIn("xserr t3 reaches vss, not rx_lane's port tr_er3", code_pin_faults(bad, read("rx_slice")))

    def test_two_slices_trims_swapped_fail(self):
        text = read("rx_slice")
        line = [l for l in text.splitlines() if l.startswith(".subckt")][0]
        ports = line.split()
        i, j = ports.index("tp0"), ports.index("tm0")
        ports[i], ports[j] = ports[j], ports[i]
        bad = text.replace(line, " ".join(ports))
        faults = code_pin_faults(read("rx_lane"), bad)
        self.assertIn("xeven.xsap t0 reaches tr_em0, not rx_lane's port tr_ep0", faults)

    def test_resistor_without_rscale_fails(self):
        text = read("rx_term")
        bad = re.sub(r"\{([0-9.]+)\*rscale\}", r"\1", text, count=1)
        self.assertNotEqual(bad, text)
        self.assertTrue(any("rscale" in m for m in check_leaf("rx_term", bad)))

    def test_missing_wire_load_fails(self):
        text = read("sel_mux")
        bad = "\n".join(l for l in text.splitlines() if not l.startswith("Cw_selb"))
        self.assertIn("sel_mux: node selb carries no wire load", check_leaf("sel_mux", bad))

    def test_multiplier_fails(self):
        text = read("sel_mux")
        bad = text.replace("nfin=3 ", "nfin=1 m=3 ", 1)
        self.assertTrue(any("multiplier" in m for m in check_leaf("sel_mux", bad)))

    def test_uncommented_device_fails(self):
        text = read("sel_mux")
        bad = text.replace(".ends sel_mux", "\nNbad y dp vss vss nmos_slvt nfin=2\n.ends sel_mux", 1)
        self.assertIn("sel_mux: Nbad has no comment giving the reason for its size", check_leaf("sel_mux", bad))

    def test_instance_with_a_missing_node_fails(self):
        text = read("rx_lane")
        bad = re.sub(r"(\nXter th_er0 )th_er1 ", r"\1", text, count=1)
        self.assertNotEqual(bad, text)
        self.assertTrue(any("Xter names" in m for m in check_instances("rx_lane", bad, port_counts())))

    def test_parent_with_a_device_fails(self):
        bad = read("rx_slice").replace(".ends rx_slice", "Rbad q vss 1k\n.ends rx_slice")
        self.assertTrue(any("not an instance" in m for m in check_parent("rx_slice", bad)))


if __name__ == "__main__":
    unittest.main()
