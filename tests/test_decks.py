import pytest

from sonedge import decks


def test_code_bits_lsb_first():
    assert decks.code_bits(0b1000000011) == [1, 1, 0, 0, 0, 0, 0, 0, 0, 1]


def test_amp_bits_unit_major():
    table = [0] * 32
    table[1] = 0b1010
    bits = decks.amp_bits(table)
    assert len(bits) == 128
    assert bits[4:8] == [0, 1, 0, 1]
    assert sum(bits) == 2


def test_gaussian_table_peaks_in_the_middle():
    assert len(decks.GAUSSIAN) == 32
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


def test_decks_refuse_to_run_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SystemExit):
        decks.includes()
