import numpy as np
import pytest

from measure import rf


def tee_pad(series, shunt):
    return np.array([[[series + shunt, shunt], [shunt, series + shunt]]], dtype=complex)


def nodal_z(conductances, nodes):
    y = np.zeros((nodes, nodes))
    for a, b, resistance in conductances:
        g = 1.0 / resistance
        y[a, a] += g
        if b is not None:
            y[b, b] += g
            y[a, b] -= g
            y[b, a] -= g
    return np.linalg.inv(y)[np.newaxis].astype(complex)


# REFLECTION AND DB

def test_reflection_of_half_and_one_and_a_half_reference():
    # (50 - 100) / (50 + 100) = -1/3 and (150 - 100) / (150 + 100) = 0.2
    assert rf.reflection(50.0, 100.0) == pytest.approx(-1 / 3)
    assert rf.reflection(150.0, 100.0) == pytest.approx(0.2)
    assert rf.db20(rf.reflection(50.0, 100.0)) == pytest.approx(-9.5424, abs=1e-4)


def test_db20_uses_magnitude():
    assert rf.db20(0.1) == pytest.approx(-20.0)
    assert rf.db20(-10.0) == pytest.approx(20.0)
    # |3 + 4j| = 5, 20 log10 5 = 13.9794
    assert rf.db20(3 + 4j) == pytest.approx(13.9794, abs=1e-4)
    assert rf.db20(0.0) == -np.inf


# Z TO S

def test_one_port_is_the_reflection():
    z = np.array([75.0, 25.0, 50 + 50j]).reshape(3, 1, 1)
    s = rf.z_to_s(z, [50.0])
    # 25/125 = 0.2, -25/75 = -1/3, 50j / (100 + 50j) = 0.2 + 0.4j
    assert s[:, 0, 0] == pytest.approx([0.2, -1 / 3, 0.2 + 0.4j])


def test_large_shunt_is_a_matched_through():
    # A shunt R across a 50 ohm line reflects -50 / (2R + 50), about -2.5e-8 for 1 Gohm
    s = rf.z_to_s(tee_pad(0.0, 1e9), [50.0, 50.0])
    assert s[0] == pytest.approx(np.array([[0, 1], [1, 0]]), abs=1e-6)


def test_six_db_tee_pad_is_matched_with_half_through():
    # 50 ohm tee for K = 2 has series 50 (K-1)/(K+1) = 50/3 and shunt 2*50*K/(K^2-1) = 200/3.
    # Input sees 50/3 + (200/3 || (50/3 + 50)) = 50, so S11 = 0 and S21 = 1/K = 0.5
    s = rf.z_to_s(tee_pad(50 / 3, 200 / 3), [50.0, 50.0])
    assert s[0] == pytest.approx(np.array([[0, 0.5], [0.5, 0]]), abs=1e-12)


def test_unequal_references_use_power_waves():
    # Shunt 200 ohm between a 50 ohm port 1 and a 200 ohm port 2.
    # Port 1 sees 200 || 200 = 100, S11 = (100 - 50)/150 = 1/3.
    # Port 2 sees 200 || 50 = 40, S22 = (40 - 200)/240 = -2/3.
    # S21 = 2 sqrt(50/200) * 100/(50 + 100) = 2/3, and power waves keep S12 = S21.
    s = rf.z_to_s(tee_pad(0.0, 200.0), [50.0, 200.0])
    assert s[0] == pytest.approx(np.array([[1 / 3, 2 / 3], [2 / 3, -2 / 3]]), abs=1e-12)


def test_z_to_s_rejects_a_nonpositive_reference():
    with pytest.raises(ValueError):
        rf.z_to_s(tee_pad(10.0, 50.0), [50.0, 0.0])


# MIXED MODE

def test_mixed_mode_of_a_symmetric_resistor_network():
    # Nodes in_p, in_n, out_p, out_n. Each node has 60 ohm to ground, 60 ohm joins the two
    # nodes of a pair, 20 ohm joins in_p to out_p and in_n to out_n.
    # Differential half circuit: the middle of each 60 ohm pair resistor is a virtual ground,
    # so each node has 60 || 30 = 20 to ground. Half Z11 = 20 || (20 + 20) = 40/3 and
    # half Z21 = 40/3 * 20/40 = 20/3. With id = I and vd = 2 v, Zdd = 2 * half = [[80/3, 40/3], ...].
    # Common half circuit: no current in the pair resistors, 60 to ground. Half Z11 = 60 || 80
    # = 240/7, half Z21 = 240/7 * 60/80 = 180/7. With ic = 2 I and vc = v, Zcc = half / 2.
    network = [
        (0, None, 60.0), (1, None, 60.0), (2, None, 60.0), (3, None, 60.0),
        (0, 1, 60.0), (2, 3, 60.0),
        (0, 2, 20.0), (1, 3, 20.0),
    ]
    zdd, zcc = rf.mixed_mode_z(nodal_z(network, 4))
    assert zdd[0] == pytest.approx(np.array([[80 / 3, 40 / 3], [40 / 3, 80 / 3]]), rel=1e-12)
    assert zcc[0] == pytest.approx(np.array([[120 / 7, 90 / 7], [90 / 7, 120 / 7]]), rel=1e-12)


def test_mixed_mode_keeps_port_order_and_direction():
    # Only in_p to out_p is coupled, z31 = 10 and z13 = 0, every port 50 on its own.
    # A differential drive id = I puts I into in_p and -I into in_n, so out_p sees 10 I
    # and vd2 = 10 I, Zdd21 = 10. A common drive ic = 2 I puts I into each input, out_p sees
    # 10 I, vc2 = 5 I and Zcc21 = 5 I / 2 I = 2.5. Nothing flows back, so Zdd12 = Zcc12 = 0.
    z4 = np.diag([50.0, 50.0, 50.0, 50.0]).astype(complex)
    z4[2, 0] = 10.0
    zdd, zcc = rf.mixed_mode_z(z4[np.newaxis])
    assert zdd[0] == pytest.approx(np.array([[100, 0], [10, 100]]))
    assert zcc[0] == pytest.approx(np.array([[25, 0], [2.5, 25]]))


# MU

def test_series_resistor_sits_on_the_edge():
    # Series R between two 50 ohm ports: S11 = S22 = a = R/(R + 100), S21 = S12 = b = 100/(R + 100).
    # a + b = 1, Delta = a^2 - b^2 = a - b, S22 - Delta S11* = a(1 - a + b) = 2ab.
    # mu = (1 - a^2)/(2ab + b^2) = b(1 + a)/(b(1 + a)) = 1 for any R.
    resistance = 30.0
    a = resistance / (resistance + 100.0)
    b = 100.0 / (resistance + 100.0)
    assert rf.mu(np.array([[[a, b], [b, a]]]))[0] == pytest.approx(1.0)


def test_matched_attenuator_from_z():
    # Matched pad with S21 = S12 = k: Delta = -k^2, S22 - Delta S11* = 0, mu = 1/k^2 = 4 for k = 0.5
    s = rf.z_to_s(tee_pad(50 / 3, 200 / 3), [50.0, 50.0])
    assert rf.mu(s)[0] == pytest.approx(4.0)


def test_unilateral_amplifier():
    # S12 = 0: Delta = S11 S22, S22 - Delta S11* = S22 (1 - |S11|^2), so mu = 1/|S22|.
    # S11 = 0.2, S22 = 0.5j gives 2. The tempting (1 - |S11|^2)/|S22| = 1.92 would be wrong.
    s = np.array([[[0.2, 0.0], [4.0, 0.5j]]])
    assert rf.mu(s)[0] == pytest.approx(2.0)

    # A negative output resistance gives |S22| = 1.25 and mu = 0.8
    s = np.array([[[0.2, 0.0], [4.0, -1.25]]])
    assert rf.mu(s)[0] == pytest.approx(0.8)


def test_mu_keeps_the_stack():
    s = np.array([[[0.0, 0.0], [3.0, 0.5]], [[0.0, 0.0], [3.0, 0.25]]])
    assert rf.mu(s) == pytest.approx([2.0, 4.0])
