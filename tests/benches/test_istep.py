import math

import pytest

from bench_harness import BenchFailure

EDGES = ("n_on", "n_off", "p_on", "p_off")
DELAY_NS = 0.5
LIMIT_NS = 6
OVERSHOOT_LIMIT_PCT = 2


def by_edge(values):
    return {edge: values[index::4] for index, edge in enumerate(EDGES)}


# first-order stand-in
def first_order_settle(tau_ns):
    return DELAY_NS + tau_ns * math.log(100)


def tau_for_settle(settle_ns):
    return (settle_ns - DELAY_NS) / math.log(100)


def step_params(taus_ns):
    params = {"delay": f"{DELAY_NS}n"}
    params.update({f"tau_{edge}": f"{taus_ns[edge]!r}n" for edge in EDGES})
    return params


# second-order stand-in, natural frequency 1 rad/ns
def second_order_overshoot(zeta):
    return 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta**2))


def zeta_for_overshoot(percent):
    log = math.log(percent / 100)
    return -log / math.sqrt(math.pi**2 + log**2)


def second_order_settle(zeta, band=0.01, window_ns=25, step_ns=0.001):
    damped = math.sqrt(1 - zeta**2)
    phase = math.acos(zeta)
    last = 0.0
    for index in range(1, int(window_ns / step_ns) + 1):
        time = index * step_ns
        error = math.exp(-zeta * time) / damped * math.sin(damped * time + phase)
        if abs(error) > band:
            last = time
    return last


# settling of a first-order step
@pytest.mark.parametrize(
    "taus_ns",
    [
        {"n_on": 0.8, "n_off": 1.1, "p_on": 1.4, "p_off": 0.6},
        {"n_on": 1.1, "n_off": 0.8, "p_on": 0.6, "p_off": 1.4},
    ],
    ids=["n_on_faster", "n_off_faster"],
)
def test_settle_of_first_order_step_per_edge(bench, taus_ns):
    settle = by_edge(bench("istep", "step_dut.spice", params=step_params(taus_ns))["settle_ns"])
    for edge in EDGES:
        assert settle[edge] == pytest.approx([first_order_settle(taus_ns[edge])] * 3, rel=0.01), edge


@pytest.mark.parametrize("slow_edge", EDGES)
@pytest.mark.parametrize("target_ns", [6.1, 5.9], ids=["just_above", "just_below"])
def test_worst_settle_lands_on_the_right_side_of_the_limit(bench, slow_edge, target_ns):
    taus = {edge: tau_for_settle(3.0) for edge in EDGES}
    taus[slow_edge] = tau_for_settle(target_ns)
    settle = bench("istep", "step_dut.spice", params=step_params(taus))["settle_ns"]

    worst = max(settle)
    assert worst == pytest.approx(target_ns, abs=0.05)
    assert (worst > LIMIT_NS) == (target_ns > LIMIT_NS)
    assert max(by_edge(settle)[slow_edge]) == worst


def test_settle_counts_the_last_entry_into_the_band(bench):
    zeta = 0.5912
    settle = bench("istep", "ringing_dut.spice", params={"zeta_n": zeta, "zeta_p": zeta})["settle_ns"]
    assert settle == pytest.approx([second_order_settle(zeta)] * 12, rel=0.01)


# overshoot
def test_overshoot_of_a_known_bump(bench):
    zeta_n, zeta_p = zeta_for_overshoot(10), zeta_for_overshoot(5)
    overshoot = by_edge(
        bench("istep", "ringing_dut.spice", params={"zeta_n": zeta_n, "zeta_p": zeta_p})["overshoot_pct"]
    )
    for edge in EDGES:
        zeta = zeta_n if edge.startswith("n") else zeta_p
        assert overshoot[edge] == pytest.approx([second_order_overshoot(zeta)] * 3, abs=0.05), edge


def test_overshoot_of_a_monotonic_step_is_zero(bench):
    taus = {edge: 1.0 for edge in EDGES}
    overshoot = bench("istep", "step_dut.spice", params=step_params(taus))["overshoot_pct"]
    assert all(0 <= value < 1e-3 for value in overshoot), overshoot


@pytest.mark.parametrize("percent", [2.2, 1.8], ids=["just_above", "just_below"])
def test_overshoot_lands_on_the_right_side_of_the_limit(bench, percent):
    zeta = zeta_for_overshoot(percent)
    overshoot = bench("istep", "ringing_dut.spice", params={"zeta_n": zeta, "zeta_p": zeta})["overshoot_pct"]
    assert overshoot == pytest.approx([percent] * 12, abs=0.05)
    assert all((value > OVERSHOOT_LIMIT_PCT) == (percent > OVERSHOOT_LIMIT_PCT) for value in overshoot)


# preamble
PREAMBLE_DN_PULSES = 3
SAG_PER_PULSE = 0.25


def test_preamble_sags_the_bias_line_before_the_measured_edges(bench):
    tau_n, tau_p = 1.0, 0.65
    params = {"delay": f"{DELAY_NS}n", "tau_n": f"{tau_n}n", "tau_p": f"{tau_p}n", "sag_per_pulse": SAG_PER_PULSE}
    settle = by_edge(bench("istep", "sag_dut.spice", params=params)["settle_ns"])

    # the up edges see the sag of the preamble's dn pulses and of the measured one
    sagged = first_order_settle(tau_p * (1 + (PREAMBLE_DN_PULSES + 1) * SAG_PER_PULSE))
    for edge in ("p_on", "p_off"):
        assert settle[edge] == pytest.approx([sagged] * 3, rel=0.01), edge

    # without the preamble they would meet the limit
    alone = first_order_settle(tau_p * (1 + SAG_PER_PULSE))
    assert alone < LIMIT_NS < min(settle["p_on"] + settle["p_off"])

    for edge in ("n_on", "n_off"):
        assert settle[edge] == pytest.approx([first_order_settle(tau_n)] * 3, rel=0.01), edge


# inputs that must fail
def test_bench_without_fdc_frontend_fails(bench):
    with pytest.raises(BenchFailure, match="unknown subckt"):
        bench("istep", "renamed_dut.spice")


def test_stand_in_that_never_switches_fails(bench):
    with pytest.raises(BenchFailure):
        bench("istep", "idle_dut.spice")
