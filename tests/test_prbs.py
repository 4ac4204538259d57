import numpy as np

from yelma import prbs

# x^7 + x^6 + 1 from the all-ones state, as the recurrence b[n] = b[n-6] ^ b[n-7] writes it out
KNOWN_START = "1111111000000100000110000101000111100100010110011101010011111010"


def test_known_start():
    bits = "".join(str(b) for b in prbs.prbs7(len(KNOWN_START)))
    assert bits == KNOWN_START


def test_period_is_127():
    bits = prbs.prbs7(3 * 127)
    assert np.array_equal(bits[:127], bits[127:254])
    for shorter in range(1, 127):
        assert not np.array_equal(bits[:127], np.roll(bits[:127], shorter))


def test_balance_and_windows():
    bits = prbs.prbs7(127 + 6)
    assert int(bits[:127].sum()) == 64
    windows = {tuple(bits[i:i + 7]) for i in range(127)}
    assert len(windows) == 127
    assert (0,) * 7 not in windows


def test_seed_is_checked():
    for seed in (0, 128, -1):
        try:
            prbs.prbs7(10, seed)
        except ValueError:
            continue
        raise AssertionError(f"seed {seed} accepted")


def test_pwl_edges_are_60ps_20_to_80():
    times, values = prbs.pwl_edges([0, 1, 1, 0], ui=400e-12, rise=100e-12)
    # the rising edge spans 350 to 450 ps, so 20 % to 80 % takes 60 ps
    assert values[0] == 0.0 and values[1] == -1.0
    rise_start, rise_end = times[2], times[3]
    assert abs(rise_start - 350e-12) < 1e-15 and abs(rise_end - 450e-12) < 1e-15
    assert values[2] == -1.0 and values[3] == 1.0
    assert abs(times[-1] - 1600e-12) < 1e-15


def test_expression_lines_cut_between_terms():
    from yelma import prbs as p
    expression = p.smooth_nrz_expression(p.prbs7(40, 0x7F), 0.4)
    lines = p.expression_lines(expression, width=60)
    assert len(lines) > 3
    assert "".join(lines).split() == expression.split()
    assert all(len(line) <= 60 + max(len(w) for w in expression.split()) + 1 for line in lines)
