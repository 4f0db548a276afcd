"""Large-signal settling of the OTA."""

from __future__ import annotations

import math
from dataclasses import replace

import numpy as np
import pytest

from fumarole import transient

# An ota2-like half: the sc network, a pair of 5 uS on 0.5 uA, a second
# stage of 0.9 uA and no output conductance.
SMALL = transient.Network(
    network="sc", cfb_f=1e-12, cs_f=0.5e-12, cp_f=0.2e-12, ch_f=None, load_f=0.6e-12,
    cin_f=0.1e-12, c1_f=0.1e-12, cc_f=0.4e-12, rz_ohm=50e3, tail_a=0.5e-6, gm1=5e-6,
    stage2_a=0.9e-6, gm6=20e-6, first_s=0.0, output_s=0.0, temp_c=27.0, step_v=0.5, accuracy=1e-3,
    end_s=7.5e-6)

# A second stage so strong that its pole and zero lie far beyond the loop.
STRONG = dict(stage2_a=1e-3, gm6=2e-3, rz_ohm=500.0, c1_f=1e-15)


def test_linear_tail_decays_at_beta_gm1_over_cc():
    # a tail current far above the step keeps the pair linear
    net = replace(SMALL, tail_a=1e-3, **STRONG)
    beta = net.cfb_f / (net.cfb_f + net.cs_f + net.cp_f + net.cin_f)
    tau = net.cc_f / (beta * net.gm1)
    t = np.array([3 * tau, 6 * tau])
    error, _, _ = transient.waveform(net, t)
    found = (t[1] - t[0]) / math.log(error[0] / error[1])
    print(f"tail time constant {found * 1e9:.2f} ns, Cc / (beta gm1) {tau * 1e9:.2f} ns")
    assert found == pytest.approx(tau, rel=0.01)


def test_finite_gain_leaves_the_output_short_by_one_over_a_beta():
    # gm1 / g1 = 50 and gm6 / g2 = 2 give A0 = 100
    net = replace(SMALL, tail_a=1e-3, first_s=1e-7, **dict(STRONG, stage2_a=1e-3), output_s=1e-3)
    beta = net.cfb_f / (net.cfb_f + net.cs_f + net.cp_f + net.cin_f)
    expected = 1.0 / (1.0 + 1.0 / (100.0 * beta))
    _, _, final = transient.waveform(net, [0.0])
    print(f"final output {final:.5f} steps, 1 / (1 + 1 / (A0 beta)) {expected:.5f}")
    assert final == pytest.approx(expected, rel=1e-4)


def test_slewing_output_moves_at_tail_over_cc():
    # 0.2 uA on 20 uS leaves a linear range of 10 mV against a 0.28 V step at the input
    net = replace(SMALL, tail_a=0.2e-6, gm1=20e-6, **STRONG)
    t = np.linspace(0.0, net.end_s, 7501)
    error, drive, _ = transient.waveform(net, t)
    middle = int(np.argmin(np.abs(error + 0.5)))
    slope = (error[middle + 10] - error[middle - 10]) * net.step_v / (t[middle + 10] - t[middle - 10])
    print(f"slew {slope / 1e6:.4f} V/us at half the step, tail / Cc {net.tail_a / net.cc_f / 1e6:.4f} V/us; "
          f"pair drive {abs(drive[middle]):.1f} of its linear range there")
    assert abs(drive[middle]) > 3
    assert slope == pytest.approx(net.tail_a / net.cc_f, rel=0.02)


def test_slewing_counts_in_the_settling():
    slewing = transient.settling(replace(SMALL, tail_a=0.2e-6, gm1=20e-6, **STRONG))
    linear = transient.settling(replace(SMALL, tail_a=5e-6, gm1=20e-6, **STRONG))
    print(f"0.2 uA: {slewing.total_s * 1e6:.3f} us, past the linear range until "
          f"{slewing.slew_s * 1e6:.3f} us; 5 uA: {linear.total_s * 1e6:.3f} us, "
          f"{linear.slew_s * 1e6:.3f} us")
    assert slewing.slew_s > 0.5e-6 and linear.slew_s < slewing.slew_s
    assert slewing.total_s > linear.total_s
    assert slewing.total_s == pytest.approx(slewing.slew_s + slewing.linear_s)


def test_the_settling_is_the_waveforms_last_exit():
    found = transient.settling(SMALL)
    t = np.linspace(0.0, SMALL.end_s, 300001)
    error, _, _ = transient.waveform(SMALL, t)
    outside = t[np.abs(error) > SMALL.accuracy]
    print(f"settling {found.total_s * 1e6:.4f} us, last sample outside {outside[-1] * 1e6:.4f} us")
    assert found.total_s == pytest.approx(outside[-1], abs=5e-11)


def test_a_gate_before_x_slows_the_cds_network():
    cds = replace(SMALL, network="cds", ch_f=2e-12)
    fast = transient.settling(replace(cds, gate_ohm=1e3)).total_s
    slow = transient.settling(replace(cds, gate_ohm=300e3)).total_s
    print(f"gate of 1 kohm: {fast * 1e6:.3f} us, of 300 kohm: {slow * 1e6:.3f} us, "
          f"none: {transient.settling(cds).total_s * 1e6:.3f} us")
    assert slow > fast


def test_a_draft_that_does_not_settle_by_the_end_takes_forever():
    found = transient.settling(replace(SMALL, end_s=50e-9))
    assert found.total_s == math.inf


@pytest.mark.parametrize("change, phrase", [
    (dict(cfb_f=0.0), "cfb_f"),
    (dict(cp_f=-1e-15), "cp_f"),
    (dict(output_s=-1e-9), "output_s"),
    (dict(gm1=float("nan")), "gm1"),
    (dict(tail_a="0.5u"), "tail_a"),
    (dict(network="switched"), "neither cds nor sc"),
    (dict(gate_ohm=1e3), "needs the cds network"),
    (dict(network="cds"), "ch_f"),
    (dict(temp_c=-300.0), "temperature"),
])
def test_a_garbled_network_is_refused(change, phrase):
    with pytest.raises(ValueError, match=phrase):
        replace(SMALL, **change)


def test_times_outside_the_solved_span_are_refused():
    with pytest.raises(ValueError, match="outside"):
        transient.waveform(SMALL, [0.0, 2 * SMALL.end_s])
