import pytest

from shaper_measure import MeasureError
from shaper_measure.state import check_levels, hold_flops, net_levels, node_voltages, read_vcd

# the sequencer's dump as Icarus writes it, awake and past ready
VCD = """$version
\tIcarus Verilog
$end
$timescale
\t1ps
$end
$scope module sequencer_state_tb $end
$scope module dut $end
$var wire 1 ! clk $end
$var wire 1 " en $end
$var wire 1 # gated_clk $end
$var parameter 32 $ READY_COUNT $end
$var reg 7 ) count [6:0] $end
$var reg 2 * en_sync [1:0] $end
$var reg 1 + gate_open $end
$var reg 1 , hold $end
$var reg 1 - ready $end
$upscope $end
$upscope $end
$enddefinitions $end
$comment Show the parameter values. $end
$dumpall
b1011001 $
$end
#10110000
$dumpvars
1-
0,
0+
b11 *
b1011010 )
0#
1"
0!
$end
#10110001
"""


def test_known_dump():
    values = read_vcd(VCD)
    assert values["count"] == "1011010"
    assert values["en_sync"] == "11"
    assert values["ready"] == "1"
    assert values["hold"] == "0"
    assert "READY_COUNT" not in values


def test_last_change_wins():
    values = read_vcd(VCD + "0-\nb1011011 )\n")
    assert values["ready"] == "0"
    assert values["count"] == "1011011"


def test_short_vector_is_extended():
    assert read_vcd(VCD + "b1 )\n")["count"] == "0000001"
    assert read_vcd(VCD + "bx )\n")["count"] == "xxxxxxx"


def test_bit_order():
    levels = net_levels(read_vcd(VCD))
    assert [levels[f"count_{index}"] for index in range(7)] == list("0101101")
    assert levels["en_sync_0"] == levels["en_sync_1"] == "1"
    assert levels["ready"] == "1"
    assert levels["hold"] == "0"


@pytest.mark.parametrize("text", [
    VCD.replace("$enddefinitions", "$definitions"),
    VCD.replace("b11 *\n", ""),
    VCD + "1?\n",
    VCD + "b10000000 )\n",
    VCD + "b12 )\n",
    VCD.replace("$var reg 1 + gate_open $end", "$var reg 1 + hold $end"),
    "",
])
def test_garbled_dump_fails(text):
    with pytest.raises(MeasureError):
        read_vcd(text)


KIT_PINS = {
    "dff": ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"],
    "latch": ["D", "GATE_N", "VGND", "VNB", "VPB", "VPWR", "Q"],
    "inv": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
}
NETLIST = """* logic
.subckt logic vdd vss clk en ready
x1 ready vss vss vdd vdd next inv
x2 clk next en vss vss vdd vdd ready dff
x3 clk count_0 en vss vss vdd vdd count_1 dff
x4 net5 clk vss vss vdd vdd gate latch
.ends logic
"""
NO_FLOPS = "".join(line + "\n" for line in NETLIST.splitlines() if " dff" not in line)


def test_flops_load_their_levels():
    text, held, ports = hold_flops(NETLIST, "logic", KIT_PINS, {"ready": "1", "count_1": "0"})
    lines = text.splitlines()
    assert "x2 clk held_x2 en vss vss vdd vdd ready dff" in lines
    assert "vheld_x2 held_x2 vss {vdd}" in lines
    assert "x3 clk held_x3 en vss vss vdd vdd count_1 dff" in lines
    assert "vheld_x3 held_x3 vss 0" in lines
    assert "x4 net5 clk vss vss vdd vdd gate latch" in lines
    assert "x1 ready vss vss vdd vdd next inv" in lines
    assert held == {"ready": 1, "count_1": 0}
    assert ports == ["vdd", "vss", "clk", "en", "ready"]


@pytest.mark.parametrize("levels", [{"ready": "1"}, {"ready": "1", "count_1": "x"}])
def test_flop_without_level_fails(levels):
    with pytest.raises(MeasureError):
        hold_flops(NETLIST, "logic", KIT_PINS, levels)


@pytest.mark.parametrize("netlist, subckt", [
    (NETLIST.replace(" latch\n", " nocell\n"), "logic"),
    (NETLIST.replace("x1 ready vss", "x1 ready"), "logic"),
    (NETLIST, "other"),
    (NO_FLOPS, "logic"),
])
def test_unusable_netlist_fails(netlist, subckt):
    with pytest.raises(MeasureError):
        hold_flops(netlist, subckt, KIT_PINS, {"ready": "1", "count_1": "0"})


def nodes(folder, text):
    path = folder / "nodes.txt"
    path.write_text(text)
    return path


ROWS = """ time  vdd  xdut.ready  xdut.net5
 0.0  1.8  0.0  0.9
 1e-9  1.8  1.7  0.1
"""


def test_known_rows(tmp_path):
    path = nodes(tmp_path, ROWS)
    assert node_voltages(path, 0) == {"vdd": 1.8, "xdut.ready": 0.0, "xdut.net5": 0.9}
    assert node_voltages(path, -1) == {"vdd": 1.8, "xdut.ready": 1.7, "xdut.net5": 0.1}


@pytest.mark.parametrize("text", [
    "",
    " time  vdd\n",
    ROWS.replace("1.7", "1.7  2.0"),
    ROWS.replace("1.7", "nan"),
    ROWS.replace("1.7", "1.7v"),
])
def test_unreadable_rows_fail(tmp_path, text):
    with pytest.raises(MeasureError):
        node_voltages(nodes(tmp_path, text), -1)


def test_missing_row_or_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        node_voltages(nodes(tmp_path, ROWS), 2)
    with pytest.raises(MeasureError):
        node_voltages(tmp_path / "none.txt", 0)


def test_levels_hold():
    check_levels({"x.ready": 1.79, "x.count_1": 0.01}, {"ready": 1, "count_1": 0}, "x.", 1.8)


@pytest.mark.parametrize("voltages", [
    {"x.ready": 0.2, "x.count_1": 0.01},
    {"x.ready": 1.79, "x.count_1": 1.5},
    {"x.ready": 1.79},
])
def test_wrong_levels_fail(voltages):
    with pytest.raises(MeasureError):
        check_levels(voltages, {"ready": 1, "count_1": 0}, "x.", 1.8)
