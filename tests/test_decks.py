import pytest

from sonedge import decks


def test_code_bits_lsb_first():
    assert decks.code_bits(0b1000000011) == [1, 1, 0, 0, 0, 0, 0, 0, 0, 1]


def test_amp_bits_cycle_major():
    table = [0] * 16
    table[1] = 0b1010
    table[15] = 0b0001
    bits = decks.amp_bits(table)
    assert len(bits) == 64
    assert bits[4:8] == [0, 1, 0, 1]
    assert bits[60:64] == [1, 0, 0, 0]
    assert sum(bits) == 3


@pytest.mark.parametrize("table", [[0] * 32, [0] * 15, [16] + [0] * 15, [-1] + [0] * 15])
def test_amp_bits_refuses_a_wrong_table(table):
    with pytest.raises(ValueError):
        decks.amp_bits(table)


def test_gaussian_table_peaks_in_the_middle():
    assert len(decks.GAUSSIAN) == 16
    assert max(decks.GAUSSIAN) == 15
    assert decks.GAUSSIAN == decks.GAUSSIAN[::-1]


def test_parse_sweep_reads_each_code():
    log = "noise\nSWEEP 771 7.0085E+09 0.9578\nSWEEP 755 7.0101e+09 0.958100\n"
    found = decks.parse_sweep(log, [771, 755])
    assert found[771] == pytest.approx((7.0085e9, 0.9578))
    assert found[755][0] > found[771][0]


def test_parse_sweep_keeps_an_unreached_code_at_zero():
    found = decks.parse_sweep("SWEEP 0 0 0.598\n", [0])
    assert found[0] == (0.0, 0.598)


@pytest.mark.parametrize("log", ["", "SWEEP 771 nonsense 0.9\n", "SWEEP 770 7e9 0.9\n"])
def test_parse_sweep_fails_on_a_missing_or_garbled_code(log):
    with pytest.raises(SystemExit):
        decks.parse_sweep(log, [771])


def test_slice_deck_sets_every_bit_of_every_code(tmp_path, monkeypatch):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / key).write_text("")
        monkeypatch.setenv(key, str(tmp_path / key))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    text = decks.slice_deck([771, 0])
    first = text[text.index("alterparam b0=1"):text.index("SWEEP 771")]
    assert [f"alterparam b{bit}={value}" in first for bit, value in enumerate([1, 1, 0, 0, 0, 0, 0, 0, 1, 1])] == [True] * 10
    assert text.count("alterparam") == 20


def test_slice_deck_without_reload_alters_the_lines(tmp_path, monkeypatch):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / key).write_text("")
        monkeypatch.setenv(key, str(tmp_path / key))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    text = decks.slice_deck([771, 0], share_ns=3.0, tail_ns=1.0, reload=False)
    assert "alterparam" not in text and "reset" not in text
    assert ".tran 20p {tfire+1n}" in text and ".param tfire=4.0n" in text
    first = text[text.index("destroy all"):text.index("SWEEP 771")]
    assert "alter @vph0[pwl] = [ 0 $&supply 0.5n $&supply 550p 0 ]" in first
    assert "alter @vph2[pwl] = [ 0 0 0.5n 0 550p 0 ]" in first
    assert "alter @vpln9[pwl] = [ 0 $&supply 0.5n $&supply 550p $&supply ]" in first
    assert text.count("alter @") == 80


def test_decks_refuse_to_run_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SystemExit):
        decks.includes()


def test_pwl_writes_each_point():
    assert decks.pwl([(0, 0), (5e-9, "{vdd}"), (5.1e-9, 0)]) == "pwl(0 0 5e-09 {vdd} 5.1e-09 0)"


@pytest.mark.parametrize("points", [[], [(1e-9, 0), (1e-9, 1)], [(2e-9, 0), (1e-9, 1)], [(-1e-9, 0)]])
def test_pwl_refuses_times_out_of_order(points):
    with pytest.raises(ValueError):
        decks.pwl(points)


def test_powered_up_ramps_every_supply_and_holds_reset():
    lines = decks.powered_up()
    ramps = [line for line in lines if line.split()[0] in ("vdd", "vhi", "vrefh", "vrefl", "vpa")]
    assert len(ramps) == 5
    assert all(line.split()[3] == "pwl(0" for line in ramps)
    reset = next(line for line in lines if line.startswith("vrst"))
    assert f"{decks.RESET_RELEASE:.6g} 0" in reset and decks.RESET_RELEASE > decks.RAMP


def test_powered_up_paces_past_the_reset_release():
    pacer = next(line for line in decks.powered_up() if line.startswith("bpace_up"))
    assert f"time < {decks.POWER_UP_PACED:.6g}" in pacer
    assert decks.POWER_UP_PACED > decks.RESET_RELEASE
    # the window holds whole periods, so the pacer ends at zero
    assert abs(decks.POWER_UP_PACED * decks.POWER_UP_PACE_HZ - round(decks.POWER_UP_PACED * decks.POWER_UP_PACE_HZ)) < 1e-9
