"""Content of the gyrator netlist rendered by `armgyrator netlist`.

The instance lines are parsed into name, nodes, model and parameters, and
checked against the design file and against the pin order of the kit's
ngspice models, which the test reads from the installed PDK.
"""

import json
import re
import shutil
from dataclasses import dataclass, field
from pathlib import Path

import pytest

from armgyrator import kit

REPOSITORY = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

KIT_DEVICES = ("sg13_lv_nmos", "rppd", "cap_cmim")

# Netlist parameter for each design key, by kit device
SIZE_KEYS = {
    "sg13_lv_nmos": {"w": "w_um", "l": "l_um", "ng": "fingers"},
    "rppd": {"w": "w_um", "l": "l_um"},
    "cap_cmim": {"w": "w_um", "l": "l_um"},
}

# Pins by their kit names. The kit's rppd pins 1, 2 and bn are a, b and body, and the
# cap_cmim pins plus and minus are the top and bottom plates.
CONNECTIONS = {
    "xm1": ("sg13_lv_nmos", {"d": "n2", "g": "out", "s": "vss", "b": "vss"}),
    "xm2": ("sg13_lv_nmos", {"d": "vddf", "g": "n3", "s": "out", "b": "vss"}),
    "xrf": ("rppd", {"1": "n2", "2": "nfb", "bn": "vss"}),
    "xcc": ("cap_cmim", {"plus": "n3", "minus": "nfb"}),
}

DEVICES = {"xm1": "m1", "xm2": "m2", "xrf": "rf", "xcc": "cc"}

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*")


@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    parameters: dict = field(default_factory=dict)


@dataclass
class Netlist:
    subcircuits: dict
    instances: dict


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
    subcircuits, instances = {}, {}
    for line in logical_lines(text):
        tokens = re.sub(r"\s*=\s*", "=", line).split()
        if tokens[0] == ".subckt":
            subcircuits[tokens[1]] = [token for token in tokens[2:] if "=" not in token]
        if tokens[0].startswith("."):
            continue

        positional = [token for token in tokens if "=" not in token]
        assert tokens[:len(positional)] == positional, f"parameters before nodes in: {line}"
        name, *nodes, model = positional
        assert name not in instances, f"instance {name} appears twice"
        parameters = dict(token.split("=", 1) for token in tokens[len(positional):])
        instances[name] = Instance(name, nodes, model, parameters)
    return Netlist(subcircuits, instances)


def spice_number(text):
    match = NUMBER.fullmatch(text.lower())
    assert match, f"not a SPICE number: {text}"
    value, suffix = match.groups()
    return float(value) * SCALE.get(suffix, 1.0)


def render(armgyrator, root, design):
    """Render the gyrator netlist from one design file in a scratch folder."""
    (root / "design").mkdir()
    shutil.copy(design, root / "design" / "gyrator.json")
    result = armgyrator("netlist", "gyrator", "--into", "rendered", cwd=root)
    assert result.returncode == 0, result.stderr
    return (root / "rendered" / "gyrator.spice").read_text()


@pytest.fixture(scope="module")
def kit_pins():
    """Pin names of each kit device, from the .subckt lines of the ngspice models."""
    models = kit.root() / "libs.tech" / "ngspice" / "models"
    pins = {}
    for library in sorted(models.glob("*.lib")):
        for line in logical_lines(library.read_text(errors="replace")):
            tokens = line.split()
            if tokens[0] == ".subckt" and tokens[1] in KIT_DEVICES:
                pins.setdefault(tokens[1], [token for token in tokens[2:] if "=" not in token])
    assert sorted(pins) == sorted(KIT_DEVICES), f"kit models not found under {models}"
    return pins


@pytest.fixture(scope="module")
def sized(armgyrator, tmp_path_factory):
    """The design file with unusual sizes and the netlist rendered from it."""
    case = CASES / "gyrator_sizes.json"
    design = json.loads(case.read_text())
    sizes = [value for device in DEVICES.values() for value in design[device].values()]
    assert len(set(sizes)) == len(sizes), "sizes in the case file must all differ"
    return design, parse(render(armgyrator, tmp_path_factory.mktemp("sized"), case))


@pytest.fixture(scope="module")
def committed(armgyrator, tmp_path_factory):
    """The netlist rendered from the committed design file."""
    return render(armgyrator, tmp_path_factory.mktemp("committed"), REPOSITORY / "design" / "gyrator.json")


# Sizes

def check_sizes(instance, entry):
    for parameter, key in SIZE_KEYS[instance.model].items():
        assert parameter in instance.parameters, f"{instance.name} has no {parameter}="
        value = instance.parameters[parameter]
        if key == "fingers":
            assert int(value) == entry[key], f"{instance.name} {parameter}"
        else:
            assert spice_number(value) == pytest.approx(entry[key] * 1e-6, rel=1e-9), \
                f"{instance.name} {parameter}={value}, design {key} {entry[key]}"


@pytest.mark.parametrize("name", DEVICES)
def test_instance_has_design_sizes(sized, name):
    design, netlist = sized
    instance = netlist.instances[name]

    assert instance.model == CONNECTIONS[name][0]
    check_sizes(instance, design[DEVICES[name]])


def test_wide_device_keeps_its_width(armgyrator, tmp_path):
    case = CASES / "gyrator_wide.json"
    design = json.loads(case.read_text())
    netlist = parse(render(armgyrator, tmp_path, case))

    check_sizes(netlist.instances["xm2"], design["m2"])


# Connections

def test_kit_pin_order(kit_pins):
    assert kit_pins == {
        "sg13_lv_nmos": ["d", "g", "s", "b"],
        "rppd": ["1", "2", "bn"],
        "cap_cmim": ["plus", "minus"],
    }


@pytest.mark.parametrize("name", CONNECTIONS)
def test_instance_connections(sized, kit_pins, name):
    model, expected = CONNECTIONS[name]
    instance = sized[1].instances[name]

    assert instance.model == model
    assert len(instance.nodes) == len(kit_pins[model]), f"{name} nodes {instance.nodes}"
    assert dict(zip(kit_pins[model], instance.nodes)) == expected


def test_only_gyrator_devices(sized):
    assert sorted(sized[1].instances) == sorted(CONNECTIONS)


# Conventions

def test_no_multiplier_on_own_subcircuits(committed):
    netlist = parse(committed)
    own = [instance for instance in netlist.instances.values()
           if instance.name.startswith("x") and instance.model not in KIT_DEVICES]

    for instance in own:
        assert instance.model in netlist.subcircuits, f"{instance.name} uses unknown model {instance.model}"
        assert "m" not in instance.parameters, f"{instance.name} sets m= on {instance.model}"


def test_first_line_names_generator(committed):
    first = committed.splitlines()[0]
    assert first.startswith("*")
    assert "armgyrator netlist gyrator" in first


def test_committed_netlist_is_current(committed):
    assert (REPOSITORY / "netlist" / "gyrator.spice").read_text() == committed
