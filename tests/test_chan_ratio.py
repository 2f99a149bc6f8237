"""Capacitor ratios of channel tiles with known capacitors"""

import shutil

import pytest

from zammux import chan_ratio
from zammux.biquad import CHANNELS, UNIT_FF
from zammux.waves import MeasureError

PORTS = ("vdd vss vcm inp inn s1p s1n o1p o1n s2p s2n o2p o2n a1sn a1op a1sp a1on a2sn a2op a2sp a2on "
         "sel ph1 ph2 sel_e sel_e_b sel_l sel_l_b")


def tile(name, channel, k2_units=None, stray_ff=0.0):
    """A tile of ideal capacitors with the channel's unit counts, and a stray on one summing plate."""
    k2 = channel.k25 if k2_units is None else k2_units
    pairs = [("a1sn", "a1op", channel.cint), ("a1sp", "a1on", channel.cint),
             ("a2sn", "a2op", channel.cint_lp), ("a2sp", "a2on", channel.cint_lp),
             ("r1n", "k2p", k2), ("r1p", "k2n", k2), ("r1p", "k3p", channel.k34), ("r1n", "k3n", channel.k34),
             ("r1n", "k4p", channel.k34), ("r1p", "k4n", channel.k34),
             ("r2p", "k5p", channel.k25), ("r2n", "k5n", channel.k25)]
    lines = [f".subckt {name} {PORTS}"]
    lines += [f"c{index} {top} {bottom} {units * UNIT_FF:.6g}f" for index, (top, bottom, units) in enumerate(pairs)]
    lines += [f"cstray r1n vss {stray_ff:g}f" if stray_ff else "* no stray",
              "rs1 sel_e vss 1k", "rs2 sel_e_b vdd 1k", "rs3 sel_l vss 1k", "rs4 sel_l_b vdd 1k", ".ends"]
    return "\n".join(lines) + "\n"


def run_bench(tmp_path, monkeypatch, tiles):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(tiles))
    header = tmp_path / "header.spice"
    header.write_text("* corner\n")
    for name, value in {"SIGNOFF_DIR": tmp_path, "SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist,
                        "SIGNOFF_VDD": "1.8"}.items():
        monkeypatch.setenv(name, str(value))
    return chan_ratio.main()


def test_subcircuits_join_continuation_lines():
    found = chan_ratio.subcircuits(".subckt chan1 a b\n+ c d p=1\nc1 a b 1f\n.ends\n")
    assert found["chan1"] == (["a", "b", "c", "d"], ["c1 a b 1f"])


def test_a_tile_without_a_plate_net_is_refused():
    with pytest.raises(MeasureError, match="k5n"):
        chan_ratio.probe("chan1", ["a"], ["c1 r1p r1n r2p 1f", "c2 r2n k2p k2n 1f", "c3 k3p k3n k4p 1f", "c4 k4n k5p 0 1f"])


def test_ratios_sum_both_sides():
    capacitance = {("chan1", driven, sensed): 1.0 for sides in chan_ratio.CAPACITORS.values() for driven, sensed in sides}
    capacitance[("chan1", "k2p", "a1n")] = 3.0
    coefficients, _ = chan_ratio.ratios(capacitance, "chan1")
    assert coefficients == (2.0, 1.0, 1.0, 1.0)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_the_counts_of_the_equations_give_their_peak(tmp_path, monkeypatch, capsys):
    tiles = [tile(name, channel) for name, channel in zip(chan_ratio.TILES, CHANNELS)]
    assert run_bench(tmp_path, monkeypatch, tiles) == 0
    figure = float(capsys.readouterr().out.split("f0_err_pct = ")[1])
    assert figure < 0.2


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_one_k2_unit_short_moves_channel_4(tmp_path, monkeypatch, capsys):
    tiles = [tile(name, channel, k2_units=channel.k25 - (number == 4)) for number, (name, channel)
             in enumerate(zip(chan_ratio.TILES, CHANNELS), 1)]
    assert run_bench(tmp_path, monkeypatch, tiles) == 0
    assert float(capsys.readouterr().out.split("f0_err_pct = ")[1]) > 0.5


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_a_stray_to_ground_leaves_the_ratios(tmp_path, monkeypatch, capsys):
    tiles = [tile(name, channel, stray_ff=500.0) for name, channel in zip(chan_ratio.TILES, CHANNELS)]
    assert run_bench(tmp_path, monkeypatch, tiles) == 0
    assert float(capsys.readouterr().out.split("f0_err_pct = ")[1]) < 0.2


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_the_worst_tile_is_taken_in_either_order(tmp_path, monkeypatch, capsys):
    figures = []
    for short in (1, 4):
        tiles = [tile(name, channel, k2_units=channel.k25 - (number == short) * channel.k25 / 20)
                 for number, (name, channel) in enumerate(zip(chan_ratio.TILES, CHANNELS), 1)]
        folder = tmp_path / str(short)
        folder.mkdir()
        assert run_bench(folder, monkeypatch, tiles) == 0
        figures.append(float(capsys.readouterr().out.split("f0_err_pct = ")[1]))
    assert figures[0] == pytest.approx(figures[1], rel=0.05)
    assert figures[0] > 2


def test_a_log_without_every_capacitance_fails(tmp_path):
    log = tmp_path / "chan_ratio.log"
    log.write_text("cap chan1 a1op a1n 1.4e-11\ncap chan1 a1on a1p garbled\n")
    with pytest.raises(MeasureError, match="no capacitance"):
        chan_ratio.read_capacitance(log)


def test_a_netlist_without_a_tile_fails(tmp_path, monkeypatch, capsys):
    tiles = [tile(name, channel) for name, channel in zip(chan_ratio.TILES[:3], CHANNELS)]
    assert run_bench(tmp_path, monkeypatch, tiles) == 1
    assert "no subcircuit chan4" in capsys.readouterr().err
