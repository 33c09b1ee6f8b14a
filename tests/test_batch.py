import pytest

from jester_column import batch


class RunError(Exception):
    pass


def test_cache_round_trip(tmp_path):
    path = tmp_path / "cache" / "corner.json"
    assert batch.load(path) is None
    batch.store(path, {"slope": 2.1})
    assert batch.load(path) == {"slope": 2.1}
    assert not list(path.parent.glob("*.part"))


def test_garbled_cache_is_run_again(tmp_path):
    path = tmp_path / "corner.json"
    path.write_text('{"slope": ')
    assert batch.load(path) is None


def test_key_follows_the_deck_the_files_and_the_version(tmp_path):
    model = tmp_path / "model.spice"
    model.write_text("* model\n")
    first = batch.key([model], "deck", 1)
    assert batch.key([model], "deck", 1) == first
    assert batch.key([model], "deck 2", 1) != first
    assert batch.key([model], "deck", 2) != first
    model.write_text("* model, longer\n")
    assert batch.key([model], "deck", 1) != first


def test_missing_data_file_fails():
    with pytest.raises(RunError, match="wrote no"):
        batch.run("* nothing\nV1 a 0 1\nR1 a 0 1\n.control\nop\n.endc\n.end\n", "none.txt", RunError, 60, "probe")


def test_error_line_fails():
    with pytest.raises(RunError):
        batch.run("* bad\nV1 a 0 1\n.control\nop\nprint v(nonode)\n.endc\n.end\n", "none.txt", RunError, 60, "probe")
