"""Shared ngspice runs"""

from pathlib import Path

from fdsm import spicerun

DECK = """Divider
.include {include}
V1 top 0 1.2
.control
op
print v(mid)
wrdata divider.txt v(mid)
.endc
.end
"""


def divider(folder, lower="R2 mid 0 1k"):
    (folder / "lower.spice").write_text(f"R1 top mid 1k\n{lower}\n")
    return DECK.format(include=folder / "lower.spice")


def test_second_run_is_copied(tmp_path, capsys):
    first, second, store = tmp_path / "first", tmp_path / "second", tmp_path / "store"
    first.mkdir()
    second.mkdir()
    status, stdout, _ = spicerun.run(first, "divider", divider(first), store)
    assert status == 0 and "v(mid) = 6.000000e-01" in stdout
    assert "store:" not in capsys.readouterr().out

    # Same deck and included text in another folder
    status, copied, _ = spicerun.run(second, "divider", divider(second), store)
    assert status == 0 and copied == stdout
    assert "store: divider" in capsys.readouterr().out
    assert (second / "divider.txt").read_text() == (first / "divider.txt").read_text()


def test_included_text_is_part_of_the_key(tmp_path):
    deck = divider(tmp_path)
    before = spicerun.key(deck, tmp_path)
    divider(tmp_path, "R2 mid 0 3k")
    assert spicerun.key(deck, tmp_path) != before
    _, stdout, _ = spicerun.run(tmp_path, "divider", deck, tmp_path / "store")
    assert "v(mid) = 9.000000e-01" in stdout


def test_failed_run_is_not_kept(tmp_path):
    deck = divider(tmp_path, "R2 mid 0 nothing")
    store = tmp_path / "store"
    status, _, _ = spicerun.run(tmp_path, "broken", deck.replace("op\n", "op\nquit 3\n"), store)
    assert status != 0
    assert not [entry for entry in store.iterdir() if entry.is_dir()]


def test_comment_lines_are_not_part_of_the_key(tmp_path):
    deck = divider(tmp_path)
    before = spicerun.key(deck, tmp_path)
    (tmp_path / "lower.spice").write_text("* the cells of another bench\nR1 top mid 1k\nR2 mid 0 1k\n")
    assert spicerun.key(deck, tmp_path) == before


def test_simulate_keeps_the_log_and_fails_on_an_error(tmp_path):
    import pytest

    from fdsm.spiceout import SpiceError

    stdout, log = spicerun.simulate(tmp_path, "divider", divider(tmp_path), tmp_path / "store")
    assert "v(mid) = 6.000000e-01" in stdout and (tmp_path / "divider.log").read_text() == log
    with pytest.raises(SpiceError):
        spicerun.simulate(tmp_path, "broken", divider(tmp_path).replace("op\n", "op\nquit 3\n"), tmp_path / "store")
