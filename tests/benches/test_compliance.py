import pytest

from bench_harness import BenchFailure

LEVELS_LSB = (19, 21.625, 24.25, 26.875, 29.5)
REFERENCE_CURRENT = 5e-6
LAW = {
    "sink_current": 20e-6,
    "sink_slope": 10e-6,
    "source_current": 10e-6,
    "source_slope": -5e-6,
    "law_centre": 0.6,
    "leak_resistance": 1e6,
    "leak_target": 0.65,
    "bias_resistance": 80e3,
    "snp_rise": 0.05,
}

# stand-ins of the subcells that the bench copies
CELLS = ["bias_cell.spice", "isrc_n_cell.spice", "isrc_p_cell.spice"]
COPIES = {
    "clamp_n_current": 30e-9,
    "clamp_n_slope": 40e-9,
    "steering_current": 25e-6,
    "mirror_current": 10e-6,
    "clamp_gate": 1.0,
    "clamp_drop": 0.2,
    "switch_leakage": 1e-7,
}

# No locked row holds the clamp currents yet, so we judge them against the off-state bound
# (1 % of I_n). Both are errors in the current that vint receives.
CLAMP_LIMIT_UA = 0.2


def hand_values(vdd, params):
    values = {name: [] for name in ("in_ua", "ibias_headroom_v", "clamp_n_ua", "ip_ua", "clamp_p_ua", "off_ua")}
    for lsb in LEVELS_LSB:
        level = vdd * lsb / 48
        offset = level - params["law_centre"]
        leak_in = (params["leak_target"] - level) / params["leak_resistance"]
        values["in_ua"].append(1e6 * (params["sink_current"] + params["sink_slope"] * offset - leak_in))
        values["ip_ua"].append(1e6 * (params["source_current"] + params["source_slope"] * offset + leak_in))
        values["off_ua"].append(1e6 * leak_in)
        values["ibias_headroom_v"].append(vdd - REFERENCE_CURRENT * params["bias_resistance"])

        values["clamp_n_ua"].append(1e6 * (params["clamp_n_current"] + params["clamp_n_slope"] * offset))
        steering_node = params["clamp_gate"] - params["clamp_drop"]
        switching_node = level + params["snp_rise"]
        values["clamp_p_ua"].append(1e6 * params["switch_leakage"] * (steering_node - switching_node))
    return values


def run_law(bench, cells=CELLS, vdd=1.2, **changes):
    params = {**LAW, **COPIES, **changes}
    return bench("compliance", ["law_dut.spice", *cells], vdd=vdd, params=params), hand_values(vdd, params)


@pytest.mark.parametrize("vdd", [1.2, 1.08])
def test_currents_and_headroom_follow_the_law(bench, vdd):
    figures, expected = run_law(bench, vdd=vdd)
    for name, values in expected.items():
        assert figures[name] == pytest.approx(values, rel=1e-4, abs=1e-5), name


def test_signs_of_sink_source_and_leak(bench):
    figures, _ = run_law(bench)
    assert all(value > 0 for value in figures["in_ua"])
    assert all(value > 0 for value in figures["ip_ua"])

    # leak_target sits inside the window: current flows into vint below it and out above it
    assert figures["off_ua"][0] > 0 > figures["off_ua"][-1]


# clamp currents
def test_clamp_currents_are_positive_into_the_switching_node(bench):
    into, _ = run_law(bench, clamp_gate=1.0)
    assert all(value > 0 for value in into["clamp_n_ua"])
    assert all(value > 0 for value in into["clamp_p_ua"])

    # steering node below the switching node: the switch leaks I_p away
    out, expected = run_law(bench, clamp_gate=0.6)
    assert all(value < 0 for value in out["clamp_p_ua"])
    assert out["clamp_p_ua"] == pytest.approx(expected["clamp_p_ua"], rel=1e-4)


@pytest.mark.parametrize("current_ua", [0.21, 0.19], ids=["just_above", "just_below"])
def test_clamp_n_lands_on_the_right_side_of_the_limit(bench, current_ua):
    figures, _ = run_law(bench, clamp_n_current=current_ua * 1e-6, clamp_n_slope=0)
    assert figures["clamp_n_ua"] == pytest.approx([current_ua] * 5, rel=1e-4)
    assert (max(figures["clamp_n_ua"]) > CLAMP_LIMIT_UA) == (current_ua > CLAMP_LIMIT_UA)


@pytest.mark.parametrize("current_ua", [0.21, 0.19], ids=["just_above", "just_below"])
def test_clamp_p_lands_on_the_right_side_of_the_limit(bench, current_ua):
    # the largest clamp current flows at the window bottom, where the switching node is lowest
    bottom = 1.2 * LEVELS_LSB[0] / 48 + LAW["snp_rise"]
    drop = COPIES["clamp_gate"] - COPIES["clamp_drop"] - bottom
    figures, expected = run_law(bench, switch_leakage=current_ua * 1e-6 / drop)

    assert figures["clamp_p_ua"] == pytest.approx(expected["clamp_p_ua"], rel=1e-4)
    assert max(figures["clamp_p_ua"]) == pytest.approx(current_ua, rel=1e-4)
    assert (max(figures["clamp_p_ua"]) > CLAMP_LIMIT_UA) == (current_ua > CLAMP_LIMIT_UA)


# inputs that must fail
@pytest.mark.parametrize(
    "cells, cell",
    [
        (["bias_cell.spice", "isrc_n_missing_vdd.spice", "isrc_p_cell.spice"], "fdc_isrc_n"),
        (["bias_cell.spice", "isrc_n_cell.spice", "isrc_p_missing_vint.spice"], "fdc_isrc_p"),
    ],
    ids=["isrc_n_without_vdd", "isrc_p_without_vint"],
)
def test_subcell_with_a_missing_pin_fails(bench, cells, cell):
    with pytest.raises(BenchFailure, match=f'Too many parameters for subcircuit type "{cell}"'):
        run_law(bench, cells=cells)


def test_bench_without_the_subcells_fails(bench):
    with pytest.raises(BenchFailure, match="unknown subckt.*fdc_bias"):
        run_law(bench, cells=[])


def test_dut_without_an_i_p_switching_node_fails(bench):
    with pytest.raises(BenchFailure, match="xdut.xp.snp"):
        bench("compliance", ["no_switching_node_dut.spice", *CELLS], params={**LAW, **COPIES})


def test_stand_in_with_a_missing_port_fails(bench):
    with pytest.raises(BenchFailure, match="Too many parameters"):
        bench("compliance", ["missing_port_dut.spice", *CELLS], params=COPIES)


def test_bench_without_fdc_frontend_fails(bench):
    with pytest.raises(BenchFailure, match="unknown subckt"):
        bench("compliance", ["renamed_dut.spice", *CELLS], params=COPIES)
