# ---------------------------------------------------------------------------
#  test_netlist.py : xschem netlist of swvco_active
# ---------------------------------------------------------------------------
import os
import shutil
import subprocess
from collections import Counter
from pathlib import Path

import pytest

from imptune import design as design_file

ROOT    = Path(__file__).resolve().parent.parent
LO24    = ROOT / "designs" / "lo24.toml"
LO24_N8 = ROOT / "tests" / "cases" / "lo24_n8.toml"

KIT_MOS  = {"sg13_lv_nmos", "sg13_lv_pmos"}
KIT_CAPS = {"cap_cmim"}


# ---------------------------------------------------------------------------
#  build and parse
# ---------------------------------------------------------------------------
def build_netlist(design_path, build_dir):
    for tool in ("make", "xschem"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH, so the netlist cannot be built")

    # A scratch HOME keeps xschem away from the user's own settings.
    home = build_dir / "home"
    home.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, HOME=str(home))
    command = ["make", "--no-print-directory", f"DESIGN={design_path}", f"BUILD={build_dir}", "netlist"]
    result = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)

    netlist = build_dir / "netlist" / "swvco_active.spice"
    if result.returncode != 0 or not netlist.is_file() or netlist.stat().st_size == 0:
        pytest.fail(f"netlisting {design_path} failed:\n{result.stdout}\n{result.stderr}")
    return parse(netlist.read_text())


def parse(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.startswith("*"):
            lines.append(raw)

    ports = None
    elements = {}
    for line in lines:
        tokens = line.split()
        if tokens[0].lower() == ".subckt" and tokens[1] == "swvco_active":
            ports = tokens[2:]
        elif not tokens[0].startswith("."):
            elements[tokens[0]] = tokens
    assert ports is not None, "no .subckt swvco_active line in the netlist"
    return ports, elements


def mos(elements):
    return {name: dict(zip(("d", "g", "s", "b", "model"), tokens[1:6]))
            for name, tokens in elements.items() if name[0] in "Mm"}


def varactors(elements):
    return {name: pins for name, pins in mos(elements).items()
            if pins["d"] == "vctrl" and pins["s"] == "vctrl"}


def expected_ports(cells):
    return (["vdd", "vss", "vctrl", "ibias"]
            + [f"la[{k}]" for k in range(cells)]
            + [f"lb[{k}]" for k in range(cells)])


def cells_of(design_path):
    return design_file.load(design_path)["line"]["cells"]


# ---------------------------------------------------------------------------
#  netlists
# ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def lo24(tmp_path_factory):
    return build_netlist(LO24, tmp_path_factory.mktemp("lo24"))


@pytest.fixture(scope="module")
def lo24_n8(tmp_path_factory):
    return build_netlist(LO24_N8, tmp_path_factory.mktemp("lo24_n8"))


# ---------------------------------------------------------------------------
#  lo24
# ---------------------------------------------------------------------------
def test_ports_in_order(lo24):
    ports, _ = lo24
    assert ports == expected_ports(cells_of(LO24))


def test_two_varactors_per_cell(lo24):
    _, elements = lo24
    assert len(varactors(elements)) == 2 * cells_of(LO24)


def test_each_tap_on_one_varactor_gate(lo24):
    _, elements = lo24
    cells = cells_of(LO24)
    gates = Counter(pins["g"] for pins in varactors(elements).values())
    taps = [f"{side}[{k}]" for side in ("la", "lb") for k in range(cells)]
    assert {tap: gates[tap] for tap in taps} == {tap: 1 for tap in taps}
    assert sum(gates.values()) == len(taps)


def test_pair_is_cross_coupled(lo24):
    _, elements = lo24
    devices = mos(elements)
    assert (devices["MA"]["d"], devices["MA"]["g"], devices["MA"]["s"]) == ("la[0]", "lb[0]", "tail")
    assert (devices["MB"]["d"], devices["MB"]["g"], devices["MB"]["s"]) == ("lb[0]", "la[0]", "tail")


def test_tail_mirror_nets(lo24):
    _, elements = lo24
    devices = mos(elements)
    assert (devices["MPR"]["d"], devices["MPR"]["g"]) == ("ibias", "ibias")
    assert (devices["MPO"]["d"], devices["MPO"]["g"]) == ("nbias", "ibias")
    assert (devices["MN"]["d"], devices["MN"]["g"]) == ("nbias", "nbias")
    assert (devices["MT"]["d"], devices["MT"]["g"]) == ("tail", "nbias")


def test_no_ideal_elements(lo24):
    _, elements = lo24
    for name, tokens in elements.items():
        kind = name[0].upper()
        assert kind not in "RLVIEGFH", f"ideal element in the netlist: {' '.join(tokens)}"
        if kind == "M":
            assert tokens[5] in KIT_MOS, f"{name} is not a kit MOS: {' '.join(tokens)}"
        elif kind == "C":
            assert tokens[3] in KIT_CAPS, f"{name} is not a kit capacitor: {' '.join(tokens)}"
        else:
            pytest.fail(f"unexpected element in the netlist: {' '.join(tokens)}")
        assert "?" not in " ".join(tokens), f"unevaluated value in {name}"


def test_no_fixed_loads_without_fixed_ff(lo24_n8):
    _, elements = lo24_n8
    assert design_file.load(LO24_N8)["load"]["fixed_ff"] == 0
    assert not [name for name in elements if name.startswith(("CFA", "CFB"))]


# ---------------------------------------------------------------------------
#  other designs
# ---------------------------------------------------------------------------
def test_netlist_follows_cell_count(lo24_n8):
    ports, elements = lo24_n8
    cells = cells_of(LO24_N8)
    assert cells == 8
    assert ports == expected_ports(cells)
    assert len(varactors(elements)) == 2 * cells


def test_fixed_loads_on_every_tap(tmp_path):
    # the client design has no fixed load, so a case that has one is drawn
    path = ROOT / "tests" / "cases" / "size_buffer_none.toml"
    _, elements = build_netlist(path, tmp_path)
    assert design_file.load(path)["load"]["fixed_ff"] > 0
    cells = cells_of(path)
    fixed = {name: tokens[1:3] for name, tokens in elements.items()
             if name.startswith(("CFA", "CFB"))}
    expected = {f"CF{side.upper()}[{k}]": [f"l{side}[{k}]", "vss"]
                for side in ("a", "b") for k in range(cells)}
    assert fixed == expected


def test_client_design_without_fixed_load_draws_none(lo24):
    _, elements = lo24
    assert design_file.load(LO24)["load"]["fixed_ff"] == 0
    assert not [name for name in elements if name.startswith(("CFA", "CFB"))]


# ---------------------------------------------------------------------------
#  buffer loads
# ---------------------------------------------------------------------------
def buffer_loads(elements):
    return {name: tokens[1:3] for name, tokens in elements.items() if name.startswith(("CLA", "CLB"))}


def buffer_sides(elements):
    return {tokens[4] for name, tokens in elements.items() if name.startswith(("CLA", "CLB"))}


def test_one_buffer_cap_a_side(lo24):
    _, elements = lo24
    assert buffer_loads(elements) == {"CLA[0]": ["la[0]", "vss"], "CLB[0]": ["lb[0]", "vss"]}


@pytest.mark.parametrize("case, expected", [
    ("size_buffer_none", {}),
    ("size_buffer_largest", {f"CL{side.upper()}[{index}]": [f"l{side}[0]", "vss"]
                             for side in ("a", "b") for index in range(3)}),
    ("size_buffer_series", {"CLA[0]": ["la[0]", "cla_mid"], "CLA[1]": ["vss", "cla_mid"],
                            "CLB[0]": ["lb[0]", "clb_mid"], "CLB[1]": ["vss", "clb_mid"]}),
])
def test_buffer_caps_follow_the_load(tmp_path, case, expected):
    design_path = ROOT / "tests" / "cases" / f"{case}.toml"
    _, elements = build_netlist(design_path, tmp_path)
    assert buffer_loads(elements) == expected
    if expected:
        side = design_file.load(design_path)["derived"]["buffer"].side_um
        assert buffer_sides(elements) == {f"w={side:g}e-6"}


# ---------------------------------------------------------------------------
#  swvco_core
# ---------------------------------------------------------------------------
CORE_PORTS = ["vdd", "vss", "vctrl", "ibias"]


def build_core(design_path, build_dir):
    active_ports, _ = build_netlist(design_path, build_dir)
    text = (build_dir / "netlist" / "swvco_core.spice").read_text()
    return active_ports, subcircuits(text), text


def subcircuits(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.startswith("*"):
            lines.append(raw)

    cells = {}
    current = None
    for line in lines:
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            current = tokens[1]
            cells[current] = (tokens[2:], [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            cells[current][1].append(tokens)
    return cells


def active_instances(cells):
    _, elements = cells["swvco_core"]
    return [tokens for tokens in elements if tokens[-1] == "swvco_active"]


@pytest.fixture(scope="module")
def core_lo24(tmp_path_factory):
    return build_core(LO24, tmp_path_factory.mktemp("core_lo24"))


@pytest.fixture(scope="module")
def core_lo24_n8(tmp_path_factory):
    return build_core(LO24_N8, tmp_path_factory.mktemp("core_lo24_n8"))


@pytest.fixture(params=["lo24", "lo24_n8"])
def core(request):
    design_path = {"lo24": LO24, "lo24_n8": LO24_N8}[request.param]
    return design_path, request.getfixturevalue(f"core_{request.param}")


def test_core_ports_in_order(core):
    _, (_, cells, _) = core
    assert list(cells) == ["swvco_core"]
    assert cells["swvco_core"][0] == CORE_PORTS


def test_core_holds_one_active_cell(core):
    _, (_, cells, _) = core
    _, elements = cells["swvco_core"]
    assert len(active_instances(cells)) == 1
    assert len(elements) == 1


def test_core_taps_on_vdd(core):
    design_path, (active_ports, cells, _) = core
    cells_count = cells_of(design_path)
    assert active_ports == expected_ports(cells_count)

    instance = active_instances(cells)[0]
    nets = dict(zip(active_ports, instance[1:-1], strict=True))
    taps = [f"{side}[{k}]" for side in ("la", "lb") for k in range(cells_count)]
    assert {port: nets[port] for port in CORE_PORTS} == {port: port for port in CORE_PORTS}
    assert {tap: nets[tap] for tap in taps} == {tap: "vdd" for tap in taps}


def test_core_no_ideal_elements(core):
    _, (_, cells, text) = core
    assert "tcleval" not in text
    for tokens in cells["swvco_core"][1]:
        line = " ".join(tokens)
        assert tokens[0][0].upper() == "X", f"unexpected element in the core netlist: {line}"
        assert "?" not in line, f"unevaluated value in {tokens[0]}"
