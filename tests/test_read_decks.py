import math

import pytest

import read_decks
from conftest import column_netlist
from read_decks import BenchError

VDD = 1.8


# TRIP POINT

def test_trip_point_is_read_from_the_sweep_and_checked():
    assert read_decks.trip_from("trip_point          =  1.012840e+00\n", VDD) == pytest.approx(1.01284)
    with pytest.raises(BenchError, match="outside the supply"):
        read_decks.trip_from("trip_point = 2.1\n", VDD)
    with pytest.raises(BenchError, match="printed no trip_point"):
        read_decks.trip_from("Error: measure trip_point failed\n", VDD)


def test_own_trip_points_are_read_for_every_column_and_checked():
    output = "".join(f"own_trip{bit}          =  {0.80 + bit * 1e-3:.6e}\n" for bit in range(read_decks.BITS))
    trips = read_decks.own_trips_from(output, VDD)
    assert trips[0] == pytest.approx(0.80) and trips[15] == pytest.approx(0.815)
    with pytest.raises(BenchError, match="printed no own_trip15"):
        read_decks.own_trips_from(output.replace("own_trip15", "Error: measure own_trip15 failed"), VDD)
    with pytest.raises(BenchError, match="column 3 lies outside the supply"):
        read_decks.own_trips_from(output.replace("own_trip3          =  8.030000e-01", "own_trip3 = -0.1"), VDD)


def test_own_trip_sweep_closes_every_probe_and_keeps_inside_the_supply():
    probe, control = read_decks.own_trip_lines(VDD, 1.75)
    assert len(probe) == 1 + read_decks.BITS and probe[1] == "rtrip0 xcolumn0.rbl trip_in 1e+12"
    assert control[read_decks.BITS - 1] == "alter rtrip15 = 1"
    assert control[read_decks.BITS] == "dc vtrip 1.6300 1.8000 10m"
    assert control[-1] == "meas dc own_trip15 find v(xcolumn15.rbl) when v(xcolumn15.sense_out)=0.9"


def test_read_deck_finds_own_trip_points_after_the_reads(tmp_path):
    text = read_decks.deck("header", column_netlist(tmp_path), [(1, 15, 0xFFFF), (1, 0, 0x0000)], own_trips=(VDD, 1.0))
    assert text.index("wrdata trim.dat") < text.index("alter rtrip0 = 1") < text.index("dc vtrip 0.8800 1.1200 10m")
    assert "v(xcolumn15.sense_out)" in text.split(".save")[1].splitlines()[0]
    plain = read_decks.deck("header", column_netlist(tmp_path), [(1, 15, 0xFFFF), (1, 0, 0x0000)])
    assert "rtrip" not in plain and ".sense_out)" not in plain


# BITLINE CAPACITANCE

def test_capacitance_of_a_pure_capacitor():
    frequency = 1e9
    impedance = 1 / (2j * math.pi * frequency * 25e-15)
    assert read_decks.capacitance(impedance.real, impedance.imag, frequency) == pytest.approx(25e-15, rel=1e-6)


def test_capacitance_drops_a_parallel_conductance():
    frequency = 1e9
    admittance = 1 / 20e3 + 2j * math.pi * frequency * 30e-15
    impedance = 1 / admittance
    assert read_decks.capacitance(impedance.real, impedance.imag, frequency) == pytest.approx(30e-15, rel=1e-6)


def test_inductive_or_missing_impedance_fails():
    with pytest.raises(BenchError, match="not capacitive"):
        read_decks.capacitance(10.0, 6000.0, 1e9)
    with pytest.raises(BenchError):
        read_decks.capacitance(0.0, 0.0, 1e9)
    with pytest.raises(BenchError):
        read_decks.capacitance(math.nan, -6000.0, 1e9)


def test_printed_value_is_read_and_garbage_fails():
    output = "v(xcolumn.rbl) = 1.799e+00\nimag(v(xcolumn.rbl)) = -6.3e+03\n"
    assert read_decks.printed(output, "imag(v(xcolumn.rbl))") == pytest.approx(-6.3e3)
    with pytest.raises(BenchError, match="printed no"):
        read_decks.printed(output, "real(v(xcolumn.rbl))")
    with pytest.raises(BenchError, match="not a number"):
        read_decks.printed("v(q) = nan?\n", "v(q)")


# REDUCED COLUMN

PORTS = "wwl0 rwl0 rpre_b sae wpre_b wdrv d db q vdd vss"


def flat_column(rows=range(16), short_row=None):
    """A column in the flat form that extraction writes: eight devices a row and some wire capacitors."""
    lines = [".subckt column " + PORTS]
    for row in rows:
        q, qb, mid = f"xcell{row}_q", f"xcell{row}_qb", f"xcell{row}_rmid"
        devices = [f"{q} {qb} vdd vdd pfet", f"{q} {qb} vss vss nfet", f"{qb} {q} vdd vdd pfet",
                   f"{qb} {q} vss vss nfet", f"wbl wwl{row} {q} vss nfet", f"wblb wwl{row} {qb} vss nfet",
                   f"{mid} rwl{row} rbl vss nfet", f"vss {q} {mid} vss nfet"]
        if row == short_row:
            devices = devices[1:]
        lines += [f"X{row}_{index} {device} w=0.55 l=0.15" for index, device in enumerate(devices)]
        lines += [f"Cq{row} rwl{row} {q} 0.12f", f"Cqb{row} {qb} vss 0.3f", f"Cr{row} rbl {mid} 0.002f"]
    lines += ["Cw0 rbl vss 9f", "Cw1 rbl rpre_b 0.13f", ".ends", ""]
    return "\n".join(lines)


def test_reduced_column_cuts_every_row_but_the_two_read_to_its_stack():
    reduced = read_decks.reduced_column(flat_column())
    devices = [line.split() for line in reduced.splitlines() if line.startswith("X")]
    assert len(devices) == 2 * 16 + 2 * 6
    assert ["X3_7", "vss", "vdd", "xcell3_rmid", "vss", "nfet", "w=0.55", "l=0.15"] in devices
    assert all(len([device for device in devices if device[0].startswith(f"X{row}_")]) == 8 for row in (0, 15))
    lumps = {words[1]: read_decks.spice_value(words[3]) for words in map(str.split, reduced.splitlines())
             if words[0].startswith("clump_")}
    assert lumps["rwl3"] == pytest.approx(0.12e-15)  # from the cut row's q, now on vdd
    assert lumps["rbl"] == pytest.approx(9e-15)
    assert lumps["xcell0_qb"] == pytest.approx(0.3e-15)
    assert "Cqb3 " not in reduced and "xcell3_q " not in reduced
    assert "Cq0 rwl0 xcell0_q 0.12f" in reduced
    assert "Cw1 rbl rpre_b 0.13f" in reduced and "Cr7 rbl xcell7_rmid 0.002f" in reduced
    assert reduced.startswith(".subckt reduced_column " + PORTS + "\n")


def test_spice_values_with_and_without_units():
    assert read_decks.spice_value("4.5e-17") == pytest.approx(4.5e-17)
    assert read_decks.spice_value("2.2f") == pytest.approx(2.2e-15)
    assert read_decks.spice_value("1p") == pytest.approx(1e-12)
    with pytest.raises(BenchError, match="not a SPICE value"):
        read_decks.spice_value("1.2.3f")


def test_storage_nodes_follow_the_netlist_form():
    extracted = read_decks.column_subcircuit(flat_column())[1]
    assert read_decks.cell_nodes(extracted, 0) == ("xcell0_q", "xcell0_qb")
    schematic = read_decks.column_subcircuit(read_decks.netlist_text(read_decks.ROOT / "spice" / "column.spice"))[1]
    assert read_decks.cell_nodes(schematic, 15) == ("xcell15.q", "xcell15.qb")
    with pytest.raises(BenchError, match="no storage nodes for row 3"):
        read_decks.cell_nodes(read_decks.column_subcircuit(flat_column(rows=[0, 15]))[1], 3)


def test_schematic_column_cut_to_replica_stacks():
    reduced = read_decks.reduced_column(read_decks.netlist_text(read_decks.ROOT / "spice" / "column.spice"))
    assert reduced.count(" bitcell\n") == 2
    assert reduced.count(" replica_cell\n") == 14
    assert "xstack7 rwl7 rbl vdd vss replica_cell" in reduced


def test_column_that_cannot_be_cut_fails():
    with pytest.raises(BenchError, match="other than six"):
        read_decks.reduced_column(flat_column(short_row=9))
    with pytest.raises(BenchError, match="no column"):
        read_decks.reduced_column(".subckt other rbl vss\nC1 rbl vss 1p\n.ends\n")


def test_unknown_deck_fails():
    with pytest.raises(BenchError, match="unknown deck"):
        read_decks.deck("header", "netlist", [(1, 15, 0xFFFF), (1, 0, 0x0000)], "half")


def test_read_decks_start_the_dummy_register_low(tmp_path):
    text = read_decks.deck("header", column_netlist(tmp_path), [(1, 15, 0xFFFF), (1, 0, 0x0000)])
    assert (".ic v(xread.toggle)=0 v(xread.xreg_toggle.a_891_413)=0 v(xread.xreg_toggle.a_1059_315)={vdd}\n"
            in text)
    assert "\n.option trtol=1 bypass=1\n" in text


def test_a_netlist_without_the_dummy_register_nodes_fails():
    with pytest.raises(read_decks.BenchError, match="no slave latch nodes"):
        read_decks.toggle_start(".subckt sky130_fd_sc_hd__dfxtp_2 CLK D VGND VNB VPB VPWR Q\n.ends\n")
    # the kit's own netlist names the nodes with a trailing '#', which the extracted layout does not
    with pytest.raises(read_decks.BenchError, match="no slave latch nodes"):
        read_decks.toggle_start(".subckt sky130_fd_sc_hd__dfxtp_2 CLK D VGND VNB VPB VPWR Q\n"
                                "X1 a_1059_315# a_891_413# VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n.ends\n")
