"""The netlists of the cells of bpf, rendered by `armgyrator netlist bpf`.

Each netlist holds one subcircuit. Its instance lines are parsed into name,
nodes, model and parameters and checked against the pin order of the kit's
ngspice models, which we read from the installed PDK. test_cells.py uses the
same parser to hold the sizes to the design file.
"""

import functools
import json
import re
import shutil
from dataclasses import dataclass, field
from pathlib import Path

import pytest

from armgyrator import kit

REPOSITORY = Path(__file__).resolve().parents[1]
DESIGN = Path("design") / "bpf.json"

OWN_CELLS = ("gyrator", "ca_bank", "rx_ladder", "q_dac", "bias", "servo", "regulator", "bpf")
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
RESISTORS = ("rppd", "rsil", "rhigh")
KIT_DEVICES = (NMOS, PMOS, *RESISTORS, "cap_cmim")

# A resistor's pins 1 and 2 are its ends and bn its body; cap_cmim's plus and minus are its top and bottom plates
KIT_PINS = {
    NMOS: ["d", "g", "s", "b"],
    PMOS: ["d", "g", "s", "b"],
    "rppd": ["1", "2", "bn"],
    "rsil": ["1", "2", "bn"],
    "rhigh": ["1", "2", "bn"],
    "cap_cmim": ["plus", "minus"],
}

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*")


# Parsing

@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    parameters: dict = field(default_factory=dict)

    @property
    def pins(self):
        """The nodes of a kit device by the kit's pin names."""
        names = kit_pins()[self.model]
        assert len(self.nodes) == len(names), \
            f"{self.name} has {len(self.nodes)} nodes for the {len(names)} pins of {self.model}"
        return dict(zip(names, self.nodes))

    def um(self, parameter):
        assert parameter in self.parameters, f"{self.name} has no {parameter}="
        return spice_number(self.parameters[parameter]) * 1e6

    @property
    def m(self):
        """How many devices in parallel the instance stands for, 1 when it sets no m=."""
        text = self.parameters.get("m", "1")
        assert text.isdigit() and int(text) > 0, f"{self.name} has m={text}, not a whole count"
        return int(text)


@dataclass
class Netlist:
    name: str
    ports: list
    instances: dict
    controls: list

    def get(self, name):
        assert name in self.instances, f"{self.name} has no instance {name}"
        return self.instances[name]

    def find(self, pattern):
        """The instances whose names match pattern, in netlist order."""
        return [instance for name, instance in self.instances.items() if re.fullmatch(pattern, name)]

    def on(self, node):
        return [instance for instance in self.instances.values() if node in instance.nodes]

    def transistors(self):
        return [instance for instance in self.instances.values() if instance.model in (NMOS, PMOS)]


def logical_lines(text):
    """Lines with comments dropped and continuation lines joined, in lower case."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r";|\s\$\s", raw)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def parse(text):
    """The one subcircuit of a netlist file."""
    name, ports, ended = None, [], False
    instances, controls = {}, []
    for line in logical_lines(text):
        tokens = re.sub(r"\s*=\s*", "=", line).split()
        if tokens[0] == ".subckt":
            assert name is None, f"a second subcircuit {tokens[1]} in one netlist"
            name, ports = tokens[1], [token for token in tokens[2:] if "=" not in token]
            continue
        if tokens[0] == ".ends":
            assert name is not None and not ended, f".ends outside a subcircuit: {line}"
            assert tokens[1:] in ([], [name]), f"{line} closes {name}"
            ended = True
            continue
        if tokens[0].startswith("."):
            controls.append(line)
            continue
        assert name is not None and not ended, f"element outside the subcircuit: {line}"

        positional = [token for token in tokens if "=" not in token]
        assert tokens[:len(positional)] == positional, f"parameters before nodes in: {line}"
        assert len(positional) >= 3, f"an element needs a name, a node and a model: {line}"
        instance, *nodes, model = positional
        assert instance not in instances, f"instance {instance} appears twice"
        parameters = dict(token.split("=", 1) for token in tokens[len(positional):])
        instances[instance] = Instance(instance, nodes, model, parameters)
    assert name is not None, "the netlist holds no subcircuit"
    assert ended, f"{name} has no .ends"
    return Netlist(name, ports, instances, controls)


def spice_number(text):
    match = NUMBER.fullmatch(text.lower())
    assert match, f"not a SPICE number: {text}"
    value, suffix = match.groups()
    return float(value) * SCALE.get(suffix, 1.0)


# The kit

def read_kit_pins(models):
    """Pin names of each kit device, from the .subckt lines of the ngspice model libraries in models."""
    pins = {}
    for library in sorted(Path(models).glob("*.lib")):
        for line in logical_lines(library.read_text(errors="replace")):
            tokens = line.split()
            if tokens[0] == ".subckt" and tokens[1] in KIT_DEVICES:
                found = [token for token in tokens[2:] if "=" not in token]
                assert pins.setdefault(tokens[1], found) == found, \
                    f"{library.name} gives {tokens[1]} the pins {found}, another library {pins[tokens[1]]}"
    missing = [device for device in KIT_DEVICES if device not in pins]
    assert not missing, f"no model of {', '.join(missing)} under {models}"
    return pins


@functools.cache
def kit_pins():
    return read_kit_pins(kit.root() / "libs.tech" / "ngspice" / "models")


# Rendering

def render(armgyrator, root, design=None):
    """Run `armgyrator netlist bpf --into rendered` in root on a design, by default the committed one, and
    return the netlists by cell."""
    (root / "design").mkdir(parents=True)
    if design is None:
        shutil.copy(REPOSITORY / DESIGN, root / DESIGN)
    else:
        (root / DESIGN).write_text(json.dumps(design, indent=2) + "\n")
    result = armgyrator("netlist", "bpf", "--into", "rendered", cwd=root)
    assert result.returncode == 0, result.stderr
    return {path.stem: path.read_text() for path in sorted((root / "rendered").glob("*.spice"))}


@pytest.fixture(scope="module")
def rendered(armgyrator, tmp_path_factory):
    return render(armgyrator, tmp_path_factory.mktemp("rendered"))


@pytest.fixture(scope="module")
def netlists(rendered):
    return {cell: parse(text) for cell, text in rendered.items()}


def edit(text, old, new=None):
    """text with the one line that holds old, old replaced by new or the line dropped."""
    lines = text.splitlines(keepends=True)
    hits = [index for index, line in enumerate(lines) if old in line]
    assert len(hits) == 1, f"{old!r} is on {len(hits)} lines"
    line = lines[hits[0]]
    lines[hits[0]] = "" if new is None else line.replace(old, new)
    return "".join(lines)


# Checks shared with test_cells.py

def walk(netlist, pattern, start):
    """The bars named by pattern in series from start, and the node where they end. Each node between two
    bars joins those two and nothing else."""
    left = netlist.find(pattern)
    assert left, f"{netlist.name} has no bar {pattern}"
    order, node = [], start
    while left:
        here = [bar for bar in left if node in (bar.pins["1"], bar.pins["2"])]
        assert len(here) == 1, f"{netlist.name}: {len(here)} bars of {pattern} meet at {node}"
        if order:
            assert len(netlist.on(node)) == 2, f"{netlist.name}: node {node} between the bars {pattern} is tapped"
        bar = here[0]
        left.remove(bar)
        order.append(bar)
        node = bar.pins["2"] if bar.pins["1"] == node else bar.pins["1"]
    return order, node


def chain(netlist, pattern, start, end):
    order, node = walk(netlist, pattern, start)
    assert node == end, f"{netlist.name}: the bars {pattern} run from {start} to {node}, not to {end}"
    return order


def inverter(netlist, bit):
    """The output of the one inverter on a code input."""
    gated = [device for device in netlist.transistors() if device.pins["g"] == bit]
    models = sorted(device.model for device in gated)
    assert models == [NMOS, PMOS], f"{netlist.name}: {bit} drives the gates of {models}, not one inverter"
    n, p = sorted(gated, key=lambda device: device.model)
    assert (n.pins["s"], n.pins["b"], p.pins["s"], p.pins["b"]) == ("vss", "vss", "vdd", "vdd"), \
        f"{netlist.name}: the inverter on {bit} does not sit between vdd and vss"
    assert n.pins["d"] == p.pins["d"], f"{netlist.name}: the inverter on {bit} has two outputs"
    return n.pins["d"]


def step_switches(netlist):
    """Each Rx step's switch by bit, checked to sit between its step's bars and the ladder's end and to be
    driven by an inverter of its rx input, so that a low bit turns it on."""
    bits = [port for port in netlist.ports if re.fullmatch(r"rx\d+", port)]
    assert bits, f"{netlist.name} has no rx inputs"
    top = walk(netlist, r"xrbase\d+_\d+", "in")[1] if netlist.find(r"xrbase\d+_\d+") else "in"
    end = walk(netlist, r"xracross\d+", top)[1]
    switches = {}
    for k, bit in enumerate(bits):
        middle = walk(netlist, rf"xrstep{k}_\d+", top)[1]
        found = [device for device in netlist.transistors() if middle in (device.pins["d"], device.pins["s"])]
        assert len(found) == 1, f"{netlist.name}: step {k} has {len(found)} switches"
        switch = found[0]
        assert switch.model == NMOS, f"{switch.name} is not an NMOS switch"
        assert {switch.pins["d"], switch.pins["s"]} == {middle, end}, f"{switch.name} does not close step {k}"
        assert switch.pins["g"] == inverter(netlist, bit), f"{switch.name} is not driven by the inverter on {bit}"
        gate = netlist.on(switch.pins["g"])
        assert len(gate) == 3, f"{netlist.name}: the gate of {switch.name} meets {len(gate)} devices"
        switches[k] = switch
    return switches


def dac_bits(netlist):
    """The base sink of the Q DAC, and the units and switches of each bit. Every unit's source goes
    to vss through NMOS switches gated by one q input, so a low bit turns its units off. Units and
    switches are counted with their m=."""
    sinks = [device for device in netlist.transistors() if device.pins["d"] == "lgate"]
    assert all(device.model == NMOS for device in sinks), f"{netlist.name}: a sink on lgate is not NMOS"
    base = [device for device in sinks if device.pins["s"] == "vss"]
    assert len(base) == 1, f"{netlist.name} has {len(base)} sinks straight to vss, not one base"
    groups = {}
    for unit in sinks:
        if unit is not base[0]:
            groups.setdefault(unit.pins["s"], []).append(unit)
    bits = {}
    for node, units in groups.items():
        others = [device for device in netlist.on(node) if device not in units]
        assert others, f"{netlist.name}: {node} has no switch"
        for switch in others:
            assert switch.model == NMOS, f"{switch.name} is not an NMOS switch"
            assert (switch.pins["d"], switch.pins["s"]) == (node, "vss"), f"{switch.name} is not in series"
        gates = {switch.pins["g"] for switch in others}
        assert len(gates) == 1, f"{netlist.name}: the switches under {node} are gated by {sorted(gates)}"
        bit = gates.pop()
        assert re.fullmatch(r"q\d+", bit), f"{netlist.name}: the switches under {node} are gated by {bit}"
        count = sum(unit.m for unit in units)
        switches = sum(switch.m for switch in others)
        assert switches == count, f"{netlist.name}: {count} units under {node} share {switches} switches"
        assert bit not in bits, f"{netlist.name}: {bit} gates the switches under two nodes"
        bits[bit] = (units, others)
    return base[0], bits


# The kit

def test_kit_pin_order():
    assert kit_pins() == KIT_PINS


def test_kit_without_a_model_is_refused(tmp_path):
    (tmp_path / "mos.lib").write_text(".subckt sg13_lv_nmos d g s b\n.ends\n")

    with pytest.raises(AssertionError, match="no model of sg13_lv_pmos"):
        read_kit_pins(tmp_path)


def test_kit_libraries_that_disagree_are_refused(tmp_path):
    (tmp_path / "a.lib").write_text(".subckt rppd 1 2 bn\n.ends\n")
    (tmp_path / "b.lib").write_text(".subckt rppd 2 1 bn\n.ends\n")

    with pytest.raises(AssertionError, match="gives rppd the pins"):
        read_kit_pins(tmp_path)


# The parser

@pytest.mark.parametrize("text, reason", [
    ("* no subcircuit\n", "holds no subcircuit"),
    (".subckt a x\nXr x y vss rppd w=1u l=2u\n", "has no .ends"),
    (".subckt a x\n.ends\n.subckt b y\n.ends\n", "a second subcircuit"),
    (".subckt a x\n.ends b\n", "closes a"),
    ("Xr x y vss rppd w=1u\n.subckt a x\n.ends\n", "outside the subcircuit"),
    (".subckt a x\nXr x w=1u y vss rppd\n.ends\n", "parameters before nodes"),
    (".subckt a x\nXr x y vss rppd\nXr x z vss rppd\n.ends\n", "appears twice"),
    (".subckt a x\nXr rppd\n.ends\n", "needs a name, a node and a model"),
], ids=["empty", "unended", "two", "wrong-ends", "outside", "parameter-first", "twice", "no-node"])
def test_parser_refuses_garbled_netlist(text, reason):
    with pytest.raises(AssertionError, match=reason):
        parse(text)


def test_parser_joins_continuation_lines():
    netlist = parse(".subckt a x\nXm x g vss vss sg13_lv_nmos w=2u\n+ l=0.13u ng=1 ; trailing\n.ends a\n")

    assert netlist.get("xm").parameters == {"w": "2u", "l": "0.13u", "ng": "1"}


@pytest.mark.parametrize("text, value", [("2u", 2e-6), ("0.13um", 0.13e-6), ("1meg", 1e6), ("25.82", 25.82),
                                         ("1e-3m", 1e-6)])
def test_spice_number(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["abc", "", "1.2.3u", "u2"])
def test_garbled_spice_number_is_refused(text):
    with pytest.raises(AssertionError, match="not a SPICE number"):
        spice_number(text)


@pytest.mark.parametrize("parameter, count", [("", 1), (" m=1", 1), (" m=32", 32), (" M = 4", 4)],
                         ids=["none", "one", "many", "spaced"])
def test_parser_reads_multiplier(parameter, count):
    netlist = parse(f".subckt a x\nXm x g vss vss sg13_lv_nmos w=2u{parameter}\n.ends\n")

    assert netlist.get("xm").m == count


@pytest.mark.parametrize("value", ["x", "", "0", "-2", "2.5", "1e1", "2u"])
def test_garbled_multiplier_is_refused(value):
    netlist = parse(f".subckt a x\nXm x g vss vss sg13_lv_nmos w=2u m={value}\n.ends\n")

    with pytest.raises(AssertionError, match="not a whole count"):
        netlist.get("xm").m


# Files

def test_one_netlist_for_each_cell(netlists):
    assert sorted(netlists) == sorted(OWN_CELLS)
    for cell, netlist in netlists.items():
        assert netlist.name == cell


@pytest.mark.parametrize("cell", OWN_CELLS)
def test_first_line_names_generator(rendered, cell):
    first = rendered[cell].splitlines()[0]

    assert first.startswith("*")
    assert "armgyrator netlist bpf" in first


def test_committed_netlists_are_current(rendered):
    committed = {path.stem: path.read_text() for path in sorted((REPOSITORY / "netlist").iterdir())}

    assert sorted(committed) == sorted(OWN_CELLS), "netlist/ holds other files than the cells of bpf"
    for cell in OWN_CELLS:
        assert committed[cell] == rendered[cell], f"netlist/{cell}.spice differs from the rendered one"


# Connections

def check_elements(netlist):
    """Only instances of kit devices and of our own cells, with as many nodes as the device has pins."""
    assert not netlist.controls, f"{netlist.name} holds {netlist.controls[0]}"
    for instance in netlist.instances.values():
        assert instance.name.startswith("x"), f"{netlist.name}: {instance.name} is not a subcircuit instance"
        assert instance.model in KIT_DEVICES + OWN_CELLS, \
            f"{netlist.name}: {instance.name} uses {instance.model}, neither a kit device nor one of our cells"
        if instance.model in KIT_DEVICES:
            pins = kit_pins()[instance.model]
            assert len(instance.nodes) == len(pins), \
                f"{netlist.name}: {instance.name} has {len(instance.nodes)} nodes for the pins {pins}"
        else:
            assert instance.model != netlist.name, f"{netlist.name} instantiates itself"


@pytest.mark.parametrize("cell", OWN_CELLS)
def test_only_kit_devices_and_own_cells(netlists, cell):
    check_elements(netlists[cell])


@pytest.mark.parametrize("line", [
    "R1 n2 nfb 500", "C1 n3 nfb 4p", "L1 out vss 10n", "V1 vddf vss 0.93", "I1 out vss 1m", "E1 n3 vss n2 vss 2",
    "G1 n3 vss n2 vss 1m", "F1 n3 vss V1 2", "H1 n3 vss V1 1k", "B1 n3 vss V=1", "XM3 n2 out vss vss nmos w=1u",
    "XR1 n2 nfb rppd w=1u l=2u", ".model nmos nmos", ".include models.lib",
], ids=lambda line: line.split()[0])
def test_ideal_element_is_refused(rendered, line):
    text = edit(rendered["gyrator"], ".ends", f"{line}\n.ends")

    with pytest.raises(AssertionError):
        check_elements(parse(text))


def check_no_multiplier(netlist):
    """No m= on an instance of our own cells, so that each cell's devices are what the block holds."""
    own = [instance for instance in netlist.instances.values() if instance.model in OWN_CELLS]
    for instance in own:
        assert "m" not in instance.parameters, f"{instance.name} sets m= on {instance.model}"
    return own


def test_own_cells_take_no_multiplier(netlists):
    own = [instance for netlist in netlists.values() for instance in check_no_multiplier(netlist)]

    assert len(own) == len(OWN_CELLS) - 1


@pytest.mark.parametrize("multiplier", ["m=2", "M = 2", "m=1"])
def test_multiplier_on_own_cell_is_refused(rendered, multiplier):
    netlist = parse(edit(rendered["bpf"], "vss servo", f"vss servo {multiplier}"))

    with pytest.raises(AssertionError, match="sets m= on servo"):
        check_no_multiplier(netlist)


# Ports that the block ties to a net of another name: the regulator's Kelvin sense of its rail
TIES = {("regulator", "sense"): "vddf"}


def check_block_nets(netlists):
    """Each port of a cell meets the block's net of the same name, or the net that TIES names."""
    for instance in netlists["bpf"].instances.values():
        ports = netlists[instance.model].ports
        nets = [TIES.get((instance.model, port), port) for port in ports]
        assert len(instance.nodes) == len(ports), f"{instance.name} has {len(instance.nodes)} nodes for {ports}"
        assert instance.nodes == nets, \
            f"{instance.name} meets the ports {ports} of {instance.model} as {instance.nodes}"


def test_block_nets_meet_cell_ports_of_same_name(netlists):
    check_block_nets(netlists)


@pytest.mark.parametrize("old, new", [
    ("Xservo n2 n2ref", "Xservo n2ref n2"), ("Xbank out ca0 ca1 ca2 vss", "Xbank out ca0 ca1 vss"),
    ("Xdac lgate qref q0 q1 q2 q3 q4 q5 vss", "Xdac lgate qref q0 q1 q2 q3 q4 q5 q6 vss"),
    ("n2ref vddf regulator", "n2ref sense regulator"), ("n2ref vddf regulator", "n2ref n2ref regulator"),
], ids=["swapped", "node-missing", "node-extra", "sense-open", "sense-on-tap"])
def test_block_net_on_wrong_port_is_refused(rendered, netlists, old, new):
    broken = dict(netlists, bpf=parse(edit(rendered["bpf"], old, new)))

    with pytest.raises(AssertionError):
        check_block_nets(broken)


def check_gyrator_connections(gyrator):
    assert gyrator.ports == ["out", "n2", "n3", "vddf", "vss"]
    assert gyrator.get("xm1").pins == {"d": "n2", "g": "out", "s": "vss", "b": "vss"}
    assert gyrator.get("xm2").pins == {"d": "vddf", "g": "n3", "s": "out", "b": "vss"}
    bars = chain(gyrator, r"xrf\d+_\d+", "n2", "nfb")
    plates = gyrator.find(r"xcc\d+")
    assert plates and all(plate.pins == {"plus": "n3", "minus": "nfb"} for plate in plates)
    assert sorted(gyrator.instances) == sorted(["xm1", "xm2", *(bar.name for bar in bars),
                                                *(plate.name for plate in plates)])


def test_gyrator_connections(netlists):
    check_gyrator_connections(netlists["gyrator"])


@pytest.mark.parametrize("old, new", [
    ("XM1 n2 out", "XM1 out n2"), ("XM2 vddf n3 out vss", "XM2 vddf n3 out out"), ("XCc1 n3 nfb", "XCc1 nfb n3"),
    (".ends", "XCpar n3 vss cap_cmim w=2u l=2u\n.ends"), (".subckt gyrator out n2 n3", ".subckt gyrator n2 out n3"),
], ids=["m1-swapped", "m2-bulk", "cc-turned", "extra-device", "ports"])
def test_gyrator_miswired_is_refused(rendered, old, new):
    gyrator = parse(edit(rendered["gyrator"], old, new))

    with pytest.raises(AssertionError):
        check_gyrator_connections(gyrator)


@pytest.mark.parametrize("old, new", [
    ("XRf1_0 Rfn1 nfb", "XRf1_0 Rfn1 nfx"), ("XRf0_0 n2 Rfn1", "XRf0_0 n2 Rfn2"),
    ("XRf0_0 n2 Rfn1 vss rppd w=2u l=2.44u b=0", "XRf0_0 n2 Rfn1 vss rppd w=2u l=2.44u b=0\nXRtap Rfn1 vss vss rppd"),
    ("XRf1_0", None),
], ids=["end", "break", "tap", "missing"])
def test_broken_chain_is_refused(rendered, old, new):
    gyrator = parse(edit(rendered["gyrator"], old, new))

    with pytest.raises(AssertionError):
        chain(gyrator, r"xrf\d+_\d+", "n2", "nfb")


# Power-up state

def test_every_code_low_gives_smallest_rx(netlists):
    switches = step_switches(netlists["rx_ladder"])

    assert sorted(switches) == list(range(5))


@pytest.mark.parametrize("old, new", [
    ("XMip1 g1 rx1", "XMip1 g1 rx2"), ("XMin3", None), ("XMsw0 m0 g0", "XMsw0 m0 rx0"),
    ("XMsw2 m2 g2 rxend vss sg13_lv_nmos", "XMsw2 m2 g2 rxend vdd sg13_lv_pmos"),
    ("XMip4 g4 rx4 vdd", "XMip4 g4 rx4 vss"),
    ("XMsw1 m1 g1 rxend", "XMsw1 m1 g1 in"),
], ids=["wrong-bit", "half-inverter", "bit-on-gate", "pmos-switch", "inverter-off-rail", "switch-off-end"])
def test_rx_switch_not_on_at_low_code_is_refused(rendered, old, new):
    ladder = parse(edit(rendered["rx_ladder"], old, new))

    with pytest.raises(AssertionError):
        step_switches(ladder)


def test_every_code_low_gives_least_i1(netlists):
    base, bits = dac_bits(netlists["q_dac"])

    assert base.pins == {"d": "lgate", "g": "qref", "s": "vss", "b": "vss"}
    assert sorted(bits) == [f"q{k}" for k in range(6)]
    for units, _ in bits.values():
        assert all(unit.pins["g"] == "qref" for unit in units)


@pytest.mark.parametrize("old, new", [
    ("XMu5 lgate qref s5", "XMu5 lgate qref vss"), ("XMsw4 s4 q4", "XMsw4 s4 q3"), ("XMsw5 ", None),
    ("XMsw3 s3 q3 vss vss sg13_lv_nmos", "XMsw3 s3 q3 vss vdd sg13_lv_pmos"),
    ("XMsw2 s2 q2 vss", "XMsw2 s2 q2 lgate"),
    ("XMsw1 s1 q1", "XMsw1 s1 qref"),
    ("l=0.13u ng=1 m=32", "l=0.13u ng=1 m=31"),
], ids=["unit-to-vss", "wrong-bit", "missing-switch", "pmos-switch", "switch-off-vss", "switch-on-reference",
        "switches-short"])
def test_dac_unit_on_at_low_code_is_refused(rendered, old, new):
    q_dac = parse(edit(rendered["q_dac"], old, new))

    with pytest.raises(AssertionError):
        dac_bits(q_dac)
