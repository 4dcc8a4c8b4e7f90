# ---------------------------------------------------------------------------
#  test_reduce.py : merged-finger netlist
# ---------------------------------------------------------------------------
import pytest

from imptune import cli, reduce
from imptune.reduce import ReduceError

# Two fingers of one varactor on la[0], each 5 ohm from a common gate node,
# the second with source and drain swapped, and one finger of a pair device.
NETLIST = """\
* swvco_active, extracted by Magic
.subckt swvco_active vdd vss vctrl la[0]
X0 vctrl__a1 la[0]__t1 vctrl__a2 vss__b1 sg13_lv_nmos ad=0.2p as=0.1p pd=1u ps=2u w=1u l=0.13u pre_layout=0 rfmode=1
X1 vctrl__a2 la[0]__t2 vctrl__a1 vss__b2 sg13_lv_nmos ad=0.3p as=0.5p pd=3u ps=4u w=1u l=0.13u pre_layout=0 rfmode=1
X2 la[0]__t3 vdd vss__b1 vss__b1 sg13_lv_nmos ad=0.2p as=0.2p pd=1u ps=1u w=2u l=0.13u pre_layout=0
X3 la[0]__t1 vss__b2 cap_cmim w=5u l=5u
Rw0 la[0] la[0]__n1 1
Rw1 la[0]__n1 la[0]__t1 5
Rw2 la[0]__n1 la[0]__t2 5
Rw3 la[0]__t1 la[0]__t2 100
Rw4 la[0] la[0]__t3 2
Rw5 vctrl vctrl__a1 3
Rw6 vctrl vctrl__a2 3
Rw7 vss vss__b1 1
Rw8 vss vss__b2 1
Cw0 la[0]__t1 vss 1f
Cw1 la[0]__t2 vss 2f
Cw2 la[0]__t1 la[0]__t2 7f
.ends swvco_active
"""


@pytest.fixture
def reduced():
    return reduce.reduce(reduce.read(NETLIST))


def mos(netlist):
    return [element for element in netlist.elements if reduce.MOS.fullmatch(element.model)]


def test_fingers_of_one_device_become_one_instance(reduced):
    devices = mos(reduced)
    assert len(devices) == 2
    varactor = next(device for device in devices if device.values.get("rfmode") == "1")
    assert varactor.values["m"] == "2"
    assert reduce.fingers(reduced) == 3


def test_swapped_finger_keeps_its_junctions(reduced):
    varactor = next(device for device in mos(reduced) if device.values.get("rfmode") == "1")
    # X1 is turned round, so its as and ad change places before the mean
    assert reduce.number(varactor.values["ad"]) == pytest.approx((0.2e-12 + 0.5e-12) / 2)
    assert reduce.number(varactor.values["as"]) == pytest.approx((0.1e-12 + 0.3e-12) / 2)


def test_joined_branches_add_in_parallel(reduced):
    resistors = {tuple(element.nodes): reduce.number(element.value) for element in reduced.elements
                 if element.name.startswith("Rw")}
    gate = next(node for node in resistors if "la[0]__n1" in node and node != ("la[0]", "la[0]__n1"))
    assert resistors[gate] == pytest.approx(2.5)
    # the 100 ohm between the two finger gates is gone with their join
    assert 100 not in [round(value) for value in resistors.values()]


def test_capacitance_is_kept_but_between_joined_nodes(reduced):
    assert reduce.capacitance(reduce.read(NETLIST)) == pytest.approx(10e-15)
    assert reduce.capacitance(reduced) == pytest.approx(3e-15)


def test_single_finger_device_has_no_m(reduced):
    pair = next(device for device in mos(reduced) if "rfmode" not in device.values)
    assert "m" not in pair.values


def test_ports_keep_their_names():
    text = NETLIST.replace("X2 la[0]__t3 vdd", "X2 la[0] vdd")
    reduced = reduce.reduce(reduce.read(text))
    assert reduced.ports == ["vdd", "vss", "vctrl", "la[0]"]
    assert any(device.nodes[0] == "la[0]" for device in mos(reduced))


def test_written_netlist_reads_back(reduced):
    again = reduce.read(reduce.write(reduced))
    assert reduce.fingers(again) == 3
    assert reduce.write(again).splitlines()[4:] == reduce.write(reduced).splitlines()[4:]


def test_device_with_m_fails():
    with pytest.raises(ReduceError, match="already has m"):
        reduce.reduce(reduce.read(NETLIST.replace("w=2u l=0.13u pre_layout=0", "w=2u l=0.13u m=2")))


def test_nested_subcircuit_fails():
    with pytest.raises(ReduceError, match="flat"):
        reduce.read(NETLIST + ".subckt other a b\n.ends other\n")


def test_missing_ends_fails():
    with pytest.raises(ReduceError):
        reduce.read(NETLIST.replace(".ends swvco_active\n", ""))


def test_garbled_value_fails():
    with pytest.raises(ReduceError, match="not a number"):
        reduce.read(NETLIST.replace("Rw0 la[0] la[0]__n1 1", "Rw0 la[0] la[0]__n1 one"))


@pytest.mark.parametrize("text, value", [
    ("2", 2.0), ("1.5e-15", 1.5e-15), ("3f", 3e-15), ("3F", 3e-15), ("2p", 2e-12), ("4n", 4e-9),
    ("5u", 5e-6), ("6m", 6e-3), ("7k", 7e3), ("2meg", 2e6), ("2MEG", 2e6), ("1g", 1e9), ("1t", 1e12),
    ("5mil", 5 * 25.4e-6), ("-1.5u", -1.5e-6), (".5p", 0.5e-12),
])
def test_number_takes_the_scale_factors(text, value):
    assert reduce.number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["4x", "1pF", "2megohm", "3ff", "1a", "5mils", "u", "", "1e", "1.2.3"])
def test_number_with_an_unknown_suffix_fails(text):
    with pytest.raises(ReduceError):
        reduce.number(text)


def test_netlist_value_with_an_unknown_suffix_fails():
    with pytest.raises(ReduceError, match="scale factor"):
        reduce.read(NETLIST.replace("Rw0 la[0] la[0]__n1 1", "Rw0 la[0] la[0]__n1 4x"))


def test_zero_resistor_fails():
    with pytest.raises(ReduceError, match="ohm"):
        reduce.reduce(reduce.read(NETLIST.replace("Rw4 la[0] la[0]__t3 2", "Rw4 la[0] la[0]__t3 0")))


def test_unknown_element_fails():
    with pytest.raises(ReduceError, match="unknown element"):
        reduce.read(NETLIST.replace("Cw2", "Lw2"))


def test_missing_file_fails(tmp_path):
    assert cli.main(["reduce", str(tmp_path / "none.spice"), "--out", str(tmp_path / "out.spice")]) == cli.FAILURE


def test_command_writes_generated_file(tmp_path):
    source = tmp_path / "in.spice"
    source.write_text(NETLIST)
    out = tmp_path / "out.spice"
    assert cli.main(["reduce", str(source), "--out", str(out)]) == cli.SUCCESS
    assert "generated by imptune reduce" in out.read_text().splitlines()[3]
