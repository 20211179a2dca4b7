# Figures of the levelshift bench on stand-in shifters

import re
import subprocess

import pytest

from conftest import ROOT

BENCH = ROOT / "benches" / "levelshift.sp"
DECODER = ROOT / "models" / "coarse_decoder.spice"

# Stand-in with ideal parts: each output follows IN through its own RC, high
# at a share of AVDD, and two resistors draw known currents from the rails
STAND_IN = """
.subckt pta_levelshift IN OUT OUTB AVDD DVDD VSS
bout out_ideal VSS v = v(IN, VSS) > v(DVDD, VSS)/2 ? {high}*v(AVDD, VSS) : 0
boutb outb_ideal VSS v = v(IN, VSS) > v(DVDD, VSS)/2 ? 0 : {high}*v(AVDD, VSS)
rout out_ideal OUT {r_out}
routb outb_ideal OUTB {r_outb}
ravdd AVDD VSS {r_avdd}
rdvdd DVDD VSS {r_dvdd}
.ends pta_levelshift
"""


def run_bench(tmp_path, high=1.0, r_out=10e3, r_outb=10e3, r_avdd=1e15, r_dvdd=1e15, outb_stuck=False):
    text = BENCH.read_text().splitlines()
    stand_in = STAND_IN
    if outb_stuck:
        stand_in = stand_in.replace("v(IN, VSS) > v(DVDD, VSS)/2 ? 0 : {high}*v(AVDD, VSS)", "0")
    deck = [text[0], ".param vdd=3.3 dvdd=1.8",
            f".param high={high} r_out={r_out} r_outb={r_outb} r_avdd={r_avdd} r_dvdd={r_dvdd}",
            f".include {DECODER}", stand_in, *text[1:]]
    path = tmp_path / "levelshift.sp"
    path.write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(delay_ns|switches|static_na) = (\S+)", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    print(f"bench on the stand-in: {figures}")
    return figures


# RC of 10 kohm and 100 fF reaches half of its step in 0.69 ns, and the
# decoder's output bridge and gates add nothing between D9 and the outputs
@pytest.mark.parametrize("r_out, r_outb", [(10e3, 20e3), (20e3, 10e3)])
def test_delay_is_the_slowest_edge_in_either_order(tmp_path, r_out, r_outb):
    figures = run_bench(tmp_path, r_out=r_out, r_outb=r_outb)
    slowest = max(r_out, r_outb) * 100e-15 * 0.6931 * 1e9
    assert figures["delay_ns"] == pytest.approx(slowest, rel=0.05)


@pytest.mark.parametrize("high, switches", [(0.95, 1), (0.91, 1), (0.89, 0)])
def test_switches_just_inside_and_past_ten_percent(tmp_path, high, switches):
    assert run_bench(tmp_path, high=high)["switches"] == switches


@pytest.mark.parametrize("r_avdd, r_dvdd, static", [(3.3e9, 3.6e9, 1.0), (6.6e9, 0.9e9, 2.0)])
def test_static_current_is_the_larger_rail_in_either_order(tmp_path, r_avdd, r_dvdd, static):
    assert run_bench(tmp_path, r_avdd=r_avdd, r_dvdd=r_dvdd)["static_na"] == pytest.approx(static, rel=0.02)


def test_an_output_that_never_moves_gives_no_delay(tmp_path):
    figures = run_bench(tmp_path, outb_stuck=True)
    assert "delay_ns" not in figures


# Power-up deck on stand-ins whose outputs are set shares of the supplies
POWERUP = ROOT / "benches" / "char" / "levelshift_powerup.sp"

POWERUP_STAND_IN = """
.subckt pta_levelshift IN OUT OUTB AVDD DVDD VSS
bout OUT VSS v = {low}*v(AVDD, VSS) + {kick}*v(DVDD, VSS)
boutb OUTB VSS v = {high}*v(AVDD, VSS) - {kick}*v(DVDD, VSS)
ravdd AVDD VSS {r_avdd}
.ends pta_levelshift
"""


def run_powerup(tmp_path, low=0.0, high=1.0, kick=0.0, r_avdd=1e15):
    text = POWERUP.read_text().splitlines()
    deck = [text[0], ".param vdd=3.3 dvdd=1.8", f".param low={low} high={high} kick={kick} r_avdd={r_avdd}",
            POWERUP_STAND_IN, *text[1:]]
    path = tmp_path / "powerup.sp"
    path.write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(off_\w+|dvdd_on_\w+) = (\S+)", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    print(f"power-up deck on the stand-in: {figures}")
    return figures


@pytest.mark.parametrize("low, high, state", [(0.09, 1.0, 1), (0.11, 1.0, 0), (0.0, 0.91, 1), (0.0, 0.89, 0)])
def test_powerup_state_just_inside_and_past_ten_percent(tmp_path, low, high, state):
    assert run_powerup(tmp_path, low=low, high=high)["off_state"] == state


def test_powerup_reads_the_outputs_and_the_current_with_dvdd_off(tmp_path):
    figures = run_powerup(tmp_path, low=0.05, high=0.95, r_avdd=3.3e9)
    assert figures["off_out_v"] == pytest.approx(0.165, rel=1e-3)
    assert figures["off_outb_v"] == pytest.approx(3.135, rel=1e-3)
    assert figures["off_static_na"] == pytest.approx(1.0, rel=0.01)


def test_powerup_finds_the_excursions_while_dvdd_comes_up(tmp_path):
    figures = run_powerup(tmp_path, kick=0.1)
    assert figures["dvdd_on_out_max_v"] == pytest.approx(0.18, rel=1e-3)
    assert figures["dvdd_on_outb_min_v"] == pytest.approx(3.3 - 0.18, rel=1e-3)
