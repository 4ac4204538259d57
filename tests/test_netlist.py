import pytest

from yelma import netlist

TEXT = """* counts
.subckt inner a b vdd vss
xm1 a b vss vss sg13_lv_nmos w=1u l=0.13u ; reason
xm2 a b vdd vdd sg13_lv_pmos w=2u
+ l=0.13u m=2
xr1 a b vss rppd w=1u l=2u
cw1 a vss 1f
.ends
.subckt outer a b vdd vss
x1 a b vdd vss inner
x2 b a vdd vss inner
xc1 a b cap_cmim w=5u l=5u
.ends
"""


def test_flattened_count():
    counts = netlist.count(TEXT, "outer")
    assert counts["mos"] == 4
    assert counts["resistor"] == 2
    assert counts["capacitor"] == 1
    assert counts["other"] == 2


def test_unknown_subcircuit_fails():
    with pytest.raises(KeyError):
        netlist.count(TEXT + ".subckt bad a\nx1 a missing\n.ends\n", "bad")
    with pytest.raises(KeyError):
        netlist.count(TEXT, "absent")


def test_kit_bipolar_counts_as_a_device():
    text = ".subckt core a vss\nxq1 a a vss vss npn13G2 Nx=8\nxq2 a a vss vss npn13G2 Nx=1\n.ends\n"
    assert netlist.count(text, "core")["bipolar"] == 2


def test_extracted_probes_take_the_flat_names():
    from yelma.spice import extracted_probes
    text = ("let overdrive = v(xdut.xslice0.xswitch_p.gate) - v(hp0)\n"
            "meas tran r when v(xth.xslice2.reset)=0.6\nlet x = v(xadc0.xcomp3.drainp)")
    assert extracted_probes(text) == (
        "let overdrive = v(xdut.xslice0_xswitch_p_gate) - v(hp0)\n"
        "meas tran r when v(xth.xslice2_reset)=0.6\nlet x = v(xadc0.xcomp3.drainp)")


def test_drawn_tells_the_extraction_from_the_schematic():
    from yelma.spice import drawn
    assert drawn(".subckt th_quad INP INN\nX0 INP xslice0_xswitch_p_gate H0P VSS sg13_lv_nmos w=2u\n.ends\n")
    assert not drawn(".subckt th_quad INP INN\nxslice0 INP INN th_quad_slice\n.ends\n")
