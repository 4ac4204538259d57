import re

import pytest

from circuits import lane_top
from yelma import spice


CIRCUITS = spice.ROOT / "circuits"
BUFFER = CIRCUITS / "clk_buffer.sp"


def subckt(text, name):
    """Device lines of one subcircuit, continuation lines joined, comments dropped."""
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?ms)^\.subckt {name} (.*?)$(.*?)^\.ends {name}\b", text)
    if not match:
        raise ValueError(f"no subcircuit {name}")
    lines = [line.split(";")[0].split() for line in match.group(2).splitlines()]
    return match.group(1).split(), [words for words in lines if words and not words[0].startswith("*")]


def device(lines, name):
    found = [words for words in lines if words[0] == name]
    if len(found) != 1:
        raise ValueError(f"{len(found)} devices named {name}")
    return found[0]


def driven_by(lines, node):
    """The input of the inverter whose output is node."""
    gates = {words[2] for words in lines if words[1] == node and words[5].startswith("sg13_lv_")}
    if len(gates) != 1:
        raise ValueError(f"{node} is not the output of one inverter")
    return gates.pop()


def through_switch(lines, node, control):
    """The far side of the PMOS switch on node gated by control, or node itself if there is none."""
    switches = [words for words in lines if words[5:6] == ["sg13_lv_pmos"] and words[2] == control
                and node in (words[1], words[3])]
    if len(switches) > 1:
        raise ValueError(f"{node} has {len(switches)} switches on {control}")
    if not switches:
        return node
    return switches[0][3] if switches[0][1] == node else switches[0][1]


def feedback(text):
    """For each comparator input, the clock that its bias averages once the loop is closed."""
    _, lines = subckt(text, "clk_buffer_phase")
    resistors = [words for words in lines if "rppd" in words]
    result = {}
    for transistor in ("xcmp_p", "xcmp_n"):
        gate = device(lines, transistor)[2]
        bias = [words for words in resistors if gate in words[1:3]]
        if len(bias) != 1:
            raise ValueError(f"{gate} has no single bias resistor")
        near = next(node for node in bias[0][1:3] if node != gate)
        sense = through_switch(lines, near, "IDLE")
        inputs = [node for words in resistors if sense in words[1:3]
                  for node in words[1:3] if node not in (sense, "VDD")]
        if len(inputs) != 1:
            raise ValueError(f"{sense} does not average one clock")
        result[transistor] = inputs[0]
    return result, lines


def test_duty_loop_feeds_each_input_from_the_clock_that_opposes_it():
    result, lines = feedback(BUFFER.read_text())
    out = device(lines, "xcmp_n")[1]
    # OUT falls as the positive gate rises, so CK, three inverters on, rises with it
    stage1 = next(words[1] for words in lines if words[2] == out and words[5] == "sg13_lv_nmos")
    stage2 = next(words[1] for words in lines if words[2] == stage1 and words[5] == "sg13_lv_nmos")
    assert driven_by(lines, "CK") == stage2
    assert result == {"xcmp_n": stage2, "xcmp_p": "CK"}


def test_duty_loop_check_sees_a_swapped_sense():
    text = BUFFER.read_text()
    swapped = text.replace("xsense_p_in CK sense_p", "xsense_p_in stage2 sense_p", 1)
    swapped = swapped.replace("xsense_n_in stage2 sense_n", "xsense_n_in CK sense_n", 1)
    assert swapped != text
    result, _ = feedback(swapped)
    assert result == {"xcmp_n": "CK", "xcmp_p": "stage2"}
    with pytest.raises(ValueError):
        feedback(text.replace("xbias_p bias_p gate_p", "xbias_p bias_p gate_x", 1))


def idle_state(text):
    """Where each comparator bias and the sense pair go while ACTIVE is low, and what the IDLE switches close."""
    _, lines = subckt(text, "clk_buffer_phase")
    opened = {}
    for words in lines:
        if words[5:6] == ["sg13_lv_pmos"] and words[2] == "ACTIVE":
            opened[words[1]] = words[3]
    closed = {words[1]: words[3] for words in lines if words[5:6] == ["sg13_lv_pmos"] and words[2] == "IDLE"}
    rest = [words for words in lines if words[2] == "IDLE" and words[5:6] == ["sg13_lv_nmos"]]
    return opened, closed, rest


def test_open_loop_holds_both_gates_on_the_reference_and_cuts_the_averages():
    opened, closed, rest = idle_state(BUFFER.read_text())
    assert opened == {"bias_p": "VREF", "bias_n": "VREF", "sense_p": "sense_n"}
    assert closed == {"sense_n": "bias_p", "sense_p": "bias_n"}
    # the sink pulls OUT low, which is CK high, three inverters on
    assert [(words[1], words[3]) for words in rest] == [("out", "VSS")]


def test_open_loop_check_sees_a_gate_left_on_its_average():
    text = BUFFER.read_text().replace("xopen_n bias_n ACTIVE VREF", "xopen_n bias_n IDLE VREF", 1)
    opened, closed, _ = idle_state(text)
    assert opened != {"bias_p": "VREF", "bias_n": "VREF", "sense_p": "sense_n"}
    assert "bias_n" in closed


def check_activity_detector(text):
    ports, lines = subckt(text, "clk_buffer")
    phases = [words for words in lines if words[-1] == "clk_buffer_phase"]
    phase_ports, phase_lines = subckt(text, "clk_buffer_phase")
    assert len(phases) == 4
    for words in phases:
        nets = dict(zip(phase_ports, words[1:-1]))
        assert (nets["ACTIVE"], nets["IDLE"], nets["TAPN"]) == ("active", "pump_n", "pump")
    # ACTIVE follows PUMP through two inverters, and a sink that needs no bias drains PUMP
    assert driven_by(lines, "pump_n") == "pump"
    assert driven_by(lines, "active") == "pump_n"
    sink = device(lines, "xpump_sink")
    assert (sink[1], sink[2], sink[3], sink[5]) == ("pump", "VDD", "VSS", "sg13_lv_nmos")
    # TAP lifts a capacitor's top plate, which is cleared while TAP is low and passed on
    # through a PMOS while it is high; no channel in the pump reaches VDD, so PUMP has no
    # DC source
    capacitor = device(phase_lines, "xpump_cap")
    clear = device(phase_lines, "xclear")
    share = device(phase_lines, "xshare")
    charge = capacitor[1]
    assert (capacitor[2], capacitor[3]) == ("TAP", "cap_cmim")
    assert (clear[5], clear[1], clear[3]) == ("sg13_lv_nmos", charge, "VSS")
    assert driven_by(phase_lines, "TAP") == clear[2]
    assert (share[5], share[1], share[2], share[3]) == ("sg13_lv_pmos", charge, clear[2], "TAPN")
    pump_nets = {charge, "TAPN"}
    for words in phase_lines:
        if words[5:6] and words[5].startswith("sg13_lv_") and pump_nets & {words[1], words[3]}:
            assert "VDD" not in (words[1], words[3]), f"{words[0]} ties the pump to VDD"


def test_activity_check_sees_a_pump_with_a_path_from_vdd():
    text = BUFFER.read_text().replace("xclear charge stage2 VSS VSS sg13_lv_nmos", "xclear charge TAP VDD VDD sg13_lv_pmos", 1)
    _, phase_lines = subckt(text, "clk_buffer_phase")
    assert device(phase_lines, "xclear")[5] == "sg13_lv_pmos"
    with pytest.raises(AssertionError):
        check_activity_detector(text)


def test_activity_check_sees_a_sink_on_the_bias_mirror():
    text = BUFFER.read_text().replace("xpump_sink pump VDD VSS", "xpump_sink pump IBIAS VSS", 1)
    with pytest.raises(AssertionError):
        check_activity_detector(text)


def test_activity_check_sees_a_clear_on_the_wrong_phase():
    text = BUFFER.read_text().replace("xclear charge stage2 VSS", "xclear charge TAP VSS", 1)
    with pytest.raises(AssertionError):
        check_activity_detector(text)


def test_activity_detector_drives_the_loop_switches_and_is_low_with_a_static_clock():
    check_activity_detector(BUFFER.read_text())


def test_last_stages_are_the_ones_th_skew_copies():
    _, lines = subckt(BUFFER.read_text(), "clk_buffer_phase")
    _, copy = subckt((spice.ROOT / "benches" / "th_skew.sp").read_text(), "th_skew_clock")
    sizes = [words[5:] for words in lines if words[0] in ("xn2", "xp2", "xn4", "xp4")]
    assert sizes == [words[5:] for words in copy]
    assert device(lines, "xn7")[5:] == ["sg13_lv_nmos", "w=1u", "l=0.13u"]
    assert device(lines, "xp7")[5:] == ["sg13_lv_pmos", "w=2u", "l=0.13u"]


def instances(text, cell):
    text = re.sub(r"\n\+", " ", text)
    return [line.split()[1:-1] for line in text.splitlines()
            if line.strip() and line.split()[-1] == cell and line.strip()[0] in "xX"]


def bench_texts():
    benches = spice.ROOT / "benches"
    texts = {path.name: path.read_text() for path in sorted(benches.glob("*.sp")) + sorted(benches.glob("blocks/*.sp"))}
    for script in ("clock.py", "pi.py", "blocks/clk_buffer_mismatch.py"):
        texts[script] = (benches / script).read_text().replace('",', '"\n').replace('"]', '"\n')
    texts["lane_top.sp"] = lane_top.netlist()
    return texts


@pytest.mark.parametrize("cell", ["clk_buffer", "bias"])
def test_every_instance_connects_every_port(cell):
    ports, _ = subckt((CIRCUITS / f"{cell}.sp").read_text(), cell)
    found = 0
    for name, text in bench_texts().items():
        for nets in instances(text.replace('"', " "), cell):
            assert len(nets) == len(ports), f"{name}: {len(nets)} nets on {cell} with {len(ports)} ports"
            found += 1
    assert found >= 5


def test_clock_buffer_bias_comes_from_the_bias_block():
    text = lane_top.netlist()
    ports, _ = subckt(BUFFER.read_text(), "clk_buffer")
    bias_ports, _ = subckt((CIRCUITS / "bias.sp").read_text(), "bias")
    buffer = instances(text, "clk_buffer")[0]
    bias = instances(text, "bias")[0]
    assert buffer[ports.index("IBIAS")] == bias[bias_ports.index("IBCLK")] == "IBCLK"
    # every other bias output feeds its own block
    assert sum(net == "IBCLK" for net in re.findall(r"\S+", text)) == 2


def test_a_missing_port_is_seen():
    assert instances("xclk a b c clk_buffer\n* xother d clk_buffer\n", "clk_buffer") == [["a", "b", "c"]]
    with pytest.raises(ValueError):
        subckt(".subckt other A\n.ends other\n", "clk_buffer")
